# Budget

These figures were measured on one machine of this workplace's kind (8 cores, 24 GiB). Each row names the command that made it and the commit it ran on. A figure that was not measured says so. `bash .ci/run` always ran on a clean clone with an empty `HOME` folder.

## Rows of the plan

Each row is a count times a measured time per run. The CI rows come from the clean-clone CI runs named in each row (8a4e06f, and 72698ce and 5ffa468 once the ageing step ran in CI).

| item | count | measured per run | total | bound | met |
|---|---|---|---|---|---|
| timing cut | 3,477 instances | | | at most 3,500 | yes |
| thaw read transient of the timing cut | 22 reads in CI: each port alone at 3 slews at TT 25 C, 3 slews at fresh 85 C, 3 slews of each sense orientation and the centre slew of the larger-duty netlist at `85c_1v80_8y_d75`, 3 slews at `85c_1v80_8y_d50` | 42.8 s alone on one core (85 C, 5 ps); 50 to 58 s with all eight cores busy | 155.7 s for the 22 reads on 8 cores in CI (62f300c), beside 6 capacitance and window decks in 95.2 s | at most 45 s a read, one core | yes, alone |
| signoff, one corner | 30 re-simulated reads in 4 ngspice sessions on 8 cores and 2 on 2, and a logic walk | 140 to 160 s a read | about 20 minutes on 8 cores (CI), 17.7 minutes alone | at most 15 minutes on 8 cores | no, `thaw-budget:signoff-eight-cores` |
| signoff, one corner, 2 cores | the same | | about 31 minutes on the fresh 85 C corner (arcs 1,886 s, holding the logic walk of 105 s, 8a4e06f); 34.7 minutes on the aged point (arcs 2,082 s, holding the logic walk of 147 s, d18140e); 35.1 minutes of arcs on the aged point in its stored orientation (2,108 s, holding the logic walk of 99 s, 62f300c); 27.1 minutes on the aged point with pytest beside it and the machine otherwise idle (logic 85 s, arcs 1,541 s, a67dfdd) | at most 35 minutes | yes at a67dfdd alone; 39.8 minutes with a `make run` on six other cores at 3734663 |
| statistical cut, one read | 100 samples x 3 slews + 200 x 1 slew = 500 | not built | | at most 10 s | |
| sensitivities, bisection, confirmation reads, AOCV chains | | not built | | | |
| ageing step (V_TH decks, exact map and ODE, invariants) | 2 corners x 1 V_TH deck of 9 PMOS geometries; 2 duties x 1,000,000 exact periods over 18 devices; 2 ODE runs and 2 cross-checks | V_TH deck about 1 s; exact map 10.7 s and 12.7 s per duty; ODE under 0.5 s | 27.3 s on one core (`taskset -c 6 python3 -m thaw ageing`, 8bfadd9); 47.6 s in the 8-core CI beside another ageing run (72698ce) and 45.0 s and 30.4 s in the 2-core CI (5ffa468, 44a18e4) | none of its own; inside the CI total | |
| faults check | 3 planted ageing faults and 2 of the stress step, one pytest test each | under 2 s each | 7 s in the 8-core CI (62f300c) | inside the CI total | |
| installs and pytest | 596 tests at 920204c (595 at b5184a1, 557 at 62f300c, 455 at 5ffa468) | | pytest 304.2 s on 8 cores (920204c), 292.9 s on 8 cores (b5184a1) and 302.8 s on 2 (d5adc66); 268.2 s on 8 cores (62f300c); 174.5 s on 8 cores and 183.7 s on 2 at 72698ce | 4 minutes | no, `thaw-budget:pytest` |
| thaw's CI sample on 2 cores | the 22 reads, 6 operating points, 4 capacitance decks, 2 window reads, the stress step and the ageing step | | 1,043.4 s at 62f300c (887.1 s at d18140e, 344.6 s at 5ffa468) | | |
| CI total | | | 29.1 minutes on 8 cores (1,743 s, a67dfdd) and 45.1 minutes on 2 (2,706 s, a67dfdd, alone), 33.3 minutes on 8 cores (1,996 s, 1f4efcd) and 67.3 minutes on 2 (4,036 s, 3734663, beside a `make run` on six other cores) with setup and hold; 34.3 minutes on 8 cores (2,056 s, 920204c), 32.6 minutes on 8 cores (1,954 s, b5184a1) and 60.1 minutes on 2 (3,604 s, d5adc66, beside a 2-core `make run`); 32.3 minutes on 8 cores (1,940 s) and 57.7 minutes on 2 (3,462 s) at 62f300c | at most 60 minutes on 8 cores, 100 on 2, and the goal of 60 on 2 | within both bounds and the 2-core goal at a67dfdd alone; beside a `make run` on six other cores the 2-core run took 7.3 minutes past the goal at 3734663 |

## Address setup and hold, counted before CI took them

Each point whose setup and hold are characterised runs 8 bench sessions (2 ports x setup and hold x rising and falling address), each bisecting the 3 x 3 points of the shipped constraint template in 10 steps after 2 bracket trials, with 3 reference trials, so 111 transients of 2.1 ns on the flop bench. The timing cut then reads once per class and condition, 8 reads with both ports moving their address bit 0 together. CI characterises them at `tt_085C_1v80` and `85c_1v80_8y_d75`, `make run` at all 14 points. The figures come from `python3 -m thaw run missions/example.toml --ci --jobs 8` on the work tree of this change on top of 20adad9, from an empty `build/example/`, with every deck of a stage running eight at a time.

