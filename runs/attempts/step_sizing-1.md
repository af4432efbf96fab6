# Gain step sizing, attempt 1: bypass width

## Change

Starting point: the plan's 12 dB pi from one rsil unit (4 um by 9.4 um;
five in the series arm, four in each shunt arm), 100 um shunt switches,
an 800 um bypass in 10 um fingers, single 10 kOhm gate resistors and a
4.8 kOhm pull-down (variant a1). Then the bypass at 1200 um and 400 um.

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
| a1 | tt | 0.275 | 0.192 | 0.210 | 0.275 | 12.326 | 12.001 | 0.200 | -16.325 | -16.716 |
| a1 | ss_hot | 0.397 | 0.209 | 0.239 | 0.397 | 10.765 | 12.560 | 0.189 | -12.346 | -14.646 |
| a1 | ss_cold | 0.305 | 0.203 | 0.224 | 0.305 | 11.587 | 11.723 | 0.140 | -16.752 | -15.905 |
| a1 | ff_cold | 0.228 | 0.192 | 0.205 | 0.228 | 12.068 | 11.238 | 0.182 | -10.326 | -11.279 |
| a2_mb1200 | tt | 0.305 | 0.185 | 0.206 | 0.305 | 12.296 | 12.008 | 0.179 | -16.310 | -14.277 |
| a2_mb1200 | ss_hot | 0.468 | 0.192 | 0.233 | 0.468 | 10.694 | 12.559 | 0.346 | -12.337 | -12.435 |
| a2_mb1200 | ss_cold | 0.342 | 0.190 | 0.217 | 0.342 | 11.551 | 11.736 | 0.142 | -16.735 | -13.928 |
| a2_mb1200 | ff_cold | 0.240 | 0.192 | 0.205 | 0.240 | 12.056 | 11.250 | 0.174 | -10.326 | -11.206 |
| a3_mb400 | tt | 0.317 | 0.258 | 0.278 | 0.317 | 12.284 | 11.920 | 0.206 | -16.341 | -17.092 |
| a3_mb400 | ss_hot | 0.420 | 0.301 | 0.326 | 0.420 | 10.742 | 12.464 | 0.150 | -12.354 | -16.888 |
| a3_mb400 | ss_cold | 0.347 | 0.279 | 0.300 | 0.347 | 11.545 | 11.632 | 0.145 | -16.768 | -16.172 |
| a3_mb400 | ff_cold | 0.275 | 0.242 | 0.261 | 0.275 | 12.021 | 11.165 | 0.180 | -10.327 | -11.350 |

## Result

The bypass's on-resistance sets the cost at 0.3 GHz and its junctions on
A and B the rise towards 2.2 GHz. 800 um costs 0.397 dB at 2.2 GHz at
ss_hot, just inside the 0.4 dB target. 1200 um lowers the cost at
0.3 GHz by 0.02 dB but raises it to 0.468 dB at 2.2 GHz; 400 um raises the
cost everywhere (0.420 dB at ss_hot). The step is 11.24 to 12.56 dB over
the corners with 12.00 dB at tt, which the 2 dB window holds.
