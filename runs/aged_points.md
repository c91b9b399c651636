# Aged points

Every mission point of the example profile is characterised by `make run`: 2 corners (85 C and 25 C at 1.8 V), 3 mission lengths (2, 4 and 8 years) and 2 duties (`duty_zero` 0.75 and 0.50), beside the fresh point of each corner. Unless a row says otherwise, the figures of the first four sections come from `python3 -m thaw run` at commit 5c78752 on 8 cores, read from `build/report/summary.json`, `build/report/increase_<point>.txt`, `build/report/sense_<point>.txt` and `build/report/invariants.txt`. That run took every deck from the cache of an uncached `make run` of the same decks (see Run time).

## Access time at every point

At the centre slew (5 ps) and load (6.89 fF), in the slowest read, in ns, with the change against the fresh point of the same corner. The fresh TT 25 C point is characterised for the kit check and is not delivered, and its tables serve only as the reference here.

| corner | mission | duty_zero | dout0 cell_rise | dout0 cell_fall | dout1 cell_rise | dout1 cell_fall |
|---|---|---|---|---|---|---|
| tt_085C_1v80 | fresh | | 1.7641 | 1.6056 | 2.0491 | 1.5130 |
| tt_085C_1v80 | 2 years | 0.75 | 3.2374 (+83.5 %) | 2.6420 (+64.5 %) | 3.3851 (+65.2 %) | 2.5183 (+66.4 %) |
| tt_085C_1v80 | 2 years | 0.50 | 3.2464 (+84.0 %) | 2.6266 (+63.6 %) | 3.3990 (+65.9 %) | 2.4937 (+64.8 %) |
| tt_085C_1v80 | 4 years | 0.75 | 3.3385 (+89.2 %) | 3.1156 (+94.0 %) | 3.4884 (+70.2 %) | 2.9746 (+96.6 %) |
| tt_085C_1v80 | 4 years | 0.50 | 3.3428 (+89.5 %) | 3.0860 (+92.2 %) | 3.4953 (+70.6 %) | 2.9310 (+93.7 %) |
| tt_085C_1v80 | 8 years | 0.75 | 3.4628 (+96.3 %) | 3.9466 (+145.8 %) | 3.6144 (+76.4 %) | 3.7709 (+149.2 %) |
| tt_085C_1v80 | 8 years | 0.50 | 3.4669 (+96.5 %) | 3.8827 (+141.8 %) | 3.6206 (+76.7 %) | 3.6808 (+143.3 %) |
| tt_025C_1v80 | fresh | | 2.0467 | 1.9334 | 2.3228 | 1.8180 |
| tt_025C_1v80 | 2 years | 0.75 | 2.9081 (+42.1 %) | 2.5641 (+32.6 %) | 3.0448 (+31.1 %) | 2.4353 (+34.0 %) |
| tt_025C_1v80 | 2 years | 0.50 | 2.9110 (+42.2 %) | 2.5579 (+32.3 %) | 3.0488 (+31.3 %) | 2.4248 (+33.4 %) |
| tt_025C_1v80 | 4 years | 0.75 | 2.9429 (+43.8 %) | 2.7577 (+42.6 %) | 3.0783 (+32.5 %) | 2.6179 (+44.0 %) |
| tt_025C_1v80 | 4 years | 0.50 | 2.9447 (+43.9 %) | 2.7486 (+42.2 %) | 3.0805 (+32.6 %) | 2.6029 (+43.2 %) |
| tt_025C_1v80 | 8 years | 0.75 | 2.9810 (+45.6 %) | 3.0332 (+56.9 %) | 3.1166 (+34.2 %) | 2.8777 (+58.3 %) |
| tt_025C_1v80 | 8 years | 0.50 | 2.9819 (+45.7 %) | 3.0190 (+56.2 %) | 3.1179 (+34.2 %) | 2.8545 (+57.0 %) |

Most of the access-time increase comes in the first two years, because the shift grows about as the fourth root of time. The return to zero keeps growing after the read has almost stopped slowing: from 4 to 8 years at 85 C and `duty_zero` 0.75, dout0's cell_rise grows by 3.7 % and its cell_fall by 26.7 %.

## Sense amplifier orientations

Each skewed point (`duty_zero` 0.75) is read with the sense devices in both orientations, and every table is written from the one that is slower on average on the edge where the two differ most, which signoff then reads (README, Sense amplifier orientations). At every skewed point that is the `stored` orientation. The third column compares the written delays at the centre slew and load with the netlist whose sense devices all take the larger of their two duties, which thaw wrote before this change. The last column is the largest amount by which any entry of the other orientation (`complement`) lies above the written table.

