# Cut against the whole macro

The same access deck was run on the read-path cut and on the whole macro at TT 1.8 V 25 C, in the slowest read (both ports on word 0 of row 0, unselected cells storing the complement, sense amplifiers starting on the slow side), with a 5 ps clock transition, a 6 ns low phase and output loads from 1.72 to 27.6 fF. The whole macro keeps every cell, driver and decode gate, starts from the same stored pattern and start levels, and merges only identical devices on identical nets, which are exact parallel copies.

Commands: the whole macro with the deck of commit f3f5f93, which the later code builds unchanged (it took 92 minutes while up to eleven other ngspice runs shared the eight cores), and the cut as it now stands (each data and mask pin with its whole input stage), run on a core of its own with the code of the commit that adds this report:

```
python3 -m thaw.comparison run --condition slowest --variant full
python3 -m thaw.comparison run --condition slowest --variant cut
python3 -m thaw.comparison table --condition slowest --variant cut
```

The comparison decks carry no nodesets, so the cut's run here includes about 18 s of gmin stepping that thaw's own reads do not have.

`python3 -m pytest -o addopts= tests/slow/test_cut_against_full.py` runs the same two decks side by side and fails if any delay of the 64 output bits misses 2 % or any fall transition misses 5 %.

| netlist | instances | run time | peak memory |
|---|---|---|---|
| cut | 3,477 | 60 s | 58 MB |
| whole macro | 92,694 (143,910 devices) | 5,548 s | 527 MB |

The cut ran 92 times faster here. Under the same load as the whole macro, the cut of commit f3f5f93 (3,409 instances) took 91 s, 61 times faster.

| figure, cut against whole macro | dout0 | dout1 |
|---|---|---|
| rise delay (falling clock edge to output) | +0.002 % to +0.003 % | +0.002 % to +0.003 % |
| fall delay (rising clock edge to output) | -0.003 % to -0.003 % | -0.009 % to -0.007 % |
| rise transition | -0.006 % to +0.004 % | -0.001 % to -0.001 % |
| fall transition | -0.008 % to +0.007 % | -0.001 % to +0.002 % |
| rising output level when the sense enable fires, whole macro | 48.5 % to 78.9 % of the supply | 41.9 % to 70.4 % |
| the same level, cut | 48.5 % to 78.9 % | 41.9 % to 70.5 % |
| rise transition, whole macro | 0.839 to 1.216 ns | 1.090 to 1.111 ns |

Every delay and transition agrees within 0.01 %, well inside the 2 % and 5 % bounds. The rising output is still climbing when the sense enable fires at 25 C, from 42 % to 79 % of the supply, and the cut reproduces that level within 0.02 %. At 85 C the same level is 89 % to 97 % (`build/report/plateau_tt_085C_1v80.txt`).

The first cut missed this comparison (rise delays -2.21 % to +2.83 %, rise transitions -11.8 % to +16.2 %). The cause was the sense amplifiers' start state, which the operating point chose differently in the two netlists; `cut_reductions.md` traces it.
