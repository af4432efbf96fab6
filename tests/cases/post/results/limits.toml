kind = "models"
kit  = "ihp-sg13g2"

[[spec]]
name   = "gain_typ"
figure = "tone.gain_db"
min    = 10
about  = "gain of a tone"

[[spec]]
name   = "gain"
figure = "tone.gain_db"
min    = 10
about  = "gain of a tone"
