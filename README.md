# thaw

thaw, the threshold ageing workbench, writes timing models of a sky130 SRAM macro's read path after years of PMOS threshold ageing (NBTI), which the kit's device models do not include. You give it the macro as the PDK installs it, the kit's device models and a mission profile. thaw cuts the macro's transistor netlist down to its read path (wordline driver, bitcells, precharge, sense amplifier and output driver, with every load on the nets it keeps), shifts each PMOS threshold by the amount that the reaction-diffusion model predicts for the mission (*iRMW: A Low-Cost Technique to Reduce NBTI-Dependent Parametric Failures in L1 Data Caches*, section II.A and Table I), and simulates the cut in ngspice. For each mission point it writes a Liberty file with NLDM tables of the clock-to-output arcs, setup and hold of the address buses and the input pin capacitances, a behavioural Verilog view for signoff, and short reports on the ageing, the stress duties, the kit check and the delay invariants. Every number in those files comes from thaw's own ngspice runs. No table value is taken from the shipped Liberty, which gives only the cell's name, pins, grids, header and limits.

The POCV `ocv_sigma` tables, the AOCV derates for OpenSTA, the report with error histograms, the other pins' setup and hold, power and pulse width are not built yet, and each stands as a row in `signoff/pending` with every other unmet figure.

