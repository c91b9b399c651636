# Cut against the whole macro

The same access deck (TT 1.8 V 25 C, 5 ps clock transition, one read of word 0 on port 0 and word 254 on port 1, five output loads from 1.72 to 27.6 fF) was run on the read-path cut and on the whole macro. The whole macro keeps every cell, driver and decode gate, starts from the same stored pattern and flop levels, and merges only identical devices on identical nets, which are exact parallel copies.

Command: `python3 -m pytest -s -o addopts= tests/slow/test_cut_against_full.py`, at commit 1d4bd19 (the cut code is the same at 4cca8d5).

| netlist | instances | run time | peak memory |
|---|---|---|---|
| cut | 6,662 | 86 s | 82 MB |
| whole macro | 92,694 (143,910 devices) | 6,028 s | 527 MB |

The cut ran 70 times faster.

| figure | cut against whole macro, over 64 output bits |
|---|---|
| fall delay (rising clock edge to output) | within 0.01 % |
| fall transition | within 0.01 % |
| rise delay (falling clock edge to output), port 0 | -1.32 % to +2.83 % |
| rise delay, port 1 | -2.21 % to +0.86 % |
| rise transition, port 0 | +0.92 % to +16.2 % |
| rise transition, port 1 | -11.8 % to -0.31 % |

The bound is 2 %, so the cut misses it on the rising output: the worst delay is `dout0[4]` at 27.6 fF, 2.473 ns on the cut against 2.405 ns on the whole macro. The test fails and stays as it is, and the miss stands in `signoff/pending` as `thaw-cut:against-full`. The output rises while it follows the slowly discharging bitline and then snaps when the sense enable fires, so a small change in the bitline's timing moves the 90 % point of the transition a long way. Which of the cut's reductions moves it was not found: a trial cut that also merged the idle write path moved port 0's rise by 1.3 % to 2.8 % and its rise transition by up to 14 % toward the whole macro, without an explanation, and was not kept.

The misses are small against the kit check's: the whole macro, like the cut, reads in about 1.6 to 2.5 ns where the shipped Liberty gives 0.34 to 0.48 ns.