| item | count in CI | measured per run | 8 cores | 2 cores, counted |
|---|---|---|---|---|
| bench session, port 0 (206 devices, 72 of them gate loads) | 2 points x 4 tables | 36.7 to 40.5 s, 0.33 to 0.36 s a transient | the 16 sessions fill the cores beside the 2 window reads (90 s) and 4 capacitance decks (47 s): 170.0 s for the stage against 95 to 123 s before; with the reads started first about 110 s | 520 s of sessions, 260 s |
| bench session, port 1 | 2 points x 4 tables | 22.5 to 29.6 s, 0.20 to 0.27 s a transient | with port 0's | with port 0's |
| confirmation read of the timing cut | 2 points x 4 classes x 2 conditions = 16 | 56.8 to 78.3 s fresh, 67.5 to 93.4 s aged: 11.5 ns of transient where the data needs no capture before the tested edge, 15 ns where it does, against 11 to 14.5 ns for one full read and 22 to 28 ns for two | 38 decks in 337.6 s for the stage against 22 reads in 155.7 to 185.9 s before | 1,180 s of reads, 590 s |
| pytest beside signoff | 1 run | 265 to 304 s on 8 cores alone | hidden behind the arcs check's 1,274 to 1,357 s, which keeps four cores | no gain, since the arcs check runs two sessions on two cores |
| thaw's CI sample | | 597 s (9 min 57 s) on 8 workers, against 365 to 426 s before | | |

On 8 cores the sample grows by about 170 s and pytest no longer adds its 265 to 304 s, so CI is counted at about 32 to 33 minutes against 34.3 at 920204c, within the 40 minutes of this host. On 2 cores the sessions and reads add about 850 s, so CI is counted at about 74 minutes against 60.1 at d5adc66 (and about 62 to 64 for 11833a2 alone), within the 100-minute bound and past the 60-minute goal. Measured alone at a67dfdd, with the TT 25 C corner read for its kit check alone, it took 45.1 minutes (below). `make run` gains 14 x 8 sessions (about 3,700 s of one core) and 112 confirmation reads (about 8,000 s), about 25 minutes on 8 cores.

### Measured in CI

| item | figure | command | commit |
|---|---|---|---|
| CI on 8 cores with setup and hold, pytest beside signoff | 1,996 s (33.3 minutes), green; thaw's sample 634.5 s (ageing 15.8 s, stress 62.7 s, shifts 14.9 s, operating points 16.3 s and 16.2 s, capacitance, window reads and 16 bench sessions 157.8 s, 22 reads and 16 confirmation reads 343.3 s), pytest 741 passed and 4 expected failures in 369.2 s beside signoff, signoff logic 121 s, arcs 1,336 s, faults 6 of 6 in 11 s, SIGNOFF OPEN on the TT 25 C corner only | `HOME= bash .ci/run` on a clean clone | 1f4efcd |
| bench sessions in that run | 16, 30.2 to 60.5 s each, 712.5 s in all | same | 1f4efcd |
| confirmation reads in that run | 16, 58.6 to 93.2 s each, 1,171.6 s in all | same | 1f4efcd |

| CI on 8 cores at the head of this change | 1,079 s (18.0 minutes), green; thaw's sample 341.5 s with every deck as at a67dfdd, pytest 742 passed and 4 expected failures in 221.3 s beside signoff, signoff logic 62 s, arcs 724 s, faults 6 of 6 in 6 s, SIGNOFF OPEN on the TT 25 C corner only. The same decks took 1,743 s at a67dfdd, so CI time on this host varied by a factor of 1.6 between two runs with nothing else started beside them; the 2-core CI was not run again at this commit | `HOME= bash .ci/run` on a clean clone | 0758258 |
| CI on 8 cores with setup and hold, the TT 25 C corner read for its kit check alone | 1,743 s (29.1 minutes), green; thaw's sample 543.3 s (ageing 11.3 s, stress 55.6 s, shifts 14.5 s, operating points 15.3 s and 14.5 s, capacitance, window reads and 16 bench sessions 131.7 s, 19 reads and 16 confirmation reads 291.7 s), pytest 742 passed and 4 expected failures in 344.9 s beside signoff, signoff logic 100 s, arcs 1,180 s, faults 6 of 6 in 7 s, SIGNOFF OPEN on the TT 25 C corner only | `HOME= bash .ci/run` on a clean clone | a67dfdd |
| CI on 2 cores with setup and hold, the machine otherwise idle | 2,706 s (45.1 minutes), green; thaw's sample 1,144.0 s (ageing 7.6 s, stress 95.2 s, shifts 7.9 s, operating points 11.3 s and 19.9 s, capacitance, window reads and 16 bench sessions 372.6 s, 19 reads and 16 confirmation reads 624.4 s), pytest 742 passed and 4 expected failures in 419.8 s beside signoff, signoff logic 85 s, arcs 1,541 s, faults 6 of 6 in 11 s, SIGNOFF OPEN on the TT 25 C corner only. Within the 60-minute goal, and signoff within its 35 minutes on 2 cores (27.1 minutes) | `HOME= taskset -c 0,1 bash .ci/run` on a clean clone | a67dfdd |
| CI on 2 cores with setup and hold, with the `make run` below on the six other cores | 4,036 s (67.3 minutes), green; thaw's sample 1,734.3 s (ageing 14.0 s, stress 137.1 s, shifts 10.5 s, operating points 16.4 s and 28.1 s, capacitance, window reads and 16 bench sessions 534.4 s, 19 reads and 16 confirmation reads 984.5 s), pytest 742 passed and 4 expected failures in 612.3 s beside signoff, signoff logic 118 s, arcs 2,270 s, faults 6 of 6 in 18 s, SIGNOFF OPEN on the TT 25 C corner only. Within the 100-minute bound, and past the 60-minute goal with the other six cores busy; the same CI alone at a67dfdd, above, meets it | `HOME= taskset -c 0,1 bash .ci/run` on a clean clone | 3734663 |
| `make run` with setup and hold at every point, on 6 cores with the 2-core CI below on the other two | 52 min 55 s (3,173.1 s in thaw; ageing 11.9 s, stress 56.7 s and 57.4 s, shifts 11.5 s, fresh operating points 15.5 s, 24 aged operating points 73.7 s, 26 capacitance and window decks with 112 bench sessions 1,150.5 s, 72 reads with 112 confirmation reads 1,787.3 s); every one of the 14 points confirmed 16 of 16 reads | `taskset -c 2-7 python3 -m thaw run missions/example.toml --jobs 6` on a clean clone | 3734663 |

