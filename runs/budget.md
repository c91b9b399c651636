# Budget

These figures were measured on one machine of this workplace's kind (8 cores, 24 GiB). Each row names the command that made it and the commit it ran on. A figure that was not measured says so.

## Cut and simulation

| item | figure | command | commit |
|---|---|---|---|
| macro, flat | 143,910 kit FETs | `python3 -m thaw run --ci` (line `thaw: cut`) | 4cca8d5 |
| cut | 6,662 kit FET instances (2,418 PMOS, 4,244 NMOS, no other devices), standing for 75,366 devices of the macro through their multipliers | same | 4cca8d5 |
| cut by origin | 3,622 periphery, 2,376 on the selected and replica wordlines, 664 merged | same | 4cca8d5 |
| model load | 0.37 s for an inverter deck with the section's includes, 5.4 s with the `.lib` line | `python3 -m pytest tests/test_models.py -s` | 81aa75e |
| device evaluation | 3.2 us per device per Newton iteration (67.6 s of matrix load over 3,156 iterations of the 6,662-device cut) | the 85 C access deck at 5 ps with `.options acct` | 384e478 |
| one read transient of the cut, with set-up | 86 s and 82 MB peak at TT 25 C, 5 ps clock transition, 10 ps step limit | `python3 -m pytest -s -o addopts= tests/slow/test_cut_against_full.py` | 1d4bd19 |
| four decks of one corner, 4 workers | 127 s (tt_025C_1v80), 127 s (tt_085C_1v80) | `bash .ci/run` on a clean clone | 4cca8d5 |
| thaw's CI sample, 8 workers | 261 s | same | 4cca8d5 |
| pytest | 185 passed, 3 expected failures, 57 s | same | 4cca8d5 |

An earlier cut of 11,506 instances, before the idle wordline drivers and the identical devices were merged, took 231 s for a 14 ns read transient and 140 MB. Trapezoidal integration with a 10 ps step limit gave delays within 0.13 % of a 1 ps limit on that cut. A 50 ps or 100 ps limit moved the delays by 2 % to 3.4 % and the transitions by up to 17 %, so the decks keep 10 ps.

## Cut against the whole macro

See `cut_against_full.md`: the cut runs 70 times faster than the whole macro (86 s and 82 MB against 6,028 s and 527 MB for one read transient) and misses the 2 % bound on the rising output by up to 2.83 %.

## Kit check at TT 1.8 V 25 C

| item | figure | command | commit |
|---|---|---|---|
| access time (cell_rise) median error against the shipped tables | 447.1 % over 30 points, limit 25 %: missed, so the corner is left out | `bash .ci/run` on a clean clone | 4cca8d5 |
| transition median error, reported only | 21,351 % over 30 points | same | 4cca8d5 |
| pooled median (delays and transitions, as signoff's `reference` takes it) | 3,809 % | same | 4cca8d5 |
| range of the cut's access times | 1.65 to 2.81 ns, against 0.339 to 0.484 ns shipped | same | 4cca8d5 |

## Sign-off

| item | figure | command | commit |
|---|---|---|---|
| verdict | SIGNOFF OPEN: logic 64 of 64 and arcs 552 of 552 passed; liberty open on the pending row of the TT 25 C corner | `signoff run signoff/thaw.toml` in `bash .ci/run` | 4cca8d5 |
| run time, 8 cores | about 2,920 s (49 min), from the Liberty's write time plus pytest to the report's | same | 4cca8d5 |
| logic check (3 vectors, 64 outputs) | 238 s, 64 of 64 passed | same | 4cca8d5 |
| arcs check, 8 cores (3 ngspice sessions of about ten trials, after the logic walk) | 2,922 s as signoff reports it, which holds the logic walk; worst delay error 1.51 %, worst slew error 2.56 %, capacitance within 7.4 % on the 40 pins it reached | same | 4cca8d5 |
| run time, 2 cores | 4,004 s (67 min), SIGNOFF OPEN with the same items; two ngspice sessions of fifteen trials. It shared the machine with the 8-core CI run for its first 48 minutes | `signoff run signoff/thaw.toml -j 2` under `taskset -c 6,7`, on a copy of the same build | 4cca8d5 |

## CI

| item | figure | command | commit |
|---|---|---|---|
| CI on this machine, 8 cores | 3,253 s (54 min), green | `bash .ci/run` on a clean clone with an empty HOME | 4cca8d5 |
| CI on 2 cores | not measured as a whole. Its parts add up to about 77 minutes: thaw's sample with two workers (eight decks of 100 to 130 s each, about 8 minutes), pytest (1 minute) and signoff on 2 cores (67 minutes). That is over the 60-minute budget, and the row `thaw-budget:ci-two-cores` in `signoff/pending` holds it | | |