The default macro is `sky130_sram_1kbyte_1rw1r_32x256_8`. thaw characterises it fresh at TT 1.8 V 25 C (the kit's corner) and at each corner of the profile, and aged at each mission point of the profile. `make run` characterises all 12 aged points of the example profile and the fresh point of each corner, with setup and hold at every point, and `make signoff-mission` runs signoff on them. CI reads the TT 1.8 V 25 C corner for its kit check alone, characterises the fresh 85 C corner and both 8-year points at 85 C, with '0' stored 75 % and 50 % of the time (`85c_1v80_8y_d75` and `85c_1v80_8y_d50`), with setup and hold at the fresh 85 C corner and `85c_1v80_8y_d75`, and signs off the fresh 85 C corner, because `85c_1v80_8y_d75` misses signoff's arcs check between two loads of the grid and is left out of the signed-off set (`runs/aged_points.md`, Sign-off of every point). The TT 1.8 V 25 C Liberty misses the kit check by far (the cut reads in about 2 ns where the shipped tables give 0.34 to 0.48 ns), so it is not delivered, and the header of every delivered Liberty gives that result. The kit check reads each port alone, as the kit's tables are defined, and its report gives the median of the slowest read beside it.

## Running

You need a Linux machine with the tools below on `PATH` and the sky130A kit under `$PDK_ROOT`. From the repository root, this command installs thaw with `python3 -m pip install -e .` and characterises every corner and mission point of the default profile, `missions/example.toml`:

```
make run
```

| cores | time from an empty `build/` | command and commit |
|---|---|---|
| 8 | 31 min 23 s with setup and hold at every point, the machine otherwise idle | `HOME= bash -c "time make run"` on a clean clone, c846c79 |
| 6 | 52 min 55 s with setup and hold at every point, with a 2-core CI on the two other cores | `taskset -c 2-7 python3 -m thaw run missions/example.toml --jobs 6` on a clean clone, 3734663 |
| 8 | 18 min 48 s before setup and hold were built, with the machine to itself | `bash -c "time make run"` on a clean clone, 8be4fd6 |
| 2 | 57 min 52 s before setup and hold were built, with a 2-core CI on two other cores | `taskset -c 0,1 bash -c "time make run"` on a clean clone, d5adc66 |

The run prints a line for every deck as it ends, and its last line lists every point written and every point left out with its reason. It exits with status 1 if a left-out point has no row in `signoff/pending` or a delay invariant misses without one. Afterwards `make signoff-mission` signs off every point of its build with `signoff/mission.toml` (see Sign-off).

To run thaw on a profile of your own, or on some of its points, call the `thaw` command that the install puts on `PATH` (or `python3 -m thaw`):

```
thaw points [PROFILE]
thaw run [PROFILE] [--point NAME] [--ci] [--jobs N] [--build FOLDER]
```

`thaw points` lists the corners and mission points of a profile by the names that the run prints and that `--point` takes, without simulating. `--ci` restricts the run to the CI sample. `thaw --version` prints the version and commit, and `thaw run --help` describes every argument. thaw checks every argument and profile key, the kit and ngspice before any step runs. A refused input prints one line, `thaw: error: <file>: <key>: <problem>`, exits with status 1 and writes nothing. Add `--debug` to see the traceback. thaw takes ngspice 45 built with KLU, `--jobs` up to the count of cores that the process may use, and a `--build` folder that it can make and write. Options are never abbreviated. Ctrl-C (or SIGTERM) stops a run with one line and exit status 130 (143). thaw then kills the ngspice runs still going and removes their run folders, and the run folders and cached results of the decks that finished are kept.

### Outputs

Each profile writes under a folder of its own, `build/<profile>/`, named by the profile's file (`build/example/` for `missions/example.toml`), so runs of two profiles never mix. A run is refused when its folder already holds the outputs of a profile of the same file name in another place, and you then rename the profile or give another `--build`. The CI sample of `make test` writes into the same folder as `make run`, so either reuses the other's cached results. The folder holds the following.

| path under `build/<profile>/` | holds |
|---|---|
| `liberty/<cell>_<point>.lib` | the Liberty of each delivered corner and mission point |
| `not_delivered/<cell>_<point>_not_delivered.lib` | the Liberty of a corner that the kit check leaves out, whose header says why with its measured error (for inspection only) |
| `verilog/<point>/<cell>.v`, `verilog/every_point/<cell>.v` | the behavioural view of each delivered point, and one whose delays lie within every delivered point's tables |
| `cut/<point>/<cell>.sp` | the netlist that signoff reads at each point, with `larger/`, `stored/` and `complement/` beside it at an aged point |
| `ageing/vth_<corner>.csv`, `ageing/shifts.csv` | V_TH of every PMOS model at each corner, and its shift at each mission point |
| `stress/<corner>.csv` | the stress duty of every PMOS |
| `report/ageing.txt`, `report/stress_<corner>.txt`, `report/shifts_<point>.txt` | the ageing step, the duties by group and the shifts of each aged point by group |
| `report/kit_<corner>.txt`, `report/plateau_<point>.txt` | the kit check, and each rising output's plateau beside its transition |
| `report/sense_<point>.txt`, `report/increase_<point>.txt` | the sense orientations, and the access-time change against the fresh corner |
| `report/invariants.txt`, `report/summary.json` | the delay invariants, and the run's summary with its time per stage |
| `bench/<point>/<cell>_bench_<bit>.sp`, `report/constraints_<point>.txt`, `report/constraint_trends.txt` | each port's flop bench, the confirmation of setup and hold on the timing cut, and their centre values at every point |
| `profile.txt`, `runs/`, `cache/` | the profile that owns the folder, the ngspice run folders, and cached results |

Every Liberty header names thaw's version and commit, the profile and its SHA-256, the kit and the ngspice version. Every output that carries the profile's shifts (the ageing report and shift table, the aged netlists, the shift, sense and increase reports, the summary and the aged Liberty) quotes, one sentence each, every `thaw-profile:` row of `signoff/pending` that names the profile's file or a profile with the same reaction-diffusion constants. For the example profile these say that its reaction-diffusion constants are not fitted to sky130.

### What a Liberty carries and leaves out

A written Liberty keeps the shipped Liberty's cell, pins, buses, memory groups, header and units, and its limits are those of its own tables, so that OpenSTA reports a slew or load that the tables do not cover instead of extrapolating.

| attribute | where | value |
|---|---|---|
| `max_transition` | every input pin whose slew indexes a table (`clk0`, `clk1`, and `addr0` and `addr1` where setup and hold are written) | the tighter of the shipped limit and the tables' last slew, 0.04 ns on the default macro |
| `max_transition` | an input pin without tables that the shipped Liberty limits (`wmask0`) | the shipped limit |
| `min_capacitance`, `max_capacitance` | every output bus | the tighter of the shipped limit and the tables' first and last load |
| `default_max_transition` | library | the shipped value where no output transition of the tables exceeds it, otherwise left out |

The default macro's output transitions reach 1.08 ns fresh and 1.20 ns after 8 years at 85 C within `max_capacitance` (the samples under `runs/`, written at 9177e12), past the shipped `default_max_transition` of 0.5 ns, and OpenSTA applies that default to output pins only, so it is left out and the header says why. OpenSTA checks a clock pin's slew only with a propagated clock (`set_propagated_clock` and `set_input_transition` on the clock port). With an ideal clock it takes the slew from `set_clock_transition`, extrapolates with it and reports nothing (`thaw-miss:sta-ideal-clock-slew`). A slew of exactly 0.04 ns is reported with slack 0.00 because of OpenSTA's float rounding (`thaw-miss:sta-slew-at-grid-end`).

The header of each Liberty also states, one sentence each, the kit check at the kit's corner with its rows in `signoff/pending`, every row of `signoff/pending` that concerns the file's own tables or arcs (the delay invariants that compare this point, the sense orientation at a skewed duty, the missing `ocv_sigma` and constraint sigma, NMOS PBTI at an aged point), and each timing check or group of the shipped Liberty that the file leaves out with its row (the other pins' setup and hold, `min_pulse_width`, `minimum_period`, `internal_power` and leakage). Which rows concern which files is set in `thaw/writers/open_items.py`, and a row that it does not place stops the writer.

## Testing

```
make test
```

`make test` builds the CI sample, prints `signoff/pending`, and runs the tests beside `signoff run signoff/thaw.toml`, whose arcs check keeps only four cores busy, printing the tests' log after signoff's. It fails when any of these fails. As `.ci/run` in CI on a clean clone it took 1,247 s on 8 cores (9ab839e) and 2,747 s on 2 (87e3551, not run again since), each with the machine otherwise idle, most of it in the thaw sample and signoff's arcs check (`runs/budget.md`). `signoff` is the project's sign-off command. It is installed on the machine beside the other tools (`signoff --version` and `signoff help`), it is not part of this repository, and only its last line `SIGNOFF PASS` means signed off. CI runs `.ci/run`, which checks that the tools are present, prints their versions and calls `make test`. It works with an empty `HOME`. The whole-macro comparison under `tests/slow/` is left out of `make test`, and you run it with `python3 -m pytest -o addopts= tests/slow`.

## Tools

| tool | used for |
|---|---|
| Python 3.11 or later | thaw, with numpy, scipy, pandas, matplotlib, jinja2, joblib, liberty-parser and pytest |
| ngspice 45, built with KLU | every simulation (every deck sets `.options klu`) |
| OpenSTA (`sta`) | reading every written Liberty, timing the small design |
| Yosys | reading every written Liberty, mapping the small design |
| `signoff` | sign-off of the written models (installed on the machine, not part of thaw) |
| sky130A under `$PDK_ROOT` | device models from `libs.tech/combined/sky130.lib.spice`, the macros from `libs.ref/sky130_sram_macros` |

## The read-path cut

The default macro flattens to 143,910 devices, of which the bitcell array, its replica columns and its dummy rows hold 136,760, and a transient of the whole macro takes over an hour. thaw therefore cuts it to the read path of one selected row, row 0. The cut keeps both ports' control logic with the replica bitline and its delay chain, the address flops, the predecoders, every read column's precharge, column multiplexer and sense amplifier, every cell on the selected row and on the replica wordlines, and a load for everything else that touches a kept net. The macro's full port list is kept, so the Liberty's pins and the netlist's ports agree. The cut of the default macro holds 3,477 device instances that stand for 74,822 devices of the macro.

Every arc is characterised in the slowest legal read. Both ports read word 0 of row 0 at the same time, so every cell of the row feeds both ports' bitlines through one pull-down. Word 0 holds all ones and word 1 all zeros, and every unselected cell stores the complement of the selected row's bit in its column, which is the usual worst case for bitline leakage. Each sense amplifier starts with the input that the read discharges at the supply, as after a read of the complement, which is the slower of its two power-up states.

The rest of the macro is reduced in four steps, each of which keeps every load on the kept nets.

| reduction | what stays |
|---|---|
| unselected cells | each cell off the selected row keeps only its bitline devices, with its nodes tied to the rails of its stored bit and its access gates to ground, and identical devices on one bitline become one instance with ngspice's multiplier `m` |
| idle wordline drivers | the drivers of the unselected rows see the enable and an idle decode input, so they merge into one instance per port, and their row decode gates, whose inputs and outputs do not switch, are left out |
| unread columns | the 32 columns that no port reads hold the same pattern, so they fold onto one column with their cells, precharge and bitline loads, and each bit keeps its own column multiplexer device |
| idle write path | reads hold the write enable low, so the data flops, mask flops, mask gates and write drivers fold onto one copy of each kind, and each data and mask pin keeps its own input stage, so its capacitance stays the macro's |

The merged write path is exact while the pins of a bus move together, as they do in every thaw deck and in signoff's vectors. A deck must read only word 0 of the selected row, which every thaw deck and the sign-off vectors do.

The cut powers up in the precharge phase of its first read. The clocks start high, every bitline starts precharged, and every flop, master and slave, starts holding the level that its input pin has in that read, so the first falling clock edge moves every output bit up. The sense amplifier's output follows the bitline before the sense enable fires and returns low when the rising clock edge starts the precharge. The written Liberty therefore has a `falling_edge` arc with `cell_rise` and `rise_transition` and a `rising_edge` arc with `cell_fall` and `fall_transition` for each output bus. thaw also writes a behavioural Verilog view of the cut for each delivered point, `build/<profile>/verilog/<point>/<cell>.v`, with the same return to zero, the stored words of the selected row and a `specify` block whose delays are the fastest entries of that point's tables, and one whose delays are the fastest of every delivered point, `build/<profile>/verilog/every_point/<cell>.v`. signoff compares the cut with that view.

Each read holds the clock low for 6 ns, long enough for the bitline to settle, so the return to zero does not depend on the low phase. Decks limit the time step to 10 ps, which gave delays within 0.14 % of a 1 ps step on the cut. thaw solves the cut's start state once per corner and writes it into the netlist as `.nodeset` lines, so every read, and every signoff run of the same netlist, reaches its operating point without gmin stepping (`runs/solver_settings.md`). The rising output follows the bitline to a plateau before the sense enable snaps it to the rail, so its 90 % point, and with it the rise transition, is far more sensitive than its delay. The tables hold for a capacitive load, which is what NLDM indexes. Where the plateau lies near half the supply, as at 25 C, gate inputs on an output hold it below half the supply until the sense enable fires, so `cell_rise` into standard-cell inputs was found later than the table by more than the 5 % bound (four `sky130_fd_sc_hd__inv_2` inputs on `dout0[31]` at `25c_1v80_8y_d75`). `build/<profile>/report/plateau_<corner>.txt` gives each rising output's level when the sense enable fires beside its transition.

`python3 -m thaw.comparison` builds and runs the whole macro and any mix of the reductions from the same deck, and `tests/slow/test_cut_against_full.py` holds the cut to the whole macro (`runs/cut_against_full.md`).

## Mission profile

A profile is a TOML file. Every physical parameter is a table with `value`, `unit` and `source`, where the source cites a document by title and section or names the thaw run that measured it. thaw has no default for any of them, and a missing key, a missing source, a wrong unit, a value outside its physical range, an unknown or misspelt key (named with the key it most likely stands for), a key given twice or a garbled file stops the run with the key's name before anything is written.

| key | meaning | unit |
|---|---|---|
| `macro` | cell name of the macro | |
| `operating` | corners, each with `process`, `temperature_c` and `supply_v` | C, V |
| `mission_years` | mission lengths (the paper's 2, 4 and 8 years) | year |
| `duty_zero` | fractions of time a bitcell stores '0' (the paper's 0.75 and 0.50) | 1 |
| `clock_period` | the macro's clock period in flight | ns |
| `rd` | `A`, `t_ox`, `C_ox`, `E_0`, `E_a`, `alpha`, `delta_v`, `eta` and `time_exponent` of the stress, recovery and K_v equations | see `doc/ageing_model.rst` |
| `seed` | the Monte Carlo seed | |

A corner is named from its process, temperature and supply: the process, the temperature in whole degrees with three digits and a leading `m` below zero, and the supply with two decimals and `v` for the point, as in `tt_085C_1v80` and `tt_m040C_1v80`. Its `name` key may be left out. If you give one, it must be the name that its values make, so a corner whose temperature you change must change its name too or drop it. A mission point is one corner, mission length and duty, named like `85c_1v80_8y_d75`, with the process leading for any other process than `tt` (`ss_85c_1v80_8y_d75`). The fresh point of a corner, `85c_1v80_0y`, is the same run as the corner `tt_085C_1v80`, and `--point` takes either name. A temperature outside -40 to 125 C is accepted as a model extrapolation: the run prints a line that says so, and the ageing report and the Liberty header comment carry the same flag.

## Ageing

`python3 -m thaw ageing [PROFILE]` measures V_TH of every PMOS model of the cut at every corner in ngspice (constant current, 100 nA times W/L at 50 mV), integrates Table I of the iRMW paper over the stress and recovery square wave for every mission point and checks the shift invariants. `thaw run` does the same before it characterises. The model, the reading of Table I, the example's constant set and the hand-worked values that the tests repeat are in `doc/ageing_model.rst`. The step writes `build/<profile>/ageing/vth_<corner>.csv`, `build/<profile>/ageing/shifts.csv` and `build/<profile>/report/ageing.txt`, and takes 8 to 13 s for the example profile on one core, most of it in the exact part of the cycle map. `thaw run` then shifts every PMOS of each aged point at its own recorded duty (see Stress duty and aged points).

### Calibration

Table I gives no values, and no NBTI figure of sky130 or of another 130 nm process was found (ageing model document, section Calibration), so a profile can fix `A`, or `A` and `E_a`, by `[[rd.calibration]]` rows in place of values: each row gives a device (`pfet_01v8` or `special_pfet_latch`) with its width and length, the stress duty, temperature, gate voltage and time, and the threshold shift measured or specified under them. thaw measures V_TH of each row's device at the row's temperature with its threshold deck (process `tt`) and fits with the same Table I code that ages the netlist. One row fixes `A` exactly. Rows at two or more temperatures, at least three that differ, fix `A` and `E_a` by least squares when `E_a` is left out, and `E_a` is kept only when its standard error is below a tenth of its value and its 95 % interval lies above zero. A fitted value must meet the range of a given one. The fit runs when the run is planned, before anything is written, so a refused calibration gives one line and writes nothing. The fitted values, each row's residual and each row's source head the ageing report, `shifts.csv` and every aged Liberty header.

`missions/example.toml` calibrates `A` to one row, an assumed 50 mV for `pfet_01v8` (w 1 um, l 0.15 um) after 10 years of unbroken stress at 125 C and 1.8 V, which is an assumption for the example and not a sky130 figure. It gives `A` = 1.27547e7 V^0.5 F^-0.5 s^-0.25 and 19.2 to 29.3 mV for `pfet_01v8` at 85 C over 2 to 8 years at duty 0.75 (7.3 to 11.3 mV at 25 C), and keeps the other constants of the mapped set. The mapped set, whose `A` of 1.6444e8 gives 248 to 377 mV at 85 C, stays whole in `missions/bhardwaj_mapped.toml`, which neither `make run` nor CI runs.

## Stress duty and aged points

The shift of a PMOS depends on the share of time its gate is low. `thaw/stress.py` simulates the fresh cut at the corner over six runs at the profile's clock period, with the clock high for half of it: an idle cycle (both ports deselected), a read cycle (both ports reading) and a write cycle (port 0 writing, port 1 idle), each with every address bit low and again with every bit high. The data and mask pins follow the address level, so the write path sees both data values. Every run starts with a warm-up read of word 0 (all ones). Each idle and write cycle is measured twice, after that read of ones and again after a read of word 1 (all zeros), because a sense amplifier holds the last value read. A device counts as stressed while its gate lies more than half the supply below the higher of its channel nodes. The step limit is 50 ps (design review S3).

| rule | devices | recorded duty | duty of the shift |
|---|---|---|---|
| bitcell | PMOS of the array cells of the selected row | `duty_zero` for the pull-up whose gate is Q (and the drain-only device on Q_bar), 1 - `duty_zero` for its partner | the larger of the two |
| sense | sense amplifier PMOS whose gate is a data node (the cross-coupled pair and the output driver) | each cycle's shares after zeros and after ones, weighed by `duty_zero`, the largest over the cycles | the larger of the value at `duty_zero` and at its complement |
| timed | every other PMOS | the largest share of the measured cycles | the same |
| merged | merged idle copies (the idle wordline drivers) | the larger of their own and the duty of the kept device they copy | the same |

The step writes every PMOS under its own instance name, with its share in each measured cycle and, at each `duty_zero` of the profile, its own duty, its own duty for the complement and its duty of the shift, to `build/<profile>/stress/<corner>.csv`, and a table by group to `build/<profile>/report/stress_<corner>.txt`. Duties are rounded up to 0.001 before the ageing step shifts each model at each duty. The aged netlist gives each PMOS `delvto` equal to the kit's own expression plus its shift (`sky130_fd_pr__pfet_01v8`) or the shift alone (`sky130_fd_pr__special_pfet_latch`), and the run stops if any PMOS has no shift.

### Sense amplifier orientations

The sense devices follow the data read, so under a skewed duty the two devices of the cross-coupled pair age unequally, and the output driver ages with one of them. Giving every sense device the larger of its two duties removes the offset that the skew causes, and it also ages the output driver more than either data value would. A more aged output driver turns off sooner when the sense amplifier resets, so that netlist returns to zero faster than either real one (at `85c_1v80_8y_d75` by 3.6 % to 4.3 % at the centre with the mapped set of `missions/bhardwaj_mapped.toml`, while with the calibrated example it returns to zero with the faster orientation within 0.002 %). Each aged point whose sense devices age differently for `duty_zero` and for its complement therefore has three netlists.

| netlist | sense devices | read at |
|---|---|---|
| `larger` | each at the larger of its two duties | the centre slew, the window read and the capacitance deck |
| `stored` | each at its own duty for `duty_zero` | every slew |
| `complement` | each at its own duty for 1 - `duty_zero` | every slew |

The orientation whose delays are larger on average over both ports on the edge where the two orientations differ most is written, with every table, and its netlist is copied to `build/<profile>/cut/<point>/<cell>.sp` for signoff. signoff validates one netlist per corner, so a table taken from the other orientation would have to lie within signoff's tolerance of the written netlist. With the mapped set the rise transitions of the two orientations differed by up to 21 %, past it. With the calibrated example every skewed point writes the `complement` orientation, whose `cell_rise` is 0.24 % to 0.43 % slower at the centre, and the `stored` orientation returns to zero up to 0.17 % slower in `cell_fall` and 1.78 % in `fall_transition` (`85c_1v80_8y_d75`, `make run` at c846c79). The written falling edge is therefore not the slower of the two, which `signoff/pending` lists as `thaw-miss:sense-orientation-per-edge`. `build/<profile>/report/sense_<point>.txt` gives each netlist's delays at the centre slew and load, how much slower the written orientation reads than `larger`, and the largest excess of the other orientation in each table. The Liberty header names the orientation. Where `duty_zero` is 0.5 the orientations are the same netlist, and the point has only `larger`. The figures of every point are in `runs/aged_points.md`.

### Read cycle

An aged point reads more slowly, so its read cycle follows its own delays. A window read at the largest slew on the `larger` netlist, with every phase three times the fresh one, gives the slowest rising output (delay plus transition) and the slowest falling one. The low phase is the first plus 2 ns and the high phase the second plus 1.5 ns, on a 0.5 ns grid and never shorter than the fresh 6 ns and 4 ns. With the calibrated example this gives 6 ns and 4.5 ns at every aged point at 85 C and 6.5 ns and 5 ns at 25 C (`make run` at c846c79). A point whose read fails (an ngspice run that fails or a bit at the wrong level) is left out of the written set, named with the failing deck in the run's last line, and must stand in `signoff/pending` as `thaw:liberty:<point>/present`.

### Delay invariants

After every point is written, thaw checks the delay invariants on every `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` entry. At constant duty no entry may fall from the fresh point through each longer mission, and at each mission length no entry at a smaller duty may exceed the larger duty's. `make run` checks every point of every corner and CI the points it characterises (the fresh 85 C corner and both 8-year points at 85 C). A point that was left out is skipped and named, and the series compares across it. A broken invariant fails the run unless `signoff/pending` holds its row, `thaw-miss:invariant:<mission or duty>:<table>`, with the measured miss. After a run of every point a row under which nothing fails also fails the run. The result is written to `build/<profile>/report/invariants.txt`.

## Address setup and hold

Each port's `addr` to `clk` setup and hold are written as `setup_rising` and `hold_rising` arcs of the address bus, each with a `rise_constraint` and a `fall_constraint` table on the shipped constraint template's index (related pin transition by constrained pin transition, 1.25, 5 and 40 ps). They are found on a flop bench, a netlist derived from each point's own aged netlist, since the address flops age as much as the read path.

The bench holds the flop of address bit 0, the clock buffers from the clock pin to it, and every cell that a net of theirs drives, whole. Copies of a cell in the same state (the other address flops, the data and mask flops) merge into one with a multiplier, and the gates that those cells drive stay as gate loads with drain and source on their body. Nets that the bench reads but does not drive are held at their start level. Port 0's bench has 206 devices and port 1's fewer, and one 2.1 ns transient takes 0.2 to 0.36 s on one core with the machine full. Its clock-to-output delay is within 0.14 % of the timing cut's at the table's centre, fresh and aged (limit 0.5 %, `tests/test_constraint_build.py`).

Each table is one ngspice session with one model load (`templates/decks/constraint.sp.j2`). A trial passes when the flop output has crossed half the supply, towards the value it must capture, at a sampling time fixed by a reference trial at each related pin transition: the clock's midpoint plus 1.1 times its clock-to-output delay, so a push-out of more than 10 % fails. The first point is bracketed from 0.5 ns to -0.5 ns (setup) or 0.6 ns to -0.6 ns (hold), and each later point at 40 ps either side of its neighbour's result. The passing end must pass and the failing end fail, or the run stops naming the deck. Ten halvings follow, and the passing end is written, so the first point lies within 0.98 ps (setup) or 1.17 ps (hold) above the boundary and every later point within 0.08 ps. Python replays every trial from the printed levels before a table is taken. Setup is the time from the address midpoint to the clock midpoint, hold the time from the clock midpoint to the address midpoint, both at the macro's pins. Setup is negative and hold positive because the clock buffers delay the flop's clock by about a quarter of a nanosecond. Every bit of a bus takes bit 0's tables. A probe at `85c_1v80_8y_d75` gave bits 1 and 7 setup-rise values 1.6 ps and 3.0 ps below bit 0's and hold-rise values 0.1 ps below, so bit 0's are the larger there.

At the table's centre, the timing cut reads once per class (port, setup or hold, address rising or falling) with the address bit moved at the written value, and must read the right word, and once 30 % short of it, and must read another (`thaw/checks/constraints.py`, `build/<profile>/report/constraints_<point>.txt`). Both ports move at once, so each point takes eight reads. Where the flop must hold 1 before the tested edge, a short cycle captures it first. A point whose reads miss keeps its Liberty without setup and hold and fails the run. `make run` characterises and confirms setup and hold at every point and writes `build/<profile>/report/constraint_trends.txt`, their centre values and changes from the fresh point. CI does so at the fresh 85 C point and at `85c_1v80_8y_d75`, and the Liberty of its other points says that they carry none.

The centre values at 85 C from `python3 -m thaw run missions/example.toml` on a clean clone at 3734663, with the mapped set of `missions/bhardwaj_mapped.toml` that the example then held, are given below in ns, with the shipped Liberty's at TT 1.8 V 25 C beside them. The shipped tables hold one analytical value throughout.

| table | `tt_085C_1v80` addr0 | `tt_085C_1v80` addr1 | `85c_1v80_8y_d75` addr0 | `85c_1v80_8y_d75` addr1 | shipped |
|---|---|---|---|---|---|
| setup_rising rise_constraint | -0.2207 | -0.1642 | -0.2956 | -0.2180 | 0.103 |
| setup_rising fall_constraint | -0.1978 | -0.1711 | -0.2299 | -0.1972 | 0.103 |
| hold_rising rise_constraint | 0.2469 | 0.1994 | 0.3297 | 0.2660 | -0.056 |
| hold_rising fall_constraint | 0.2002 | 0.1758 | 0.2352 | 0.2056 | -0.056 |

With the mapped set, after 8 years at duty 0.75 the hold of `addr0` grows by 35 to 83 ps and its setup falls by 32 to 75 ps. With the calibrated example every centre value moves by 4.5 ps at most (`make run` at c846c79, `report/constraint_trends.txt`). Every value grows or falls steadily with mission length, at 25 C by less than half as much, and duty 0.50 gives the same values as 0.75 to the printed digit (`report/constraint_trends.txt` of that run). Over the same ageing, port 0's bench gives a clock-to-flop-output delay of 465.8 ps against 369.9 ps fresh, since the clock buffers and the flop age together. A sweep of port 0's setup-rise centre point in fixed steps on the same bench (10 ps, then 0.5 ps) gives -0.2955 ns against the written -0.29563 ns at `85c_1v80_8y_d75`, 0.125 ps apart, with a bound of 0.58 ps (`tests/test_constraint_sweep.py`).

The behavioural view checks `$setup` and `$hold` of each address bus, with the largest entry of the arc's tables, or for the view of every point the largest value inside every point's range. A run that writes some points without setup and hold writes the view of every point without them.

## Flow

Each step reads the files of the step before it and writes its own under the profile's folder, `build/<profile>/`, so you can rerun any step alone. Nothing under `build/` is committed.

| step | writes | built |
|---|---|---|
| profile | validated profile and mission points | yes |
| ageing | V_TH per PMOS model and corner, threshold shift per PMOS model and mission point, `build/<profile>/ageing/` | yes |
| cut | read-path netlist with its specialised models, `build/<profile>/cut/<point>/<cell>.sp` | yes |
| stress | stress duty of every PMOS at each corner with aged points, `build/<profile>/stress/<corner>.csv` and `build/<profile>/report/stress_<corner>.txt` | yes |
| aged netlists | each mission point's netlists with every PMOS shifted, `build/<profile>/cut/<point>/<netlist>/<cell>.sp` (`larger`, and `stored` and `complement` at a skewed duty), and the shifts by group, `build/<profile>/report/shifts_<point>.txt` | yes |
| decks and simulation | ngspice decks and their results, cached under `build/<profile>/cache/` | yes |
| characterise | NLDM tables, setup and hold, and pin capacitance of every point, run in three batches over all points (operating points, then the capacitance and window reads with the setup and hold sessions, then the reads with the confirmation reads), the orientation of the sense devices, and the netlist that signoff reads, `build/<profile>/cut/<point>/<cell>.sp` | yes |
| statistics | sigma per table point, AOCV chains | no |
| write | Liberty `build/<profile>/liberty/<cell>_<point>.lib` (parsed back after writing), or `build/<profile>/not_delivered/<cell>_<point>_not_delivered.lib` for a corner left out by the kit check, behavioural view `build/<profile>/verilog/<point>/<cell>.v` and one for every point, `build/<profile>/verilog/every_point/<cell>.v`, access-time change of each aged point `build/<profile>/report/increase_<point>.txt`, sense orientations `build/<profile>/report/sense_<point>.txt`, AOCV Tcl `build/<profile>/aocv/<point>.tcl`, report `build/<profile>/report/<point>/` | all but the AOCV Tcl and the report |
| check | kit comparison, invariants (`build/<profile>/report/invariants.txt`), setup and hold on the timing cut, accuracy gates | kit comparison, shift and delay invariants, setup and hold |

## Sign-off

`signoff/thaw.toml` configures the sign-off (kind `models`, kit `sky130`). signoff re-simulates the same cut netlist that thaw characterised and compares the written Liberty with ngspice and with the kit's tables. Its report is written to `build/signoff/thaw/report.json`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, so the run passes CI but is not signed off. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail `make test` and CI.

`signoff/thaw.toml` signs off the fresh 85 C corner, marked `unlike_kit`, and keeps the TT 1.8 V 25 C corner and the aged point `85c_1v80_8y_d75` without a Liberty: the first misses the kit check, and the second misses signoff's arcs check between the grid's last two loads with the calibrated example (it was signed off with the mapped set). The `85c_1v80_8y_d50` Liberty file is written but not signed off in CI. On the default macro the run ends in `SIGNOFF OPEN`, and the time of each check is in `runs/budget.md`. Most of it goes to the arcs check, which re-simulates the cut once for every distinct table point that it samples, in as many ngspice sessions as the input edges of its vectors allow.

`signoff/mission.toml` holds every point of the example profile as a corner: the TT 25 C corner without a Liberty, the fresh 85 C corner and the 12 aged points. Its cell, vectors and start state are those of `thaw.toml`. Its `step_ns` is the longest low phase of any point, 6.5 ns, and its behavioural view, `build/<profile>/verilog/every_point/<cell>.v`, takes the fastest delays of every delivered point, so that each `specify` delay lies within the tables of every corner. Run it with `make signoff-mission` on the build of `make run`. With the calibrated example it took 108 minutes on 8 cores at c846c79 and ended in `SIGNOFF FAIL` on 49 items of 7,560 of its arcs check, each a `rise_transition` between two loads of the grid at six aged points, 6.1 % to 11.8 % below ngspice (limit 5 %), and the six points are now left out of its signed-off set and listed in `signoff/pending` with the TT 25 C corner (`runs/aged_points.md`, Sign-off of every point). With the mapped set it ended in `SIGNOFF OPEN`, open only on the TT 25 C corner.

The faults check of `thaw.toml` plants six bugs, each a patch under `tests/faults/` that signoff applies to a copy of the project, and runs the one test that must see it: the stress and recovery equations exchanged (the hand-worked 50 % square wave of `tests/test_ageing.py`), the duty read as its complement in the ageing model (the hand-worked 75 % square wave), in the stress step's bitcell rule (the worked duties of a bitcell pair at 0.75 in `tests/test_stress.py`) and in its sense rule (the worked sense duties), the sign of E_a/kT flipped (K_v at 25 C and 85 C), and the setup and hold tables of `addr0` exchanged (the written centre values against those that the timing cut confirmed at `85c_1v80_8y_d75`, kept in `tests/cases/constraints/`). The sense rule's fault only exchanges the two orientations, which leaves every table as it was, so only the worked duties can see it.

Each row of `signoff/pending` is a key and a reason. A key of the form `thaw:CHECK:ITEM` or `mission:CHECK:ITEM` covers an item of that configuration that misses, and its reason gives the measured error. A point left out of the written set needs a `liberty:<point>/present` row under every configuration that holds it as a corner. A `thaw-unbuilt:` key names a part that is not built yet, a `thaw-budget:` key a time budget that a measured run misses, with the measured time, a `thaw-miss:` key a case of thaw's own tests that misses and stays in as a strict expected failure, or a delay invariant (`thaw-miss:invariant:<mission or duty>:<table>:<point>`, keyed by the shorter mission's or smaller duty's point) or another measured figure that misses, with the measured miss, and a `thaw-profile:` key an open item of the constants of the profile whose file its reason names, in one sentence. Rows with these keys are only printed, and every output that carries a profile's shifts quotes each `thaw-profile:` row that applies to it. thaw's own accuracy gates (the kit's access-time median, the prediction of aged delays, sigma against the 200-sample reference and the timed path) never stand on the list, and fail CI when missed. A corner whose model misses is left out of the written library and listed by name with its measured error.

## Layout

| path | holds |
|---|---|
| `thaw/__main__.py`, `thaw/flow.py` | the command line, and the checks of every input and the sequence of steps of `thaw run` |
| `thaw/selection.py`, `thaw/provenance.py` | the corners and points of a run, and the profile folder and header lines of every output |
| `thaw/macro.py` | the macro's own knowledge: read ports, static and start levels, read columns, thresholds, loads and grid |
| `thaw/characterise.py` | characterisation of one point: its netlists' start state, capacitance, window read, reads, tables and orientation |
| `thaw/stress.py`, `thaw/netlist/aged.py` | the stress step, and the shifts and aged netlists of each point |
| `thaw/ageing.py`, `thaw/checks/`, `thaw/writers/` | the ageing model and step, the kit check and invariants, and the Liberty, Verilog and report writers |
| `templates/decks/`, `templates/liberty/`, `templates/tcl/` | Jinja2 templates |
| `missions/` | mission profiles |
| `designs/` | the small design that uses the macro, with its SDC, Yosys and OpenSTA scripts (not written yet) |
| `signoff/` | `thaw.toml` (the CI sample), `mission.toml` (every point) and `pending` |
| `doc/` | the design review table, `design_review.rst`, and the ageing model, `ageing_model.rst` |
| `tests/` | pytest, with `cases/` (own inputs), `fixtures/` (files from elsewhere), `faults/` (planted bugs) and `slow/` |
| `runs/` | short committed results |
| `build/` | everything generated |

## Figures

`runs/budget.md` holds every measured figure (cut size, run time and memory of a read transient, the cut against the whole macro, the kit medians, signoff's run time and the CI time), each with the command and commit that measured it. `runs/` also holds the short result of the whole-macro comparison and two Liberty samples, the fresh 85 C corner and `85c_1v80_8y_d75`, written by `thaw run missions/example.toml --point 85c_1v80_8y_d75 --point tt_085C_1v80 --point tt_025C_1v80` at 736ae1a. Their last header lines name that command and commit. A figure that misses its bound stands in `signoff/pending` with its measured error.