From 3734663 the CI sample reads the TT 25 C corner for its kit check alone (its six reads of each port alone), with no capacitance deck, no read of both ports and no Liberty, so the sample has 21 and 35 decks in those two stages in place of 22 and 38.

## What a delivered Liberty says, and the last refusals, counted before CI took them

The limits and open items of each header are written with the Liberty files and run no deck, and the refusals are checked before any step. CI gains their tests and nothing in the sample. The per-run figures come from `python3 -m pytest -q -o addopts= tests/test_refusals.py tests/test_liberty_limits.py tests/test_open_items.py --durations=8` on the work tree of this change on top of 6475add, with the machine otherwise idle, and the sample's figure from `python3 -m thaw run missions/example.toml --ci` on the same tree with every deck in the cache.

| item | count in CI | measured per run | 8 cores | 2 cores, counted |
|---|---|---|---|---|
| limits and open items in the writer | 3 Liberty files of the sample | no deck; the whole sample took 27.6 s with every deck from the cache | no change | no change |
| tests of limits and open items | 31 tests of `tests/test_liberty_limits.py` and `tests/test_open_items.py`, 5 of them an OpenSTA run (the build test runs two) | 0.08 to 0.16 s an OpenSTA run, about 2.5 s for the 31 | beside signoff, which keeps four cores | about 3 s |
| stop test | 1 test, 3 runs of `thaw run --ci --jobs 2` at once, each stopped once 2 ngspice decks run | 19.6 s: 3 ageing steps of about 10 s of one core each, then 6 operating-point decks for a few seconds | about 20 s beside signoff | about 60 s, since the 3 ageing steps share 2 cores with signoff's two sessions |
| full-disk test | 1 run to its first write on a 4 kB tmpfs | 6.5 s | beside signoff | about 10 s |
| other refusal tests | 34 tests of `tests/test_refusals.py` | under 0.1 s each | under 4 s | under 4 s |

On 8 cores pytest runs beside the arcs check (724 to 1,336 s), so CI is counted at the 18 to 33 minutes of the last runs. On 2 cores it is counted at about 47 minutes, the 45.1 minutes of a67dfdd plus about 80 s, within 75.

### Measured in CI

| item | figure | command | commit |
|---|---|---|---|
| CI on 8 cores, the machine otherwise idle | 1,217 s (20.3 minutes), green; thaw's sample 400.7 s (operating points 14.0 s and 12.0 s, capacitance, window reads and 16 bench sessions 103.4 s, 19 reads and 16 confirmation reads 200.7 s), pytest 807 passed and 6 expected failures in 257.3 s beside signoff, signoff liberty 4 s, logic 78 s, arcs 797 s, faults 6 of 6 in 6 s, SIGNOFF OPEN on the TT 25 C corner only | `HOME= bash .ci/run` on a clean clone | 87e3551 |
| CI on 2 cores, the machine otherwise idle | 2,747 s (45.8 minutes), green; thaw's sample 1,092.5 s (operating points 10.8 s and 18.5 s, capacitance, window reads and 16 bench sessions 327.7 s), pytest 807 passed and 6 expected failures in 502.3 s beside signoff (419.8 s at a67dfdd), signoff liberty 4 s, logic 88 s, arcs 1,633 s, faults 6 of 6 in 13 s, SIGNOFF OPEN on the TT 25 C corner only. Within the 75-minute target | `HOME= taskset -c 0,1 bash .ci/run` on a clean clone | 87e3551 |
| CI on 8 cores at the head of this change (a comment changed since 87e3551), the machine otherwise idle | 1,294 s (21.6 minutes), green; thaw's sample 388.5 s, pytest 807 passed and 6 expected failures in 264.9 s beside signoff, signoff liberty 5 s, logic 85 s, arcs 888 s, faults 6 of 6 in 7 s, SIGNOFF OPEN on the TT 25 C corner only | `HOME= bash .ci/run` on a clean clone | c8ed546 |
| CI on 8 cores after the test helpers were merged (tests only changed since c8ed546), the machine otherwise idle | 1,276 s (21.3 minutes), green; thaw's sample 383.7 s, pytest 807 passed and 6 expected failures in 288.9 s beside signoff, signoff liberty 5 s, logic 80 s, arcs 876 s, faults 6 of 6 in 7 s, SIGNOFF OPEN on the TT 25 C corner only | `HOME= bash .ci/run` on a clean clone | d741477 |

## Calibration, counted before CI took it

A profile with `[[rd.calibration]]` rows runs one threshold deck per row temperature and gate voltage when its run is planned, in a folder of its own and without the cache, and fits in under 1 ms. The example has one row, so every `thaw run` and `thaw ageing` of it runs one deck of one geometry at 125 C. The figures come from a script that times `calibration.row_thresholds` and `calibration.fit` on the example, three times with `taskset -c 7`, on the work tree of this change on top of 2d83c3f, with a CI sample build running on the other cores.

| item | count in CI | measured per run | 8 cores | 2 cores, counted |
|---|---|---|---|---|
| calibration deck in thaw's sample | 1 | 0.38 to 0.57 s alone on one core | under 1 s | under 1 s |
| calibration deck in pytest | one per test process that plans a run of the example and once per pytest process in tests that plan in process (a cache holds the fit) | the same | beside signoff | beside signoff |
| calibration tests | 91 tests of `tests/test_calibration.py`, most fitting given thresholds without ngspice; 3 run a threshold deck and 1 a refused `thaw run` | 9.3 s for the file alone, with a `make signoff-mission` on the machine (9177e12 work tree) | beside signoff | beside signoff |
| `make run` | 14 points, the same decks as before but for their shifts | 31 min 23 s on 8 cores, the machine otherwise idle, 1,872.8 s in thaw (`HOME= bash -c "time make run"` on a clean clone, c846c79) | | |

