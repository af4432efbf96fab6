include = "tests/cases/post/results/limits.toml"

[[spec]]
name   = "match"
figure = "sp.s11_db"
max    = -8
about  = "worst |S11| in the band"