| point | written, read by signoff | written against larger duty, centre: cell_rise, cell_fall | complement above written, largest entry |
|---|---|---|---|
| 85c_1v80_2y_d75 | stored | dout0 -0.50 %, +1.29 %; dout1 -0.58 %, +1.73 % | cell_rise +1.26 %, rise_transition -21.57 %, cell_fall -0.98 %, fall_transition -2.57 % |
| 85c_1v80_4y_d75 | stored | dout0 -0.28 %, +2.17 %; dout1 -0.33 %, +2.66 % | cell_rise +0.95 %, rise_transition +14.55 %, cell_fall -1.51 %, fall_transition -2.55 % |
| 85c_1v80_8y_d75 | stored | dout0 -0.30 %, +3.62 %; dout1 -0.35 %, +4.29 % | cell_rise +1.11 %, rise_transition +21.29 %, cell_fall -2.46 %, fall_transition -2.51 % |
| 25c_1v80_2y_d75 | stored | dout0 -0.21 %, +0.58 %; dout1 -0.20 %, +0.77 % | cell_rise +0.43 %, rise_transition -4.50 %, cell_fall -0.43 %, fall_transition -1.19 % |
| 25c_1v80_4y_d75 | stored | dout0 -0.11 %, +0.80 %; dout1 -0.11 %, +1.04 % | cell_rise +0.35 %, rise_transition -8.10 %, cell_fall -0.57 %, fall_transition -1.29 % |
| 25c_1v80_8y_d75 | stored | dout0 -0.07 %, +1.15 %; dout1 -0.08 %, +1.48 % | cell_rise +0.36 %, rise_transition -16.10 %, cell_fall -0.81 %, fall_transition -1.38 % |

The written orientation returns to zero 0.6 % to 4.3 % later than the larger-duty netlist at the centre, because its output driver is the less aged one of the two data values and so fights the reset longer. Its rising output is 0.07 % to 0.58 % earlier, and the complement is up to 1.26 % later than the written table. The rise transitions of the two orientations differ by up to 21.6 % either way, which is why a table taken from the other orientation would fail signoff on the written netlist. The balanced points (`duty_zero` 0.50) age each sense device alike in both orientations and have one netlist.

A one-off script read both orientations' tables from the cache of this run (the same decks) and compared every entry. The stored orientation's cell_fall lies up to 0.97 % (25c_1v80_2y_d75) to 5.54 % (85c_1v80_8y_d75) above the complement's, and its fall_transition up to 3.37 % to 11.3 % above. The script is not part of the repository.

## Read cycle of every point

The window read on the larger-duty netlist at 40 ps sets each point's low and high phase (README, Read cycle).

| point | low (ns) | high (ns) | point | low (ns) | high (ns) |
|---|---|---|---|---|---|
| 85c_1v80_2y_d75 | 6.5 | 5.5 | 25c_1v80_2y_d75 | 6.0 | 5.5 |
| 85c_1v80_2y_d50 | 6.5 | 5.5 | 25c_1v80_2y_d50 | 6.5 | 5.5 |
| 85c_1v80_4y_d75 | 6.5 | 6.0 | 25c_1v80_4y_d75 | 6.0 | 6.0 |
| 85c_1v80_4y_d50 | 6.0 | 6.0 | 25c_1v80_4y_d50 | 6.0 | 6.0 |
| 85c_1v80_8y_d75 | 6.5 | 7.0 | 25c_1v80_8y_d75 | 6.0 | 6.0 |
| 85c_1v80_8y_d50 | 6.5 | 7.5 | 25c_1v80_8y_d50 | 6.0 | 6.0 |

`signoff/mission.toml` takes the longest low phase, 6.5 ns, as its `step_ns`.

## Delay invariants

Over every point the check compared 2,160 entries in 18 point pairs (12 along the mission series, 6 across duties). `cell_fall` and `fall_transition` never fall with mission time or from duty 0.50 to 0.75. `cell_rise` never falls with mission time. Two kinds of entry miss, and each stands in `signoff/pending` under its own key with its figure.

| miss | pairs | worst |
|---|---|---|
| rise_transition falls with mission time | all 12 mission pairs, in 3 to all 15 entries of a table | -94.06 % (85c_1v80_2y_d75 to 85c_1v80_4y_d75) |
| cell_rise at duty 0.75 below duty 0.50 | all 6 duty pairs, every entry | -0.78 % (85 C, 2 years) |
| rise_transition at duty 0.75 below duty 0.50 | 85 C at 4 and 8 years | -9.73 % (85 C, 8 years) |

The rising output follows the bitline before the sense enable fires, and how far it has risen by then, and so its 10 % to 90 % time, changes strongly with ageing. The level when the sense enable fires falls from 88.8 % to 97.4 % of the supply at the fresh 85 C point to 8.3 % to 15.3 % at 2 years and 1.0 % to 2.5 % at 8 years (`duty_zero` 0.75), while cell_rise grows at every step. Why the transitions at 25 C keep falling after the level has dropped below 20 % was not traced. The duty misses come from the written orientation: with '0' stored 75 % of the time the devices that pull the output up for a read of ones age less than at 0.50, so the rising edge is up to 0.78 % earlier.

## Sign-off of every point