The aged decks of the sample change, because every shift changes, and a clean clone starts without a cache, so the sample runs the same number of decks as before. The CI total is counted at the 21.6 and 45.8 minutes of c8ed546 and 87e3551 plus a few seconds.

### Calibration measured in CI

| item | figure | command | commit |
|---|---|---|---|
| CI on 8 cores, the machine otherwise idle | 1,751 s (29.2 minutes), red: signoff's arcs check failed 12 of 552 items at `85c_1v80_8y_d75` (rise_transition between the grid's last two loads, -8.2 %) and 2 header tests failed on the `arcs` rows that signoff does not take; thaw's sample 353.3 s, pytest 897 passed, 2 failed and 6 expected failures in 267.2 s beside signoff, logic 80 s, arcs 1,379 s, faults 6 of 6 in 8 s | `HOME= bash .ci/run` on a clean clone | 43b5bd4 |
| CI on 8 cores, the machine otherwise idle, signing off the fresh 85 C corner with `85c_1v80_8y_d75` left out | 1,247 s (20.8 minutes), green; thaw's sample 402.5 s, pytest 899 passed and 6 expected failures in 277.9 s beside signoff, signoff liberty 4 s, logic 79 s, arcs 552 of 552 in 826 s, faults 6 of 6 in 8 s, SIGNOFF OPEN on the TT 25 C corner and `85c_1v80_8y_d75` | `HOME= bash .ci/run` on a clean clone | 9ab839e |

The slower of the last two clean runs on 8 cores is 1,751 s (29.2 minutes), within 40. The 2-core CI was not run at these commits for want of time. The last two 2-core runs took 2,747 s (87e3551) and 2,706 s (a67dfdd), and the calibration adds under a second of thaw's sample and about 10 s of tests, while signoff's arcs check now reads the fresh 85 C corner, which took 1,886 s on 2 cores at 8a4e06f against 1,633 s for the aged point at 87e3551.

## CI on a slower host

The runs below are of the same decks as 9ab839e (only the README, the design review, this file and `signoff/pending` changed), on a host whose CPU reports itself as an Intel Xeon at 2.00 GHz. thaw's sample took 1.9 times as long on 8 cores as at 9ab839e and 2.0 times as long on 2 cores as at 87e3551, and signoff's arcs check 2.0 and 1.9 times as long (1,626 s against 826 s, and 3,056 s against 1,633 s).

| item | figure | command | commit |
|---|---|---|---|
| CI on 8 cores, the machine otherwise idle | 2,422 s (40.4 minutes), green; thaw's sample 766.1 s (ageing 23.1 s, operating points 25.7 s and 23.2 s, stress 75.7 s, capacitance, window reads and setup and hold 211.1 s, 35 reads and confirmations 376.6 s), pytest 899 passed and 6 expected failures in 704.6 s beside signoff, signoff liberty 12 s, logic 171 s, arcs 552 of 552 in 1,626 s, faults 6 of 6 in 11 s, SIGNOFF OPEN on the TT 25 C corner and `85c_1v80_8y_d75` | `bash .ci/run` with `HOME` an empty folder, on a clean clone | 6b43857 |
| CI on 8 cores, the machine otherwise idle, with only `runs/budget.md` and `signoff/pending` changed since 6b43857 | 2,602 s (43.4 minutes), green; thaw's sample 830.2 s (ageing 25.5 s, operating points 27.2 s and 24.8 s, stress 78.5 s, capacitance, window reads and setup and hold 223.9 s, 35 reads and confirmations 415.8 s), pytest 899 passed and 6 expected failures in 639.2 s beside signoff, signoff liberty 11 s, logic 172 s, arcs 552 of 552 in 1,739 s, faults 6 of 6 in 14 s, SIGNOFF OPEN as at 6b43857 | `bash .ci/run` with `HOME` an empty folder, on a clean clone | 73e5073 |
| CI on 2 cores, the machine otherwise idle | 5,294 s (88.2 minutes), green; thaw's sample 2,188.7 s (ageing 20.9 s, operating points 22.4 s and 34.5 s, stress 159.5 s, capacitance, window reads and setup and hold 636.6 s, 35 reads and confirmations 1,281.1 s), pytest 899 passed and 6 expected failures in 1,102.2 s beside signoff, signoff liberty 12 s, logic 165 s, arcs 552 of 552 in 3,056 s, faults 6 of 6 in 29 s, SIGNOFF OPEN as on 8 cores | `taskset -c 0,1 bash .ci/run` with `HOME` an empty folder, on a clean clone | 6b43857 |

The slower of the last two clean runs on 8 cores is now 2,602 s (73e5073), past the 40-minute target by 3.4 minutes, and the 2-core run is past both the 60-minute goal and the 75-minute target. On the earlier host the 2-core CI took 45.8 minutes, and a host 2.7 times slower than that would take about 124 minutes, past the 120-minute bound. Both stand in `signoff/pending` (`thaw-budget:ci-eight-cores`, `thaw-budget:ci-two-cores`). Which cut to the sample or to the signed-off netlist would bring them back was not measured.

## The first run, counted before CI took it

The checks of every input run before any step and simulate nothing, so CI gains only their tests. The CI sample writes the same decks as before into `build/example/`, and the new netlist paths and header lines miss the cache once, which a clean clone starts without.

