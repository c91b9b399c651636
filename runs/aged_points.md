# Aged points

The first aged point is `85c_1v80_8y_d75`: 8 years at 85 C and 1.8 V with '0' stored 75 % of the time, on the example profile. Unless a row says otherwise, the figures come from `python3 -m thaw run --ci` at commit 6e6df79, read from `build/report/stress_tt_085C_1v80.txt`, `build/report/shifts_85c_1v80_8y_d75.txt`, `build/report/increase_85c_1v80_8y_d75.txt` and `build/report/summary.json`. The clean-clone CI run at d035ee5 gave the same tables, but for the recorded duty of the merged copies, which 6e6df79 raised to their own where that is larger, with no change of shift.

## Duty and shift by PMOS group

The stress step ran its six runs on the fresh 85 C cut at the profile's 10 ns clock. The recorded duty is the device's own at a `duty_zero` of 0.75, and the duty of the shift is the one that the ageing step used. Every shift is the 8-year value at 85 C.

| group | rule | PMOS | recorded duty | duty of the shift | shift (mV) |
|---|---|---|---|---|---|
| bitcell | bitcell | 132 | 0.250 to 0.750 | 0.750 | 284.8 to 288.2 |
| sense amplifier, cross-coupled pair | sense | 128 | 0.250 to 0.750 | 0.750 | 366.2 |
| sense amplifier, bitline isolation | timed | 128 | 0.919 to 0.929 | 0.919 to 0.929 | 359.6 |
| output driver (sense amplifier output inverter) | sense | 64 | 0.250 to 0.342 | 0.750 | 366.2 |
| precharge | timed | 204 | 0.131 to 0.141 | 0.131 to 0.141 | 198.1 to 202.0 |
| wordline driver | timed | 12 | 0.000 to 0.949 | 0.000 to 0.949 | 0 to 368.2 |
| wordline driver, merged idle copies | merged | 6 | 0.492 to 1.000 | 0.492 to 1.000 | 292.3 to 368.2 |
| decoder | timed | 142 | 0.000 to 1.000 | 0.000 to 1.000 | 0 to 368.2 |
| clock and control | timed | 192 | 0.116 to 1.000 | 0.116 to 1.000 | 182.0 to 368.2 |
| address flop | timed | 176 | 0.497 to 1.000 | 0.497 to 1.000 | 298.2 to 355.7 |
| write path | timed | 100 | 0.076 to 1.000 | 0.076 to 1.000 | 170.5 to 377.3 |
| replica cell | timed | 15 | 0.000 to 1.000 | 0.000 to 1.000 | 0 to 288.2 |

The bitcell pair records 0.75 for the pull-up whose gate is Q and 0.25 for its partner, and both take 0.75 for the shift. The output driver of a deselected port holds the last value read, so after a read of ones it is stressed through the whole idle cycle and after a read of zeros not at all, which weighs out to 0.25 at a `duty_zero` of 0.75. Of the decoder PMOS, 56 are stressed only in the runs with every address bit high. Every duty above 2/3 lies on the bound of unbroken stress (ageing model document, section Long missions), so those devices carry the shift of unbroken stress.

## Access time against the fresh 85 C point

At the centre slew (5 ps) and load (6.89 fF), in the slowest read:

| pin | table | fresh (ns) | aged (ns) | change |
|---|---|---|---|---|
| dout0 | cell_rise | 1.7641 | 3.4733 | +96.9 % |
| dout0 | cell_fall | 1.6056 | 3.8089 | +137.2 % |
| dout1 | cell_rise | 2.0491 | 3.6271 | +77.0 % |
| dout1 | cell_fall | 1.5130 | 3.6158 | +139.0 % |

The rising output no longer follows the bitline before the sense enable fires. It sits at 0.6 % to 1.5 % of the supply at that moment, where the fresh point sits at 88.8 % to 97.4 %.

## Read cycle

The window read at 40 ps, with 18 ns low and 12 ns high, gave a slowest rise (delay plus transition) of 4.207 ns (dout1[29]) and a slowest fall of 5.494 ns (dout0[29]). The rule gives 6.5 ns low and 7 ns high, a 13.5 ns cycle.

| check | result | command |
|---|---|---|
| doubling the low phase from 6.5 ns to 13 ns at 40 ps | worst change of a return to zero 0.003 % (fall_dout1_31_delay), limit 0.5 % | `python3 -m pytest tests/test_low_phase.py -k aged -s` at d035ee5 |
| shortest high phase that returns to zero, 6.5 ns low, 40 ps | 5.0 ns. At 4.5 ns the fall of dout0[6] does not reach 10 % before the run ends | `python3 -m thaw.phase_scan 85c_1v80_8y_d75 --high 4.5 5.0`, on the work tree of d035ee5 before it was committed |

With a 12 ns low phase, a one-off script gave the same 5.0 ns for the aged point (4.5 ns fails) and 2.5 ns for the fresh 85 C cut (2.0 ns fails). Over low phases from 4.5 to 10 ns it found that the aged return to zero moved by 0.49 % when 4.5 ns was doubled and by less than 0.12 % from 5 ns up. The script was run on this change before it was committed and is not part of the repository.

## Aged netlists

`tests/test_aged.py` at d035ee5 holds the aged cards to these figures.

| check | result |
|---|---|
| ngspice's own vth of each of the 9 PMOS geometries of the cut, aged by about -0.35 V (pfet_01v8) and -0.28 V (special_pfet_latch), tt 85 C | moves by the shift within 0.42 mV (limit 1 mV) |
| constant-current V_TH of the same cards (100 nA x W/L, 50 mV) | moves by 92 % to 95 % of the shift, 13.3 to 29.0 mV short. A strict expected failure and the pending row `thaw-miss:aged-threshold-constant-current` |
| delay through both PMOS models of `tests/cases/aged/read_path.sp`, tt 85 C, every PMOS fresh, -0.1 V and -0.2 V | rise 214.09, 233.94 and 259.89 ps, fall 163.97, 172.20 and 183.01 ps |
| aged specialised cards against the kit's subcircuits with an `alter` of each PMOS's `delvto`, ss 85 C, shifts of -0.13, -0.07 and -0.21 V | rise 370.8709 ps both ways, fall 207.6406 ps both ways, equal in every digit that `.measure` prints (limit 0.2 %) |

ss was chosen for the two mechanisms because the kit gives `pfet_01v8` a `delvto` of its own there, which both must keep.

## Stress step settings

A 50 ps step limit on the read run at the low address level moved no share by more than 0.0084 of the period (mean 0.0020) against a 10 ps limit, and took 30.6 s against 92.8 s on one core. That comparison was made with a one-off script on an earlier form of the stress runs, before this change was committed.

## Sign-off

`signoff run signoff/thaw.toml` in `bash .ci/run` at d035ee5 on 8 cores ended in SIGNOFF OPEN, open only on the pending row of the TT 25 C corner. On the aged point logic passed 64 of 64 items and arcs 552 of 552: the worst delay error was 1.34 % (cell_fall between grid points) and 1.11 % on the grid, the worst slew error 1.85 % (rise_transition on the grid), and the pin capacitances lay within 8.9 % on the 40 pins that the vectors reach. The faults check caught 4 of 4. The run times are in `runs/budget.md`.