`make signoff-mission` (`signoff run signoff/mission.toml`) on the build of that run ended in `SIGNOFF OPEN`, open only on the TT 25 C corner, which is left out and listed. Over the 13 corners with a Liberty, logic passed 832 of 832 items and arcs 7,560 of 7,560. The worst delay error of any corner was 1.30 % (25c_1v80_8y_d50), the worst slew error 2.68 % (tt_085C_1v80 and 85c_1v80_2y_d50), and the pin capacitances lay within 7.48 % on the pins that the vectors reach. The run took 105 minutes 22 seconds on 8 cores (logic 2,843 s, arcs 6,308 s, signoff's own figures, which overlap), at commit 5c78752. The figures were read from `build/signoff/mission/report.json` with a one-off script that is not part of the repository.

## The first aged point

The sections below describe `85c_1v80_8y_d75` as it was built and signed off first. Unless a row says otherwise, their figures come from `python3 -m thaw run --ci` at commit 6e6df79, before the sense devices were read in both orientations. The clean-clone CI run at d035ee5 gave the same tables, but for the recorded duty of the merged copies, which 6e6df79 raised to their own where that is larger, with no change of shift.

### Duty and shift by PMOS group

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

### Access time against the fresh 85 C point

At the centre slew (5 ps) and load (6.89 fF), in the slowest read, with every sense device at the larger of its two duties (the `larger` netlist of today):

| pin | table | fresh (ns) | aged (ns) | change |
|---|---|---|---|---|
| dout0 | cell_rise | 1.7641 | 3.4733 | +96.9 % |
| dout0 | cell_fall | 1.6056 | 3.8089 | +137.2 % |
| dout1 | cell_rise | 2.0491 | 3.6271 | +77.0 % |
| dout1 | cell_fall | 1.5130 | 3.6158 | +139.0 % |

The rising output no longer follows the bitline before the sense enable fires. It sits at 0.6 % to 1.5 % of the supply at that moment, where the fresh point sits at 88.8 % to 97.4 %.

### Read cycle

The window read at 40 ps, with 18 ns low and 12 ns high, gave a slowest rise (delay plus transition) of 4.207 ns (dout1[29]) and a slowest fall of 5.494 ns (dout0[29]). The rule gives 6.5 ns low and 7 ns high, a 13.5 ns cycle.

| check | result | command |
|---|---|---|
| doubling the low phase from 6.5 ns to 13 ns at 40 ps | worst change of a return to zero 0.003 % (fall_dout1_31_delay), limit 0.5 % | `python3 -m pytest tests/test_low_phase.py -k aged -s` at d035ee5 |
| shortest high phase that returns to zero, 6.5 ns low, 40 ps | 5.0 ns. At 4.5 ns the fall of dout0[6] does not reach 10 % before the run ends | `python3 -m thaw.phase_scan 85c_1v80_8y_d75 --high 4.5 5.0`, on the work tree of d035ee5 before it was committed |

With a 12 ns low phase, a one-off script gave the same 5.0 ns for the aged point (4.5 ns fails) and 2.5 ns for the fresh 85 C cut (2.0 ns fails). Over low phases from 4.5 to 10 ns it found that the aged return to zero moved by 0.49 % when 4.5 ns was doubled and by less than 0.12 % from 5 ns up. The script was run on this change before it was committed and is not part of the repository.

### Aged netlists

`tests/test_aged.py` at d035ee5 holds the aged cards to these figures.

| check | result |
|---|---|
| ngspice's own vth of each of the 9 PMOS geometries of the cut, aged by about -0.35 V (pfet_01v8) and -0.28 V (special_pfet_latch), tt 85 C | moves by the shift within 0.42 mV (limit 1 mV) |
| constant-current V_TH of the same cards (100 nA x W/L, 50 mV) | moves by 92 % to 95 % of the shift, 13.3 to 29.0 mV short. A strict expected failure and the pending row `thaw-miss:aged-threshold-constant-current` |
| delay through both PMOS models of `tests/cases/aged/read_path.sp`, tt 85 C, every PMOS fresh, -0.1 V and -0.2 V | rise 214.09, 233.94 and 259.89 ps, fall 163.97, 172.20 and 183.01 ps |
| aged specialised cards against the kit's subcircuits with an `alter` of each PMOS's `delvto`, ss 85 C, shifts of -0.13, -0.07 and -0.21 V | rise 370.8709 ps both ways, fall 207.6406 ps both ways, equal in every digit that `.measure` prints (limit 0.2 %) |

ss was chosen for the two mechanisms because the kit gives `pfet_01v8` a `delvto` of its own there, which both must keep.

### Stress step settings

A 50 ps step limit on the read run at the low address level moved no share by more than 0.0084 of the period (mean 0.0020) against a 10 ps limit, and took 30.6 s against 92.8 s on one core. That comparison was made with a one-off script on an earlier form of the stress runs, before this change was committed.

### Sign-off

`signoff run signoff/thaw.toml` in `bash .ci/run` at d035ee5 on 8 cores ended in SIGNOFF OPEN, open only on the pending row of the TT 25 C corner. On the aged point logic passed 64 of 64 items and arcs 552 of 552: the worst delay error was 1.34 % (cell_fall between grid points) and 1.11 % on the grid, the worst slew error 1.85 % (rise_transition on the grid), and the pin capacitances lay within 8.9 % on the 40 pins that the vectors reach. The faults check caught 4 of 4. The run times are in `runs/budget.md`.
