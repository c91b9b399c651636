# Reductions of the cut, one at a time

Each netlist below is the whole macro with some of the cut's reductions applied, run with the same access deck as the whole macro at TT 1.8 V 25 C, 5 ps clock transition, 10 ps step limit. The table gives the range over the 32 output bits of each port of the error against the whole macro, and the state in which each port's sense amplifiers started, from their two inputs 0.5 ns into the run (balanced when within 50 mV of each other). The idle wordline drivers merge only once the unselected cells have left their wordlines, so they are applied on top of the reduced cells. The run times were taken with up to eleven other ngspice runs on the machine's eight cores.

Commands, with the decks of commit f3f5f93 (`first_cut` of the slowest read at commit d80bd09, which builds the same decks):

```
python3 -m thaw.comparison run --condition CONDITION --variant VARIANT --period-ns P --low-ns L
python3 -m thaw.comparison table --condition CONDITION --variant ... --out build/comparison
```

## The first cut's read, sense amplifiers left to the operating point

Port 0 reads word 0 of row 0 and port 1 word 254 of row 127, the unselected rows alternate, and the deck holds the clock low for 4 ns in an 8 ns period, as on the first cut (`--condition first --period-ns 8 --low-ns 4`).

| netlist | reductions | instances | run time | peak memory | sense start dout0, dout1 | rise delay dout0 | rise delay dout1 | fall delay | rise transition dout0 | rise transition dout1 | fall transition |
|---|---|---|---|---|---|---|---|---|---|---|---|
| full | none | 92,694 | 5270 s | 526 MB | balanced, br high | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % |
| cells | unselected_cells | 10,178 | 266 s | 131 MB | bl high, bl high | -2.851 to -2.412 % | -6.636 to -1.835 % | -0.014 to -0.005 % | -3.944 to +2.349 % | -14.291 to +1.473 % | -0.008 to +0.007 % |
| first_cut | unselected_cells, idle_drivers | 6,662 | 121 s | 83 MB | br high, balanced | -1.325 to +2.834 % | -2.211 to +0.862 % | -0.012 to -0.002 % | +0.918 to +16.166 % | -11.835 to -0.311 % | -0.008 to +0.008 % |

The `first_cut` row repeats the first cut's miss exactly (rise delays -1.32 % to +2.83 % and -2.21 % to +0.86 %). Every port's 32 sense amplifiers start in one state, but the state differs between the netlists: balanced with both inputs about 60 mV below the supply, or one input at the supply and the other a threshold below it. The falling outputs, which the precharge resets, agree within 0.02 %. With the unselected cells reduced alone, the operating point lands in a third combination of states and the rising outputs come out up to 6.6 % faster.

## The same read with the sense amplifiers started on the slow side

`--condition first_sensed`: the same read, with each sense amplifier's input on the side that the read discharges held at the supply.

| netlist | reductions | instances | run time | peak memory | sense start dout0, dout1 | rise delay dout0 | rise delay dout1 | fall delay | rise transition dout0 | rise transition dout1 | fall transition |
|---|---|---|---|---|---|---|---|---|---|---|---|
| full | none | 92,694 | 5108 s | 527 MB | br high, br high | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % |
| first_cut | unselected_cells, idle_drivers | 6,662 | 202 s | 84 MB | br high, br high | +0.002 to +0.002 % | +0.002 to +0.003 % | -0.009 to -0.004 % | -0.008 to +0.005 % | -0.006 to -0.001 % | -0.008 to +0.007 % |

With the start state fixed, the first cut agrees with the whole macro within 0.01 % on every delay and transition. The sense amplifiers' start state was the cause of the first cut's miss. The cut's reductions were not.

## The slowest read, each reduction of the smaller cut

`--condition slowest --period-ns 10 --low-ns 6`: both ports on word 0 of row 0, unselected cells storing the complement, sense amplifiers started on the slow side.

| netlist | reductions | instances | run time | peak memory | sense start dout0, dout1 | rise delay dout0 | rise delay dout1 | fall delay | rise transition dout0 | rise transition dout1 | fall transition |
|---|---|---|---|---|---|---|---|---|---|---|---|
| full | none | 92,694 | 5548 s | 527 MB | br high, br high | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % |
| cells | unselected_cells | 9,263 | 296 s | 127 MB | br high, br high | +0.002 to +0.003 % | +0.002 to +0.003 % | -0.009 to -0.003 % | -0.007 to +0.004 % | -0.001 to -0.000 % | -0.008 to +0.007 % |
| first_cut | unselected_cells, idle_drivers | 5,719 | 75 s | 79 MB | br high, br high | +0.002 to +0.003 % | +0.002 to +0.003 % | -0.009 to -0.003 % | -0.007 to +0.004 % | -0.001 to -0.000 % | -0.008 to +0.007 % |
| columns | unread_columns | 52,270 | 5363 s | 336 MB | br high, br high | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % | +0.000 to +0.000 % |
| cut | unselected_cells, idle_drivers, unread_columns, write_path | 3,409 | 91 s | 57 MB | br high, br high | +0.002 to +0.003 % | +0.002 to +0.003 % | -0.009 to -0.003 % | -0.006 to +0.004 % | -0.001 to -0.000 % | -0.008 to +0.007 % |

Every reduction in the table, alone and together, keeps every delay and transition within 0.01 % of the whole macro, and the folded unread columns change nothing that the printed digits show. The whole macro with only the idle write path folded (`--variant write`) ran for over three hours, against 92 minutes for the whole macro, without finishing, and was stopped, so it has no row. The folded write path is part of the `cut` row, and `tests/test_cut.py` compares it in ngspice with the unfolded one on a small array. thaw's capacitance deck at 85 C also gave every pin the same input capacitance on the cut with the write path folded and whole (4.404 fF for `din0` and `wmask0`), from a one-off script around `thaw.flow.characterise_corner` at commit 7101094 that is not committed. Before each pin kept its whole input stage, the folded cut gave `din0` 9.0 % and `wmask0` 3.6 % more.

After these runs each data and mask pin kept its whole input stage (3,477 instances); `cut_against_full.md` compares that cut with the whole macro.
