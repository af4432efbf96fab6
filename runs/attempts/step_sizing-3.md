# Gain step sizing, attempt 3: where the full-gain cost comes from

## Change

Decomposition at the sizing of attempt 1: the bypass replaced by an ideal
0.5 ohm (c1), no pull-down (c2), no shunt switches (c3), and the bypass's
gate resistor ideal at 1 MOhm and 10 kOhm (e1, e2). c1 and c3 are not
designs, since they take away the step.

## Runs

Each variant runs in its own copy under build/step_sizing/, with the
instance lines of lna_step edited there:

```
python3 sweeps/step_sizing.py VARIANT --edit 'PATTERN KEY=VALUE ...' --line 'NAME=TEXT'
```

which runs `signoff sim signoff/lna.toml sp --corner tt,ss_hot,ss_cold,ff_cold
--at atten=1,2 --samples 0` in the copy. The reference is the same copy
with lna_step replaced by the former Cout (three 75 um units from OUT to
RFOUT). Both blocks of the core and bias are extracted, lna_step is its
schematic, code 01. The cost is S21 of the reference less S21 in full gain,
the step S21 in full gain less S21 in the step.

## Figures

| variant | corner | cost, worst (dB) | cost 0.3 GHz | cost 1 GHz | cost 2.2 GHz | band, full gain (dB) | step at 1 GHz (dB) | step flatness (dB) | S11, step (dB) | S22, step (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| c1_ideal_bypass | tt | 0.129 | 0.104 | 0.111 | 0.129 | 12.472 | 2.206 | 0.105 | -16.227 | -3.866 |
| c1_ideal_bypass | ss_hot | 0.146 | 0.096 | 0.105 | 0.146 | 11.016 | 2.129 | 0.039 | -12.153 | -5.147 |
| c1_ideal_bypass | ss_cold | 0.134 | 0.106 | 0.113 | 0.134 | 11.759 | 2.589 | 0.082 | -16.671 | -4.082 |
| c1_ideal_bypass | ff_cold | 0.128 | 0.114 | 0.121 | 0.128 | 12.168 | 2.365 | 0.331 | -10.319 | -2.812 |
| c2_no_pd | tt | 0.309 | 0.233 | 0.255 | 0.309 | 12.291 | 11.911 | 0.195 | -16.326 | -16.852 |
| c2_no_pd | ss_hot | 0.374 | 0.198 | 0.226 | 0.374 | 10.787 | 12.533 | 0.185 | -12.346 | -14.749 |
| c2_no_pd | ss_cold | 6.702 | 6.430 | 6.664 | 6.702 | 5.191 | 5.235 | 0.074 | -16.752 | -16.099 |
| c2_no_pd | ff_cold | 0.774 | 0.675 | 0.752 | 0.774 | 11.522 | 10.638 | 0.118 | -10.326 | -11.408 |
| c3_no_shunt_switch | tt | 0.235 | 0.179 | 0.192 | 0.235 | 12.365 | 7.669 | 0.292 | -16.396 | -7.872 |
| c3_no_shunt_switch | ss_hot | 0.332 | 0.197 | 0.218 | 0.332 | 10.830 | 8.658 | 0.167 | -12.481 | -5.721 |
| c3_no_shunt_switch | ss_cold | 0.262 | 0.190 | 0.205 | 0.262 | 11.630 | 6.956 | 0.222 | -16.812 | -8.587 |
| c3_no_shunt_switch | ff_cold | 0.201 | 0.176 | 0.187 | 0.201 | 12.096 | 6.290 | 0.399 | -10.274 | -11.233 |
| e1_rg_ideal_1meg | tt | 0.258 | 0.181 | 0.198 | 0.258 | 12.342 | 11.986 | 0.197 | -16.327 | -16.747 |
| e1_rg_ideal_1meg | ss_hot | 0.374 | 0.198 | 0.226 | 0.374 | 10.788 | 12.545 | 0.199 | -12.346 | -14.752 |
| e1_rg_ideal_1meg | ss_cold | 0.283 | 0.188 | 0.208 | 0.283 | 11.609 | 11.711 | 0.139 | -16.753 | -15.949 |
| e1_rg_ideal_1meg | ff_cold | 0.216 | 0.181 | 0.195 | 0.216 | 12.080 | 11.220 | 0.180 | -10.326 | -11.299 |
| e2_rg_ideal_10k | tt | 0.266 | 0.189 | 0.205 | 0.266 | 12.335 | 12.002 | 0.198 | -16.327 | -16.736 |
| e2_rg_ideal_10k | ss_hot | 0.386 | 0.210 | 0.237 | 0.386 | 10.776 | 12.563 | 0.200 | -12.346 | -14.775 |
| e2_rg_ideal_10k | ss_cold | 0.294 | 0.198 | 0.218 | 0.294 | 11.598 | 11.723 | 0.139 | -16.753 | -15.932 |
| e2_rg_ideal_10k | ff_cold | 0.218 | 0.184 | 0.197 | 0.218 | 12.079 | 11.236 | 0.181 | -10.326 | -11.289 |

## Result

At ss_hot and 2.2 GHz the 0.397 dB of attempt 1 splits into about
0.15 dB that an ideal bypass still costs (the series pair of capacitors,
the off shunt arms and the pull-down), about 0.11 dB of the bypass's
on-resistance and about 0.14 dB of its junction and overlap capacitance.
The off shunt switches take 0.065 dB, the gate resistor's own capacitance
0.01 dB. Without a pull-down the nodes between the capacitors float to a
level that leakage sets, and at ss_cold the bypass is no longer on (6.7 dB
of cost), so the pull-down stays.