| item | count in CI | measured per run | 8 cores | 2 cores, counted |
|---|---|---|---|---|
| tests of the first run | 27 tests of `tests/test_first_run.py`, each refusal a call of the command line on a file under `tests/cases/first_run/` | 3.7 s for all 27 beside the 8-core `make run` (b5184a1 work tree) | about 4 s | about 4 s |
| profile tests | 200 in place of 189 | 4.0 s against 3.9 s for the 189 at 65b16d9 | 0.1 s more | 0.1 s more |
| `thaw points` | not run by CI but by its test, once | 0.19 to 0.21 s with the 8-core CI running beside it | | |

The CI total is counted at the 32.3 and 57.7 minutes of 62f300c plus about 5 s.

## The first run in CI and `make run`

| item | figure | command | commit |
|---|---|---|---|
| CI on 8 cores, first run built | 1,954 s (32.6 minutes), green; thaw's sample 365.3 s, pytest 591 passed and 4 expected failures in 292.9 s, signoff logic 120 s, arcs 1,274 s, faults 5 of 5 in 8 s, SIGNOFF OPEN on the TT 25 C corner only | `HOME= bash .ci/run` on a clean clone | b5184a1 |
| CI on 2 cores, with the 2-core `make run` below on two other cores | 3,604 s (60.1 minutes), green; thaw's sample 1,018.6 s (ageing 11.1 s, stress 126.8 s, shifts 16.0 s, operating points 14.9 s and 29.5 s, capacitance and window reads 253.0 s, reads 560.7 s), pytest 302.8 s, signoff logic 148 s, arcs 2,241 s, faults 18 s. The goal of 60 minutes is missed by 4 s, `thaw-budget:ci-two-cores` | `HOME= taskset -c 2,3 bash .ci/run` on a clean clone | d5adc66 |
| CI on 2 cores alone at the head of the first run, started 15:55 | thaw's sample 1,113.8 s (ageing 13.5 s, stress 119.2 s, shifts 12.9 s, operating points 15.0 s and 27.9 s, capacitance and window reads 319.2 s, reads 599.7 s), pytest 592 passed and 4 expected failures in 309.8 s, signoff liberty 7 s and logic 136 s. signoff arcs 2,068 s. The run was stopped after its goals line, before the faults check, so it has no total and no verdict | `HOME= taskset -c 0,1 bash .ci/run` on a clean clone | 11833a2 |
| `make run` on 2 cores, with the 2-core CI above on two other cores | 57 min 52 s (3,451.0 s in thaw; ageing 10.3 s, stress 124.6 s and 140.5 s, shifts 10.3 s, fresh operating points 15.1 s, 24 aged operating points 190.5 s, 26 capacitance and window decks 1,152.3 s, 72 reads 1,802.7 s) | `HOME= taskset -c 0,1 bash -c "time make run"` on a clean clone | d5adc66 |
| `make run` on 8 cores, with pytest running beside it for about 5 minutes | 20 min 15 s (1,213.0 s in thaw; capacitance and window reads 424.8 s, reads 532.7 s) | `time python3 -m thaw run missions/example.toml` on a clean clone | 65b16d9 |
| CI on 8 cores at the head of the first run | 2,067 s (34.5 minutes), green; thaw's sample 424.3 s (ageing 14.4 s, stress 62.7 s, shifts 13.8 s, operating points 16.1 s and 16.1 s, capacitance and window reads 109.0 s, reads 185.9 s), pytest 591 passed and 4 expected failures in 265.0 s, signoff logic 146 s, arcs 1,357 s, faults 5 of 5 in 7 s, SIGNOFF OPEN on the TT 25 C corner only | `HOME= bash .ci/run` on a clean clone | bca33e4 |
| CI on 8 cores at the head of the first run, with the clock sources sorted | 2,056 s (34.3 minutes), green; thaw's sample 425.6 s (ageing 15.8 s, stress 60.6 s, shifts 14.4 s, operating points 16.9 s and 15.9 s, capacitance and window reads 122.7 s, reads 172.5 s), pytest 592 passed and 4 expected failures in 304.2 s, signoff logic 131 s, arcs 1,304 s, faults 5 of 5 in 8 s, SIGNOFF OPEN on the TT 25 C corner only | `HOME= bash .ci/run` on a clean clone | 920204c |
| `make run` on 8 cores, with the machine to itself | 18 min 48 s (1,114.3 s in thaw; ageing 16.4 s, stress 58.7 s and 57.0 s, shifts 16.2 s, fresh operating points 17.5 s, 24 aged operating points 65.3 s, 26 capacitance and window decks 350.2 s, 72 reads 526.1 s), 13 points written and the TT 25 C corner under `not_delivered/` | `HOME= bash -c "time make run"` on a clean clone | 8be4fd6 |

The decks of `make run` are the same at 65b16d9, b5184a1, d5adc66 and 8be4fd6, and from 8dbd6e1 the start-state decks place the two clock sources in sorted order, with the same count and length of every deck. b5184a1 differs from 8be4fd6 in the wording of the kit-root refusals and of the simulator line in Liberty headers, and both b5184a1 and d5adc66 in which profiles a `thaw-profile:` row applies to, in tests and in documents.

## Every mission point and the sense orientations, counted before CI took them

These rows were measured before the CI sample grew, on the work tree of this change on top of 2c785ac: `make run` from an empty `build/` on 8 cores (work tree that became d26bc24, whose decks are those of 5c78752), and `python3 -m thaw run --ci --jobs 6` with three other runs on the machine. The 2-core column is a count times those times, not a run.

