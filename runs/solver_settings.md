# Solver settings and low phase of the read

## Step limit and solver options

The access deck of the finished cut was run at TT 1.8 V 25 C with a 5 ps clock transition in the slowest read, with a 1 ps step limit as the reference and with longer limits, with and without `.options trtol=1`. A setting is kept when every delay of every output bit stays within 0.2 % of the reference. The run times were taken with other ngspice runs on the machine, so they compare settings only roughly.

Commands: `python3 -m thaw.comparison run --condition slowest --variant cut --step-ps STEP --options OPTIONS --out build/steps/NAME`, with the decks of commit f3f5f93, and `python3 -m thaw.comparison against --reference build/steps/s1/slowest_cut --runs ...` for the table.

| run | step limit | options | low phase | run time | rise delay | fall delay | rise transition | fall transition |
|---|---|---|---|---|---|---|---|---|
| s1/slowest_cut | 1 ps | none | 6 ns | 231 s | 0.000 % | 0.000 % | 0.000 % | 0.000 % |
| s10/slowest_cut | 10 ps | none | 6 ns | 46 s | 0.135 % | 0.041 % | 0.112 % | 0.262 % |
| s15/slowest_cut | 15 ps | none | 6 ns | 40 s | 0.320 % | 0.181 % | 0.229 % | 0.459 % |
| s20/slowest_cut | 20 ps | none | 6 ns | 33 s | 0.529 % | 0.182 % | 0.334 % | 0.859 % |
| s10_t1/slowest_cut | 10 ps | trtol=1 | 6 ns | 55 s | 0.138 % | 0.066 % | 0.094 % | 0.185 % |
| s15_t1/slowest_cut | 15 ps | trtol=1 | 6 ns | 38 s | 0.254 % | 0.037 % | 0.193 % | 0.418 % |
| s20_t1/slowest_cut | 20 ps | trtol=1 | 6 ns | 33 s | 0.308 % | 0.069 % | 0.413 % | 0.925 % |
| s50_t1/slowest_cut | 50 ps | trtol=1 | 6 ns | 28 s | 0.641 % | 0.134 % | 1.060 % | 2.873 % |
| s100_t1/slowest_cut | 100 ps | trtol=1 | 6 ns | 24 s | 0.986 % | 0.159 % | 1.069 % | 2.558 % |

Only the 10 ps limit keeps every delay within 0.2 % (0.135 %), with or without `trtol=1`, which gained no time there, so the decks keep a 10 ps limit and no further options. `.options bypass=1` was not run.

## Operating point

About 20 s of each read went into the operating point, which the cut reached only through gmin stepping after ngspice's first Newton attempt failed. Two remedies were run on the access deck of commit f3f5f93 (5 ps, 10 ps step limit), each run on a core of its own:

| deck | operating point | whole read |
|---|---|---|
| as built, TT 25 C | 18.9 s | 50.1 s |
| `.options noopiter`, straight to gmin stepping, TT 25 C | 11.5 s | 42.6 s, every one of the 513 measures equal |
| Newton limit raised to 1,000 iterations, TT 25 C | 30.9 s | not run |
| `.options noopiter`, 85 C, the cut of commit d80bd09 | | 45.3 s |
| nodesets from a solved start state, 85 C, the cut with each data pin's input stage kept (3,477 instances) | no gmin stepping | 42.8 s, measures within 0.005 % of the `noopiter` run |

thaw therefore solves the cut's start state once per corner, in a deck that holds every input at its level in the first read's precharge phase (14 s), and writes the node voltages into the netlist as `.nodeset` lines beside its `.ic` lines. Every read and signoff's own runs then start Newton from that state. The decks set no further options.

## Low phase

The wordline stays on for the whole low phase, so the bitline keeps falling after the sense enable fires and the return to zero at the rising edge starts from wherever it has reached. The same deck was run at 1.8 V 85 C with low phases of 4, 6 and 12 ns and the high phase kept at 4 ns, at the smallest and the largest clock transition of the grid, with the decks of commit f3f5f93 (`--temperature 85 --period-ns P --low-ns L --slew-ns S`).

| clock transition | low phase against | `cell_fall`, worst change | `fall_transition`, worst change |
|---|---|---|---|
| 5 ps | 4 ns against 12 ns | 0.840 % | 0.474 % |
| 5 ps | 6 ns against 12 ns | 0.048 % | 0.018 % |
| 40 ps | 4 ns against 12 ns | 0.839 % | 0.652 % |
| 40 ps | 6 ns against 12 ns | 0.048 % | 0.120 % |

The rising outputs do not move. A 4 ns low phase leaves the bitline still falling, and 6 ns is settled within 0.2 %, so thaw's reads hold the clock low for 6 ns in a 10 ns period. `tests/test_low_phase.py` repeats the 6 and 12 ns reads at 40 ps in CI and requires less than 0.5 %. signoff takes the longer of its `step_ns` (6 ns) and its own time from the tables, about 12 ns here, which this table covers.
