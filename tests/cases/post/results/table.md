| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of a tone | at least 10 | 12.5 | dB | tt | 12.5 | 12.5 | met |
| gain of a tone | at least 10 | 11.2 | dB | ss_cold | 11.2 | 12.5 | met |
| worst \|S11\| in the band | at most -8 | -9.1 | dB | ff_cold | -15 | -9.1 | met |
