# Gain step sizing, attempt 4: the sizing taken

## Change

The bypass at 600 um with 70 um shunt switches, the arm unit at 10.2,
9.6 and 10.4 um, the pull-down at 6.9 kOhm (f1 to f3), then the taken
netlist with the gate resistors and pull-down as strings of 0.5 um by
100 um units (g1), and the pull-down moved behind the shunt arm at SB (g2).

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
| f1 | tt | 0.266 | 0.202 | 0.219 | 0.266 | 12.335 | 12.051 | 0.219 | -16.342 | -17.557 |
| f1 | ss_hot | 0.370 | 0.229 | 0.253 | 0.370 | 10.792 | 12.653 | 0.148 | -12.365 | -14.300 |
| f1 | ss_cold | 0.293 | 0.215 | 0.234 | 0.293 | 11.599 | 11.704 | 0.157 | -16.768 | -17.435 |
| f1 | ff_cold | 0.226 | 0.195 | 0.210 | 0.226 | 12.070 | 11.207 | 0.216 | -10.327 | -12.421 |
| f2 | tt | 0.275 | 0.205 | 0.223 | 0.275 | 12.326 | 12.016 | 0.208 | -16.335 | -17.105 |
| f2 | ss_hot | 0.385 | 0.231 | 0.258 | 0.385 | 10.777 | 12.584 | 0.144 | -12.353 | -15.482 |
| f2 | ss_cold | 0.303 | 0.218 | 0.238 | 0.303 | 11.590 | 11.727 | 0.147 | -16.762 | -16.370 |
| f2 | ff_cold | 0.232 | 0.198 | 0.214 | 0.232 | 12.064 | 11.240 | 0.189 | -10.327 | -11.555 |
| f3 | tt | 0.266 | 0.202 | 0.219 | 0.266 | 12.334 | 12.099 | 0.222 | -16.343 | -17.601 |
| f3 | ss_hot | 0.371 | 0.229 | 0.254 | 0.371 | 10.791 | 12.710 | 0.148 | -12.368 | -14.032 |
| f3 | ss_cold | 0.294 | 0.215 | 0.234 | 0.294 | 11.599 | 11.746 | 0.159 | -16.770 | -17.640 |
| f3 | ff_cold | 0.226 | 0.195 | 0.210 | 0.226 | 12.070 | 11.244 | 0.222 | -10.327 | -12.627 |
| g1_final | tt | 0.278 | 0.201 | 0.222 | 0.278 | 12.323 | 12.105 | 0.225 | -16.344 | -17.632 |
| g1_final | ss_hot | 0.383 | 0.229 | 0.259 | 0.383 | 10.779 | 12.718 | 0.154 | -12.368 | -14.298 |
| g1_final | ss_cold | 0.306 | 0.214 | 0.237 | 0.306 | 11.587 | 11.750 | 0.162 | -16.770 | -17.666 |
| g1_final | ff_cold | 0.233 | 0.193 | 0.210 | 0.233 | 12.063 | 11.248 | 0.224 | -10.327 | -12.636 |
| g2_pd_at_sb | tt | 0.279 | 0.201 | 0.222 | 0.279 | 12.322 | 12.069 | 0.222 | -16.344 | -17.682 |
| g2_pd_at_sb | ss_hot | 0.385 | 0.228 | 0.259 | 0.385 | 10.777 | 12.684 | 0.149 | -12.368 | -14.252 |
| g2_pd_at_sb | ss_cold | 0.307 | 0.214 | 0.237 | 0.307 | 11.585 | 11.713 | 0.159 | -16.770 | -17.793 |
| g2_pd_at_sb | ff_cold | 0.234 | 0.193 | 0.210 | 0.234 | 12.062 | 11.208 | 0.222 | -10.327 | -12.749 |

## Result

f3 centres the step at tt (12.10 dB) with 11.24 dB at ff_cold and
12.71 dB at ss_hot, 0.24 and 0.29 dB inside the window, and costs 0.371 dB
at worst. As strings of units (g1, the schematic as taken) the cost rises
to 0.383 dB at ss_hot and 2.2 GHz, 0.278, 0.306 and 0.233 dB at tt, ss_cold
and ff_cold; the step is 12.105, 12.718, 11.750 and 11.248 dB. The pull-down
behind the shunt arm (g2) changes nothing at 2.2 GHz and lowers the step
at ff_cold, so it stays on B. The full-gain cost stays under the 0.4 dB
target at every corner and frequency, with 0.017 dB to spare at ss_hot.