| item | count in CI | measured per run | 8 cores | 2 cores, counted |
|---|---|---|---|---|
| sense orientations at `85c_1v80_8y_d75` | 2 more operating points, 7 reads (3 slews of `stored` and `complement`, the centre slew of `larger`) in place of 3 | operating point 14 s, read 50 to 58 s | in the same rounds as the other reads | 2 rounds of 14 s and 2 more rounds of reads, about 140 s |
| `85c_1v80_8y_d50` | 1 operating point, 1 window read, 3 reads | 14 s, 89 to 95 s, 50 to 58 s | the window beside the other window read, the reads in the same rounds | about 200 s |
| capacitance decks | moved beside the window reads | 55 to 60 s | no cost beside a window read | no cost beside a window read |
| stages | every point's decks in one batch per stage | | 4 batches in place of one per point | |
| tests added | 32 tests, all under 2 s, the built ones reading the CI build | | under 10 s | under 10 s |
| faults | 1 more planted fault | under 2 s | 2 s | 2 s |

On 8 cores the sample's reads come to 22 decks in 3 rounds, so the CI sample is counted at about 6 minutes, against 7.3 to 7.7 minutes before, and CI at the 31 to 35 minutes of the last runs. On 2 cores the reads come to 11 rounds of about 60 s and the stage of window reads and capacitance to about 250 s. The sample is counted at about 19 minutes, 4.2 minutes more than the 14.8 minutes at d18140e, and CI at about 59 minutes against the goal of 60. The runs under The CI sample with every duty measured 5.8 minutes for the sample on 8 cores, 17.4 minutes on 2, and CI at 32.3 and 57.7 minutes.

| item | figure | command | commit |
|---|---|---|---|
| `make run`, every point of the example profile, from an empty `build/` | 16 min 5 s on 8 cores (957 s in thaw; ageing 10.3 s, stress 41.9 s and 42.4 s, fresh operating points 13.9 s, 24 aged operating points 55.9 s, 26 capacitance and window decks 287.8 s, 72 reads 488.4 s) | `time make run` | work tree that became d26bc24 |
| `make run` again on that build | 63.4 s, every deck from the cache | `python3 -m thaw run` | 5c78752 |

## The CI sample with every duty

| item | figure | command | commit |
|---|---|---|---|
| CI on 8 cores, with both 8-year points at 85 C, the sense orientations and five faults | 1,940 s (32.3 minutes), green | `HOME= bash .ci/run` on a clean clone | 62f300c |
| thaw's CI sample on 8 workers | 346.6 s: ageing step 11.3 s, fresh operating points 14.3 s, stress step 44.9 s, shifts 8.7 s, aged operating points 12.2 s, capacitance and window reads 95.2 s (6 decks), reads 155.7 s (22 decks) | same | 62f300c |
| pytest, 8 cores | 553 passed, 4 expected failures, 268.2 s | same | 62f300c |
| signoff on 85c_1v80_8y_d75, 8 cores, in CI | logic 139 s, arcs 1,306 s (four sessions, holding the logic walk), faults 7 s; SIGNOFF OPEN, open only on the TT 25 C corner. Worst delay error 1.25 %, worst slew error 2.59 %, capacitance within 7.48 % on the pins that the vectors reach | same | 62f300c |
| CI on 8 cores, confirmation on the head of this change (code as at 62f300c) | 1,968 s (32.8 minutes), green; pytest 553 passed and 4 expected failures in 237.7 s, signoff logic 120 s and arcs 1,283 s, faults 5 of 5 | `HOME= bash .ci/run` on a clean clone | 904eb41 |
| CI on 2 cores | 3,462 s (57.7 minutes), green | `HOME= taskset -c 0,1 bash .ci/run` on a clean clone (`nproc` reports 2) | 62f300c |
| thaw's CI sample on 2 workers | 1,043.4 s: ageing step 12.6 s, fresh operating points 13.2 s, stress step 128.2 s, shifts 9.1 s, aged operating points 26.1 s, capacitance and window reads 265.9 s, reads 581.6 s; pytest 553 passed, 4 expected failures, 280.8 s | same | 62f300c |
| signoff on 85c_1v80_8y_d75, 2 cores, in CI | logic 99 s, arcs 2,108 s (two sessions of fifteen reads, holding the logic walk), faults 17 s; SIGNOFF OPEN, open only on the TT 25 C corner | same | 62f300c |

## Sign-off of every point

`signoff/mission.toml` is not run in CI. It runs from `make signoff-mission` on the build of `make run`.

| item | figure | command | commit |
|---|---|---|---|
| signoff of every point, 13 corners with a Liberty and the TT 25 C corner without | 105 min 22 s on 8 cores (`time`); logic 2,843 s, arcs 6,308 s as signoff reports them (52 ngspice sessions of seven or eight reads, four a corner), liberty 112 s; SIGNOFF OPEN, open only on the TT 25 C corner | `time make signoff-mission` | 5c78752 |

## The aged point, counted before it entered CI

These rows were measured before the aged point was added to `.ci/run`, on the work tree of this change on top of 8f81d9d, with `python3 -m thaw run --ci --jobs 4` (three other ngspice runs shared the machine) and then `signoff run signoff/thaw.toml` on its build. The 2-core column is a count times those times, not a run.

| item | count | measured per run | 8 cores | 2 cores, counted |
|---|---|---|---|---|
| stress step, 85 C | 6 runs of the fresh cut, 21 clock cycles of 10 ns in all, 50 ps step | 46 to 55 s on one core each (31 s for the 2-cycle run) | 87.2 s on 4 workers | 3 rounds of 2, about 160 s |
| shifts of the recorded duties | 75 model and duty pairs, one pass of the cycle map | 13.0 s | 13.0 s | 13 s |
| aged operating point | 1 deck | about 14 s, like the fresh one | 14 s | 14 s |
| window read of the aged point | 1 read, 18 ns low and 12 ns high | 89.4 s | 89.4 s | 90 s |
| aged reads and capacitance | 3 reads of 13.5 ns and 1 capacitance deck | 50 to 58 s each | 58.3 s on 4 workers | 2 rounds, about 120 s |
| tests added | aged low phase (one doubled read of 20 ns), aged netlists, stress duties, points | 72 s for the doubled read, 15 s for the aged netlists, under 10 s for the rest | about 100 s | about 110 s |
| signoff on the aged point in place of the fresh 85 C one | 30 re-simulated reads in 4 sessions, logic walk | about 110 s a read | 19.3 minutes (logic 114 s, arcs 1,151 s), pytest running beside it for 3 minutes | 2 sessions of 15 reads, 28 to 33 minutes |

