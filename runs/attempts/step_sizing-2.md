# Gain step sizing, attempt 2: shunt switches, pull-down and gate resistors

## Change

The shunt switches at 50 and 70 um with the arm unit lengthened to keep
the step at tt, the pull-down at 20 kOhm, the bypass at 600 and 1000 um
with it, and the gate resistors at 5 kOhm.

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
| a4_ms50 | tt | 0.256 | 0.187 | 0.202 | 0.256 | 12.344 | 11.746 | 0.209 | -16.330 | -16.950 |
| a4_ms50 | ss_hot | 0.366 | 0.204 | 0.229 | 0.366 | 10.795 | 12.321 | 0.166 | -12.354 | -14.033 |
| a4_ms50 | ss_cold | 0.285 | 0.197 | 0.216 | 0.285 | 11.607 | 11.382 | 0.150 | -16.757 | -16.457 |
| a4_ms50 | ff_cold | 0.216 | 0.186 | 0.198 | 0.216 | 12.081 | 10.911 | 0.203 | -10.327 | -11.830 |
| b1_pd20k | tt | 0.273 | 0.181 | 0.201 | 0.273 | 12.327 | 11.984 | 0.202 | -16.325 | -15.968 |
| b1_pd20k | ss_hot | 0.406 | 0.199 | 0.231 | 0.406 | 10.756 | 12.548 | 0.183 | -12.346 | -13.856 |
| b1_pd20k | ss_cold | 0.302 | 0.188 | 0.211 | 0.302 | 11.590 | 11.707 | 0.142 | -16.751 | -15.333 |
| b1_pd20k | ff_cold | 0.221 | 0.180 | 0.195 | 0.221 | 12.076 | 11.214 | 0.183 | -10.326 | -11.342 |
| b2_pd20k_mb600 | tt | 0.276 | 0.199 | 0.218 | 0.276 | 12.324 | 11.961 | 0.207 | -16.333 | -16.859 |
| b2_pd20k_mb600 | ss_hot | 0.394 | 0.226 | 0.254 | 0.394 | 10.768 | 12.522 | 0.146 | -12.350 | -15.063 |
| b2_pd20k_mb600 | ss_cold | 0.303 | 0.210 | 0.231 | 0.303 | 11.589 | 11.680 | 0.146 | -16.760 | -16.080 |
| b2_pd20k_mb600 | ff_cold | 0.229 | 0.192 | 0.209 | 0.229 | 12.067 | 11.192 | 0.183 | -10.326 | -11.379 |
| b3_pd20k_mb1000 | tt | 0.285 | 0.175 | 0.196 | 0.285 | 12.315 | 11.993 | 0.194 | -16.317 | -14.719 |
| b3_pd20k_mb1000 | ss_hot | 0.437 | 0.187 | 0.224 | 0.437 | 10.724 | 12.555 | 0.254 | -12.342 | -12.775 |
| b3_pd20k_mb1000 | ss_cold | 0.317 | 0.179 | 0.205 | 0.317 | 11.575 | 11.719 | 0.135 | -16.743 | -14.332 |
| b3_pd20k_mb1000 | ff_cold | 0.224 | 0.177 | 0.192 | 0.224 | 12.072 | 11.224 | 0.180 | -10.326 | -11.305 |
| b4_pd20k_rg5k | tt | 0.281 | 0.193 | 0.212 | 0.281 | 12.319 | 11.996 | 0.201 | -16.326 | -16.029 |
| b4_pd20k_rg5k | ss_hot | 0.409 | 0.210 | 0.241 | 0.409 | 10.753 | 12.558 | 0.187 | -12.346 | -13.926 |
| b4_pd20k_rg5k | ss_cold | 0.312 | 0.202 | 0.225 | 0.312 | 11.580 | 11.717 | 0.140 | -16.752 | -15.374 |
| b4_pd20k_rg5k | ff_cold | 0.232 | 0.193 | 0.207 | 0.232 | 12.064 | 11.227 | 0.183 | -10.326 | -11.327 |
| d1_ms50_u104 | tt | 0.258 | 0.187 | 0.203 | 0.258 | 12.342 | 12.004 | 0.218 | -16.337 | -16.752 |
| d1_ms50_u104 | ss_hot | 0.370 | 0.205 | 0.231 | 0.370 | 10.792 | 12.623 | 0.196 | -12.367 | -12.882 |
| d1_ms50_u104 | ss_cold | 0.287 | 0.198 | 0.217 | 0.287 | 11.605 | 11.612 | 0.158 | -16.763 | -16.930 |
| d1_ms50_u104 | ff_cold | 0.217 | 0.186 | 0.199 | 0.217 | 12.079 | 11.114 | 0.230 | -10.327 | -12.836 |
| d2_ms50_mb600_u104 | tt | 0.263 | 0.206 | 0.221 | 0.263 | 12.337 | 11.981 | 0.225 | -16.346 | -17.602 |
| d2_ms50_mb600_u104 | ss_hot | 0.361 | 0.232 | 0.255 | 0.361 | 10.800 | 12.598 | 0.150 | -12.372 | -13.797 |
| d2_ms50_mb600_u104 | ss_cold | 0.291 | 0.220 | 0.238 | 0.291 | 11.601 | 11.585 | 0.163 | -16.772 | -17.877 |
| d2_ms50_mb600_u104 | ff_cold | 0.227 | 0.199 | 0.213 | 0.227 | 12.069 | 11.092 | 0.232 | -10.327 | -12.897 |
| d3_ms70_u100 | tt | 0.265 | 0.190 | 0.206 | 0.265 | 12.335 | 12.033 | 0.211 | -16.332 | -16.954 |
| d3_ms70_u100 | ss_hot | 0.381 | 0.207 | 0.234 | 0.381 | 10.780 | 12.626 | 0.194 | -12.358 | -13.652 |
| d3_ms70_u100 | ss_cold | 0.295 | 0.200 | 0.220 | 0.295 | 11.597 | 11.696 | 0.150 | -16.758 | -16.637 |
| d3_ms70_u100 | ff_cold | 0.222 | 0.189 | 0.202 | 0.222 | 12.074 | 11.202 | 0.210 | -10.327 | -12.131 |

## Result

Smaller shunt switches cost less in full gain (50 um: 0.370 dB at ss_hot)
but widen the step's spread, because their on-resistance falls with rsil
at ff_cold: 11.11 dB at ff_cold with 12.00 dB at tt. A 20 kOhm pull-down
saves 0.01 dB at 0.3 GHz and loses it at 2.2 GHz, since the longer string
puts its own capacitance on B. 5 kOhm gate resistors change the cost by
0.01 dB. The bypass at 600 um with 50 um switches costs 0.361 dB, the
least of these, but leaves the step 0.09 dB above 11 dB at ff_cold.