The fresh 85 C corner stays in the CI sample, because later derates need it, and only its signoff run goes. On 2 cores the CI total before was 41.8 minutes (44a18e4), of which signoff took about 35. The additions come to about 8.5 minutes beside a signoff run of the same size, so the 2-core total is counted at about 50 minutes, within 60. On 8 cores the additions come to about 6 minutes on top of 23 minutes. The runs below measured 30.9 minutes on 8 cores and 54.4 on 2: the window read took 133 s on 2 cores where it took 83 s on 8, and signoff on the aged point took 3 minutes longer than on the fresh corner.

## The aged point in CI

| item | figure | command | commit |
|---|---|---|---|
| CI on 8 cores, with the stress step and the aged point signed off | 1,853 s (30.9 minutes), green | `bash .ci/run` | d035ee5 |
| thaw's CI sample on 8 workers | 399.2 s: ageing step 11.2 s, TT 104.0 s, fresh 85 C 63.0 s, stress step 47.4 s (six runs of 25.7 to 46.6 s), shifts 10.2 s, window read 93.7 s (the read 83.1 s), aged reads and capacitance 63.7 s | same | d035ee5 |
| pytest, 8 cores | 518 passed, 4 expected failures, 235.4 s | same | d035ee5 |
| CI on 2 cores, with the stress step and the aged point signed off | 3,263 s (54.4 minutes), green | `taskset -c 0,1 bash .ci/run` (`nproc` reports 2) | d18140e |
| CI on 8 cores, confirmation on the head of this change | 1,891 s (31.5 minutes), green; thaw's sample 435.2 s, pytest 521 passed and 4 expected failures in 256.5 s, signoff logic 110 s and arcs 1,182 s | `bash .ci/run` | e7c1dc1 |
| CI on 8 cores, after the stress deck took the shared PWL writer and names (stress decks unchanged, all cache hits locally) | 2,086 s (34.8 minutes), green; thaw's sample 464.8 s, pytest 521 passed and 4 expected failures in 269.8 s, signoff logic 102 s and arcs 1,335 s | `bash .ci/run` | 10972be |
| thaw's CI sample on 2 workers | 887.1 s: ageing step 16.7 s, TT 269.6 s, fresh 85 C 139.3 s, stress step 157.3 s, shifts 10.6 s, window read 145.5 s (with the aged operating point), aged reads and capacitance 142.5 s | same | d18140e |
| pytest, 2 cores | 520 passed, 4 expected failures, 272.3 s | same | d18140e |
| signoff on the aged point, 2 cores, in CI | logic 147 s, arcs 2,082 s (two sessions of fifteen reads, holding the logic walk), faults 7 s | same | d18140e |
| signoff on the aged point, 8 cores, in CI | logic 125 s, arcs 1,200 s (four sessions of seven or eight reads, holding the logic walk), faults 5 s | same | d035ee5 |
| signoff on the aged point, 8 cores, alone but for 3 minutes of pytest | 19.3 minutes (`time`), logic 114 s, arcs 1,151 s | `signoff run signoff/thaw.toml` on the build of `python3 -m thaw run --ci --jobs 4`, read cycle of 8.5 ns and 8.5 ns | work tree before d035ee5 |

## Cut and simulation

| item | figure | command | commit |
|---|---|---|---|
| macro, flat | 143,910 kit FETs | `python3 -m thaw run --ci` (line `thaw: cut`) | 8a4e06f |
| cut | 3,477 kit FET instances (2,344 periphery, 911 on the selected and replica wordlines, 222 merged), standing for 74,822 devices of the macro through their multipliers | same | 8a4e06f |
| cut by reduction | 5,719 instances with the unselected cells and idle wordline drivers reduced, 4,541 with the unread columns folded too, 3,409 with the whole idle write path folded, 3,477 with each data and mask pin keeping its input stage | `cut_macro` with those reductions | 7101094 |
| first cut, for comparison | 6,662 instances, 86 s and 82 MB a read at TT 25 C | | 1d4bd19 |
| one read transient of the cut | 42.8 s and 57.5 MB at 85 C, 5 ps clock transition, on a core of its own, with the nodesets from the solved start state; 43.2 s at 25 C before the nodesets, with `noopiter` | the access deck of `thaw.flow.read_deck`; `python3 -m thaw.comparison run --condition slowest --variant cut` | 7101094, d80bd09 |
| operating point of the cut | 10.6 s (25 C) and 13.8 s (85 C), once per corner | `bash .ci/run` | 8a4e06f |
| step limit and solver options | 10 ps, delays within 0.135 % of a 1 ps limit; nothing longer stays within 0.2 % | `runs/solver_settings.md` | f3f5f93 |
| low phase | 6 ns; doubling it moves the return to zero by at most 0.12 % | `runs/solver_settings.md`, `tests/test_low_phase.py` | f3f5f93 |
| thaw's CI sample, 8 workers | 181.5 s | `bash .ci/run` | 8a4e06f |
| pytest, 8 cores | 232 passed, 3 expected failures, 142 s | same | 8a4e06f |

## Read condition at 85 C

From `read_condition.md` (commit f3f5f93, 5 ps, loads 1.72 to 27.6 fF), the access time of each port in the first cut's read and in the slowest read:

| port | first cut's read (own rows, alternate pattern) | slowest read (one row, complement pattern) | change |
|---|---|---|---|
| dout0 | 1.536 to 1.982 ns | 1.643 to 2.105 ns | +6.2 % to +7.0 % |
| dout1 | 1.796 to 2.264 ns | 1.925 to 2.395 ns | +5.8 % to +7.2 % |

## Cut against the whole macro

From `cut_against_full.md` and `cut_reductions.md`: at TT 1.8 V 25 C and 5 ps every delay and transition of both ports agrees within 0.01 % (worst rise delay +0.003 %, worst fall delay -0.009 %, worst transition -0.008 %), and the rising outputs' level when the sense enable fires is 48.5 % to 78.9 % (dout0) and 41.9 % to 70.4 % (dout1) of the supply on both netlists. The cut ran 92 times faster (60 s against 5,548 s, the whole macro under load). The first cut's miss came from the sense amplifiers' start state, not from its reductions.

## Kit check at TT 1.8 V 25 C

| item | figure | command | commit |
|---|---|---|---|
| access time (cell_rise) median error, each port reading alone | 448.5 % over 30 points, limit 25 %: missed, so the corner is left out | `bash .ci/run` | 8a4e06f |
| the same median in the slowest read, reported only | 483.3 % | same | 8a4e06f |
| transition median error, reported only | 21,388 % | same | 8a4e06f |
| pooled median (delays and transitions, as signoff's `reference` takes it) | 3,860 % | same | 8a4e06f |
| range of the cut's access times, each port alone | 1.65 to 2.86 ns, against 0.339 to 0.484 ns shipped | same | 8a4e06f |

## Sign-off

| item | figure | command | commit |
|---|---|---|---|
| verdict | SIGNOFF OPEN: logic 64 of 64 and arcs 552 of 552 passed; liberty open on the pending row of the TT 25 C corner | `signoff run signoff/thaw.toml` in `bash .ci/run` | 8a4e06f |
| arcs figures | worst delay error 0.88 %, worst slew error 2.68 %, capacitance within 8.7 % on the 40 pins that the vectors reach | same | 8a4e06f |
| run time, 8 cores, in CI | about 20 minutes: arcs 1,202 s as signoff reports it (four sessions of seven or eight reads), which holds the logic walk of 129 s | same | 8a4e06f |
| run time, 8 cores, alone | 17.7 minutes (`time`), arcs 1,060 s, logic 104 s | `signoff run signoff/thaw.toml` on the build of `python3 -m thaw run --ci` | 8a4e06f |
| run time, 2 cores, in CI | arcs 1,886 s (two sessions of fifteen reads), holding the logic walk of 105 s | `taskset -c 0,1 bash .ci/run` | 8a4e06f |
| verdict with the ageing faults | SIGNOFF OPEN: logic 64 of 64, arcs 552 of 552 and faults 3 of 3 passed | `bash .ci/run` and `taskset -c 0,1 bash .ci/run` | 72698ce, 5ffa468 |
| run time, 8 cores, in CI, with the ageing step | arcs 934 s, logic 97 s | `bash .ci/run` | 72698ce |
| run time, 2 cores, in CI, with the ageing step | arcs 1,836 s, logic 115 s | `taskset -c 0,1 bash .ci/run` | 5ffa468 |
| run time with three sessions, before the write data and mask returned with the rising edge | arcs 1,338 s on 8 cores, 1,878 s on 2 cores | `bash .ci/run` | d80bd09 |

## CI

| item | figure | command | commit |
|---|---|---|---|
| CI on 8 cores, with the ageing step and faults | 1,366 s (22.8 minutes), green | `bash .ci/run` | 72698ce |
| CI on 2 cores, with the ageing step and faults | 2,506 s (41.8 minutes), green; ageing step 30.4 s, pytest 174.8 s, arcs 1,966 s, logic 127 s, faults 7 s | `taskset -c 0,1 bash .ci/run` (`nproc` reports 2) | 44a18e4 |
| CI on 2 cores, with the ageing step and faults, earlier | 2,384 s (39.7 minutes), green | same | 5ffa468 |
| CI on 8 cores, issue 8 confirmation | 1,386 s (23.1 minutes), green | `bash .ci/run` | e397557 |
| CI on 8 cores | 1,537 s (25.6 minutes), green | `bash .ci/run` | 8a4e06f |
| CI on 2 cores | 2,382 s (39.7 minutes), green; signoff about 31 minutes of it | `taskset -c 0,1 bash .ci/run` (`nproc` reports 2) | 8a4e06f |
| CI on 2 cores, earlier | 2,336 s (38.9 minutes), green | same | d80bd09 |

## Ageing

| item | figure | command | commit |
|---|---|---|---|
| V_TH of the 9 PMOS geometries of the cut | pfet_01v8 0.7417 to 0.8153 V at 25 C and 0.6117 to 0.6775 V at 85 C; special_pfet_latch 0.9319 and 0.9404 V at 25 C, 0.8414 and 0.8511 V at 85 C (constant current, 100 nA x W/L, 50 mV) | `python3 -m thaw ageing` (`runs/ageing_example.txt`) | 72698ce |
| shift at 85 C, duty 0.75, 2, 4 and 8 years | 247.5 to 266.8, 294.4 to 317.3 and 350.1 to 377.3 mV for pfet_01v8, all on the bound of unbroken stress | same | 72698ce |
| shift at 85 C, duty 0.50, 2, 4 and 8 years | 208.2 to 224.4, 247.5 to 266.8 and 294.4 to 317.3 mV for pfet_01v8 | same | 72698ce |
| shift at 25 C, duty 0.75 and 0.50, 8 years | 133.8 to 146.2 and 112.6 to 122.9 mV for pfet_01v8 | same | 72698ce |
| exact cycle map against the ODE, periods 1,000 to 1,000,000 | largest relative difference 1.41e-10 at duty 0.75 and 1.00e-10 at 0.50, limit 0.5 % | `python3 -m pytest -s tests/test_ageing.py -k exact_map` | 8bfadd9 |
