# gistwire

gistwire builds reference timing models for the open sky130 standard-cell libraries sky130_fd_sc_hd and sky130_fd_sc_hdll. Each cell is characterised in ngspice from the kit's own transistor netlist, and one Liberty file is written per library and corner, `lib/gistwire_<library>__<corner>.lib`. Every number in those files comes from our own simulations. Only the header (units, thresholds, slew derate, operating conditions and `voltage_map`) is read from the kit Liberty of the same library and corner.

Per-layer resistance and capacitance of the sky130 metal stack are fitted to Magic extraction of wires we draw, and written as `set_layer_rc` lines for OpenROAD in `rc/sky130_nom.tcl`. Seven small designs of our own are then synthesised, placed and globally routed on both twins with that file, and every net is tabulated (`reports/net_stats.md`). Wire-load groups are fitted to the nets of the five training designs, in a form chosen by cross-validation among them, and gated on the two held-out designs (`reports/wire_load.md`), and only the groups that pass are written into the Liberty files. A study detail-routes one training and one held-out block of each twin and compares every net's estimate and wire load with Magic's extraction (`reports/routed_nets.md`). The path check maps a pipelined design of our own and a held-out design with the written library alone, times them in OpenSTA with the whole SPEF and with the wire-load group, and replays their worst paths in ngspice against the cells' transistor netlists (`reports/path_check.md`). What is not built yet, and every group left out, is listed in `signoff/pending`.

## Set-up

A fresh machine is set up and checked with two commands:

```
make lib      # characterise both twins at tt_025C_1v80 into lib/ and lib/sample/, fit the layer RC into rc/, place and route the net-statistics designs, fit, gate and write the wire loads, detail-route four blocks and compare them with Magic, then replay the worst paths of four blocks per twin
make check    # unit and ngspice tests, the layer RC sample, every net-statistics block, the CI sample rebuild with its wire loads, our own checks on it and on the flop constraints of lib/, the ABC mapping, the path check of two blocks per twin, and both signoff runs
```

Every target that runs Python first imports numpy, pytest, klayout and matplotlib, and installs them with pip only when that import fails, so nothing has to be run before `make lib`. The kits and the flow scripts are read where they are installed, from two environment variables:

| Variable | Points at | Read from it |
| --- | --- | --- |
| `PDK_ROOT` | the folder holding `sky130A` and `sky130_fd_sc_hdll` | the hd kit Liberty, SPICE netlist and Verilog cell models under `sky130A/libs.ref`, the device models of `sky130A/libs.tech/combined`, and the hdll kit Liberty (`nldm/`), CDL, cell LEF and Verilog |
| `FLOW_HOME` | the OpenROAD flow scripts | `platforms/sky130hd/lef`, which holds the hd cell LEF (`sky130_fd_sc_hd_merged.lef`) and the technology LEF (`sky130_fd_sc_hd.tlef`), `platforms/sky130hd/setRC.tcl`, which the layer RC report compares with, and the platform's `pdn.tcl` and `make_tracks.tcl`, which net statistics source |

The layer RC step also reads, under `PDK_ROOT`, the kit's Magic start-up file and tech file (`sky130A/libs.tech/magic`) and its KLayout layer map (`sky130A/libs.tech/klayout/tech/sky130A.map`). The routed-net study reads the cells' layouts there too (`sky130A/libs.ref/sky130_fd_sc_hd/gds` and `sky130_fd_sc_hdll/gds`).

Before the first deck runs, the build checks both variables and that ngspice is on the path, reads the kit header, model section, netlist and cell LEF areas of every library, corner and cell asked for, and writes a probe file into each output folder. The kit header must agree with its corner, as set out under Kits and cells. Any failure stops the command with one line naming the file and the problem.

`make lib` uses every core the process may run on (set `GISTWIRE_JOBS` to use fewer). For the build behind `lib/` and `reports/characterisation.md` (source eac7cd9, all seven cells) its characterisation took 1355 s on the 8 cores of the development machine, while the unit tests ran at low priority for 4 minutes of it.

CI must finish within 60 minutes on 2 cores, and each stage has a budget row on 2 idle cores that adds up to 47 minutes. The ngspice tests and our own cell checks are over their rows, so the budget stands in `signoff/pending` as `gistwire:ci_budget`. Every run below is `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1` (or `2,3`), on the 8-core development machine.

| Run | Search | Other work on the machine | Total | Sample | ngspice tests | Own checks | Signoff |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 4860ff7, cores 0,1 | halving | ngspice runs on cores 2 to 5 | 2613 s | 2077 s | 367 s | 54 s | 90 s |
| 01dc1b8, cores 0,1 | this one | none | 2187 s | 1785 s | 248 s | 43 s | 73 s |
| 4860ff7, cores 2,3 | halving | the run of fb35e10 below | 2803 s | 2204 s | 422 s | 58 s | 90 s |
| fb35e10, cores 0,1 | this one | the run of 4860ff7 above | 2345 s | 1899 s | 305 s | 39 s | 69 s |
| 6a355b3, cores 0,1, with net statistics | this one | none | 2498 s | 1963 s | 326 s | 43 s | 76 s |
| 5d76094, cores 0,1, with every net-statistics block and the wire loads | this one | a 30 s signoff run on cores 2 and 3 during its unit tests | 2677 s | 2037 s | 290 s | 41 s | 76 s |
| 530aea1, cores 0,1, with seven designs, the cross-validation and the ABC mapping | this one | none | 2705 s | 1896 s | 281 s | 41 s | 86 s |
| 623ff43, cores 0,1, the same stages | this one | none | 3090 s | 2175 s | 300 s | 36 s | 72 s |
| 33bd1da, cores 0,1, with the path check | this one | the path check's `make lib` part on cores 2 to 7 | 3027 s | 1796 s | 330 s | 41 s | 89 s |
| b15c5bc, cores 0,1, the same stages | this one | none | 2943 s | 1800 s | 329 s | 46 s | 90 s |
| 62c5b61, cores 0,1, with the flop's constraints out of the sample and the constraint lookup check | this one | `make paths` on cores 2 to 7 | 1473 s | 617 s | 292 s | 181 s | 59 s |
| c91eb9e, cores 0,1, with constraint trials that clock their stored value in | this one | `make paths` on cores 2 to 7 | 1271 s | 458 s | 287 s | 232 s | 36 s |

Commit 4860ff7 is 45e975f with the deck timing record. Side by side on the same machine, the sample took 14% less deck time (4398 against 3782 core-seconds), of which the constraint searches 25% less (1731 against 1290), the references 22% less and the deck loads 48% less (522 against 269 s beyond ngspice's own analysis time), while the tables stayed within the runs' noise. The profile in `reports/characterisation.md` gives the run of c91eb9e by cell and kind of deck: the sample is work-bound (1.1 s of its 458 s had a core idle), and with the flop's constraints out of it, its tables, whose points, states, windows and steps no rule lets us drop, take all of its deck time (`a21oi_2` 55%, `dfrtp_1` 40%, `inv_2` 5%). In the quiet run of 01dc1b8 the tables took 63% of the sample's deck time and the flop's constraint searches and references 34%. The run of 45e975f reported with the CI issue took 1735 s on idle cores (sample 1367 s); no quiet run of the halving search was made here to compare with it.

Net statistics add two costs to CI. In the run of 6a355b3 the `nets-sample` stage (six blocks, two at a time) took 28 s, and the unit tests took 45 s where they took 13 s at 1695688, because the flow tests synthesise, place and route `mac` 8 on hd and run the testbenches in Icarus. The wire loads need every block, so in the run of 5d76094 the `nets` stage (18 blocks, two at a time) took 155 s. The `wire-load` stage took 9 s and its two check runs 3 s, each signoff run 38 s with its three new faults (35 s at 77e488b), and the unit tests 48 s. The wire loads thus cost about 2.5 minutes of CI, most of it the twelve extra blocks of net statistics. In the run of 530aea1 the four new designs raised the `nets` stage to 275 s for 42 blocks and the unit tests to 75 s, because the testbenches of the new designs run on their RTL at every size and on a mapped netlist with one output left floating. The `wire-load` stage took 26 s with the cross-validation of five forms on both twins, its two check runs 4 s, and the new `abc-mapping` stage 3 s. The run of 623ff43, whose code is that of 530aea1, took 14% longer on the same idle cores (nets 351 s, unit tests 97 s), so the 47 minutes are not met in every run. The path check adds a `path-check` stage, which took 200 s in the run of b15c5bc (234 s at 33bd1da beside the `make lib` part), within its 6-minute row, of which its 20 replays took 184 s. Its tests raised the unit-test stage to 121 s (144 s at 33bd1da) and the ngspice tests by about 30 s. The run of 9ea9123 before them, whose ngspice tests still read the old template name and failed, and during which other tests ran on cores 2 to 5 for some minutes, took 354 s for the nets, 115 s for the unit tests and 2354 s for the sample.

The sample left out the flop's constraint tables when they were refined, and in the run of 62c5b61 it took 617 s, where it took 1800 s at b15c5bc. The new `constraint-lookup` stage took 155 s, over the 1-minute row of our own cell checks together with `pin-check` (6 s) and `constraint-check` (20 s), and the tests of the lookup check added 91 s to the ngspice tests (292 s in all). The stages that this change did not touch also ran faster in that run than at b15c5bc (nets 153 s against 302 s, unit tests 54 s against 121 s, path check 89 s against 200 s), so the machine was quicker that day and the totals of the two runs do not compare as they stand. The total of 1473 s is inside the earlier goal of 25 minutes, in one run with `make paths` on the other cores. Every constraint transient of the checks runs about 1.6 ns longer since its trials clock the stored value in, and in the run of c91eb9e `constraint-lookup` took 202 s and `constraint-check` 26 s. The four ngspice tests of that clocked start took 72 s of the ngspice tests (287 s in all).

`make report` rewrites `reports/characterisation.md` after `make lib` and `make signoff`. `python3 -m gistwire report --profile RECORD --tests XML --run TEXT` also adds the CI time section, from the build record that a CI run's sample wrote (`build/lib/sample/characterisation.json`, which holds every deck's kind and wall interval) and the ngspice test times of the same run (`build/spice-tests.xml`).

A build can be narrowed with the options of `python3 -m gistwire lib` and `python3 -m gistwire sample`, which the Makefile passes on from its variables when they are set (for example `make lib LIBRARY=hd CELLS="inv_2 buf_8"`). `python3 -m gistwire --help` and the help of each command explain every option. `make check` refuses these variables, because signoff compares the whole rebuilt sample with `lib/sample/`.

| Option | Make variable | Default | Selects |
| --- | --- | --- | --- |
| `--library` | `LIBRARY` | both libraries | libraries, each by twin key, library name or signoff kit name |
| `--corner` | `CORNER` | tt_025C_1v80 | corners |
| `--cells` | `CELLS` | every built cell for `lib`, the CI sample for `sample` | cells, by twin key |

Only a build of every built cell of a library and corner writes into `lib/` and `lib/sample/`. A build of fewer cells writes its Liberty and its build record into `build/lib/partial/` (`build/lib/partial/sample/` for the sample) and its saved results into `build/results/partial/` (`build/results/partial_sample/`), and prints where, so a partial library never replaces a full one, nor its results those that the ngspice tests read. An unknown library, corner or cell stops the command before any deck with the list of known names.

## Tools

| Tool | Used for |
| --- | --- |
| ngspice 45 | every transient of the characterisation, of the path replays and of the tests |
| `signoff` | the project's sign-off: `signoff run signoff/hd.toml` and `signoff run signoff/hdll.toml` |
| OpenSTA (`sta`) and Yosys | read by `signoff` to judge the written Liberty; OpenSTA also reads every net of the net-statistics blocks, the wire-load checks read its `report_dcalc`, and the path check times its blocks and writes their path decks with `write_path_spice` |
| Magic 8.3 | extraction of the layer RC structures and of the routed-net study's blocks over the kit's cell GDS, with the kit's `sky130A.magicrc` |
| KLayout's Python package (`klayout`) | drawing the layer RC structures |
| OpenROAD | reading `rc/sky130_nom.tcl` back with `report_layer_rc`, placing and globally routing the net-statistics and path-check blocks, repairing the path-check blocks with `buf_8`, and detail-routing the routed-net study's blocks |
| Yosys with ABC | synthesis of the net-statistics designs against the kit Liberty, the mapping of `rtl/mac.v` against each written Liberty, and the mapping of the path-check blocks with `lib/` alone |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the designs' testbenches, on the RTL and on each mapped netlist |
| Python 3.11 with numpy, matplotlib and pytest | the package, the wire-load histograms and the tests |
| GNU make | the two set-up commands |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which also lists every part, cell, corner and planted fault not built yet. No release is cut while that list holds a row.

All four Python packages (numpy, pytest, klayout and matplotlib) are served by PyPI here, so none was replaced.

## Kits and cells

| Twin key | sky130_fd_sc_hd | sky130_fd_sc_hdll |
| --- | --- | --- |
| inv_2 | sky130_fd_sc_hd__inv_2 | sky130_fd_sc_hdll__inv_2 |
| nand3_1 | sky130_fd_sc_hd__nand3_1 | sky130_fd_sc_hdll__nand3_1 |
| a21oi_2 | sky130_fd_sc_hd__a21oi_2 | sky130_fd_sc_hdll__a21oi_2 |
| mux2_1 | sky130_fd_sc_hd__mux2_1 | sky130_fd_sc_hdll__mux2_1 |
| buf_8 | sky130_fd_sc_hd__buf_8 | sky130_fd_sc_hdll__buf_8 |
| dfrtp_1 | sky130_fd_sc_hd__dfrtp_1 | sky130_fd_sc_hdll__dfrtp_1 |
| nand2_1 | sky130_fd_sc_hd__nand2_1 | sky130_fd_sc_hdll__nand2_1 |

Every name exists in both libraries, so no twin is swapped. `nand2_1` is carried because ABC cannot map to a library without a two-input gate. All seven cells are built at tt_025C_1v80. The ss_n40C_1v44 and ff_100C_1v95 corners are pending. The commands take a library as its twin key (`hd`), its library name (`sky130_fd_sc_hd`) or signoff's kit name (`sky130hd`). Any other name stops the command with the list of known names.

The header of each kit Liberty is checked against its corner before any deck runs, because the decks take supply and temperature from the corner table (`CORNERS` in `gistwire/kits.py`) and only the header is copied into our Liberty.

| Corner | Process | Supply (V) | Temperature (°C) |
| --- | --- | --- | --- |
| tt_025C_1v80 | tt | 1.80 | 25 |
| ss_n40C_1v44 | ss | 1.44 | -40 |
| ff_100C_1v95 | ff | 1.95 | 100 |

- `default_operating_conditions` must be the corner name, which carries the process. Liberty's `process` is a derating factor (1.0 in every kit file here), so `nom_process` must only equal the `process` of those operating conditions.
- The `voltage` and `temperature` of the default operating conditions, `nom_voltage` and `nom_temperature` must equal the corner's supply and temperature.
- `voltage_map` must give VPWR and VPB the supply and VGND and VNB 0. Any other entry must be either 0 or the supply.
- Every `input_threshold_pct_*`, `output_threshold_pct_*` and slew threshold must lie in 0 to 100, each lower slew threshold strictly below its upper one, and `slew_derate_from_library` must be above 0 and at most 1.

Numbers are compared to 1e-6. A disagreement stops the command with the kit file, the attribute, and the value found and expected.

The hd decks include `build/netlist/sky130_fd_sc_hd.spice`, which holds the built cells' subcircuits copied line for line from the kit's SPICE netlist, because parsing the whole 0.93 MB file took about 0.2 s of every deck's load (ten operating-point decks of hd `inv_2` on one core took 0.67 s each with the kit file and 0.46 s with the copy, and printed identical node voltages; an hd `inv_2` sample built both ways gave byte-identical Liberty; runs of this change on core 6 of the development machine). The hdll kit ships only CDL, which `python3 -m gistwire netlist` converts into `build/netlist/sky130_fd_sc_hdll.spice`. Each `M` device becomes an `X` instance of the `sky130_fd_pr__` model of the same name, keeping `m`, `w`, `l`, `sa`, `sb` and `sd`. A device whose width lies outside every bin of its model takes the `sky130_fd_pr__special_` model of the same kind when that model's bins hold it, as the hd netlist names the same devices. The bins are read from the model files of the combined library. This moves the four 0.36 um nfets of hdll `dfrtp_1` to `sky130_fd_pr__special_nfet_01v8`, without which ngspice finds no model for them. A device that no bin holds stops the conversion. The same file is simulated by our decks and by `signoff` (the `netlist` key of `signoff/hdll.toml`).

## Characterisation

Device models are the corner's section of `libs.tech/combined/sky130.lib.spice`, whose files the decks include directly, because loading them through `.lib` is far slower. An hd `inv_2` operating point took 7.9 to 10.1 s with the models loaded through `.lib` and 0.54 to 0.56 s with the same files included, and a one-point single-edge `inv_2` deck of ours took 0.56 s (one core of the 8-core development machine at commit 4e7fa35, while a CI run held two other cores). Most of what remains is `continuous/models_fet.spice`, 2 MB of 22 device subcircuits with up to 48 bins each, so every build writes a copy of each model file that holds unused subcircuits or bins into `build/models/<corner>/` (`gistwire/spice/models.py`). A copy keeps every line outside the subcircuits, every subcircuit that a deck netlist of either library reaches, and inside it every bin that one of their devices falls into by ngspice's rule (min <= value < max), and a device that falls into no bin stops the build. At tt this leaves 67 kB of `models_fet.spice` (2 of 48 bins of `nfet_01v8`, 6 of 48 of `pfet_01v8_hvt`). Thirty one-point hd `inv_2` operating-point decks on one core took a median 0.45 s with the kit's files and 0.26 s with the copies; operating points of all seven cells of both libraries at the three corners agree to 15 digits, and `inv_2` samples built both ways are byte-identical (runs of this change on the development machine). The characterisation, our own checks and the ngspice tests include the same copies. Each deck holds one cell, arc, side state and input edge, and a `.control` loop over 8 to 64 points, fewer when that leaves a core without two decks. Every worker runs one ngspice thread in its own folder under `build/run/`, with a fixed seed.

- The input is a straight ramp whose 20-80% time is the table index times `slew_derate_from_library`. The maximum time step is one fiftieth of the input ramp or of the expected output edge, whichever is shorter, and never above 10 ps. The output edge counts because a slow ramp into hdll `buf_8` gives a fast output edge. At a 398 ps slew into 0.89 fF, the fall transition converged to 22.3 ps as the step was cut from 9.9 ps to 0.2 ps, and the 9.9 ps step read it 3.1 ps high (a step-halving run of that one point).
- Every table point is a transient of its own with one input edge, which starts from the DC operating point of the state before the edge. Two edges in one transient were tried first, and the second edge inherited charge on internal nodes from the first. At 1082 ps and 0.788 fF, hdll `a21oi_2` A2 to Y rise read 250.8 ps in the tables written at commit 554e1a1, where the single-edge build at f7eda43 writes 257.59 ps and a separately written single-edge deck gives 257.59 ps (`tests/test_single_edge.py`).
- Just before the edge the output must sit within 1% of the rail it leaves. A deck can also preset nodes inside the cell with `.nodeset` and name the level each checked node must hold then, which is how a stored state is set. A level out of place, or a DC operating point that does not converge, stops the build.
- After the edge a transient lasts as long as the output needs to settle, from a model of output slew against load fitted during the `max_capacitance` search. Where the delay at the fastest slew exceeds the 50 ps floor and two output slews, as in `mux2_1` and `dfrtp_1`, the excess is added to every window of that state. Every point must end within 1% of its new rail.
- Tables start from 8 log-spaced points per axis. Slew runs from 5 ps to the corner's `default_max_transition`, and load from 0.5 fF to the cell's `max_capacitance`. That is the load at which the output slew reaches `default_max_transition` with the largest input slew, found by a secant search.
- Each table entry is the slowest of the side states that sensitise the arc. The state behind every entry is written to `states.json` in the cell's run folder.
- The centre of every grid cell is simulated. Where bilinear lookup misses it by more than 3% or 1 ps, index points are inserted through that centre, for at most 4 rounds. A cell whose centres still miss is left out of the library and listed.
- `rise_capacitance` and `fall_capacitance` are the charge drawn from the input source during its ramp, over the swing, at a 100 ps slew with the second load index, taken from the same single-edge transients (for the flop also from edges that leave Q where it is). Each is the largest over the pin's states. `capacitance` is their mean.
- A failed run (a measure that did not trigger, an ngspice error line, a wrong state before the edge, an output that did not settle within 1% of its rail) stops the build with the cell, arc, corner and point named, and no Liberty file is written.

### Multiplexer and flip-flop

`mux2_1` is characterised like the gates. Its S to X arc is `non_unate`. S rising makes X rise with A0=0 and A1=1 and fall with A0=1 and A1=0, and S falling does the reverse, so each of the four tables holds the slower of the two states at every point.

`dfrtp_1` has a `rising_edge` arc from CLK to Q and a `clear` arc from RESET_B to Q, written with the kit's `ff` function (`clocked_on` CLK, `next_state` D, `clear` !RESET_B). The DC operating point does not define what the flop stores, so every arc deck presets the stored value with `.nodeset` on the latch that holds it and checks those nodes, and Q, just before the edge. The slave holds Q while CLK is low and the master while CLK is high. The constraint trials below start from such a preset too, and then clock the stored value in.

| Latch | hd nodes | hdll nodes |
| --- | --- | --- |
| master (value, complement) | `a_761_289#`, `a_543_47#` | `M1`, `M0` |
| slave (value, complement) | `a_1108_47#`, `a_1283_21#` | `S0`, `net82` |

| Input edge | States | Gives |
| --- | --- | --- |
| CLK rise | D=1 over Q=0, D=0 over Q=1 | the clock arc and CLK `rise_capacitance` |
| RESET_B fall | Q=1 with CLK and D at each level | the clear arc (`cell_fall`, `fall_transition`) and RESET_B `fall_capacitance` |
| CLK fall, D rise and fall, RESET_B rise | Q held, CLK and the stored value at each level | the other pin capacitances |

Setup and hold of D, recovery and removal of RESET_B, and `min_pulse_width` of CLK (high and low) and RESET_B (low) are found by bisection, indexed by `related_pin_transition` and `constrained_pin_transition`, each from 5 ps to `default_max_transition`. Pulse widths are indexed by the pin's own transition. Each trial is one transient with two timed edges, placed by their 50% crossings, and Q loaded by 0.5 fF. Every input is four single-edge sources in series, two for the timed edges and two for the edges that clock the stored value in. A pulse too short to reach the other rail is a triangle whose two edges keep the slopes of their slews, as the hand-written deck `tests/cases/dfrtp_1_pulse_hand.sp` draws it. Two full ramps in series would give it a flat top instead, which wrote the hd CLK high pulse width at the middle slew as 104.8 ps where the triangle gives 95.8 ps (builds during this change).

- Every trial and reference capture first clocks its stored value in. It starts with D at the stored value, CLK low and RESET_B high, the slave preset to that value, and a 0.3 ns clock pulse with 100 ps edges captures it 1.5 ns before the first timed ramp begins. D moves to its held level 0.5 ns after the capture. Where RESET_B is held low (recovery and removal), RESET_B falls at the capture instead. The DC operating point leaves the floating node between the master feedback's clocked pFET and its pull-ups (hd `a_651_413#`, hdll `net144`) at 1.80 V, where one capture leaves it at 2.19 V, and from the DC state a falling D needs less setup or hold. In hand-written decks with this clocking (runs on the development machine while eac7cd9 was written), the hd hold at 400/25 ps lies between 11.25 and 11.48 ps from the DC state and between 15.0 and 15.23 ps after one capture, and stays in the same or the neighbouring 0.23 ps bracket with 25 ps or 400 ps clocking edges or with the capture 1 ns or 3 ns before the timed edges. The check of 5a706d7 found the falling-D setup and hold of e5247d8's tables, which started from the DC state, 2 to 5 ps short. A flop held in reset since its DC state needs more recovery than one reset 1.5 ns or 5 ns before the release, which the tables take: at hd 5/5 ps the table of e5247d8 wrote -94.60 ps from the DC state, where a search with eac7cd9's decks gives -97.39 ps after a reset (runs on the development machine).
- A trial passes when Q reaches its new value within 110% of the clock-to-Q delay of a reference capture at the same slews, and is within 10% of the supply of that value at the end. In the reference capture the constrained edge ends 1 ns before the related ramp begins, so the two crossings lie 1 ns plus half of both ramps apart. A removal passes only while Q stays within 10% of its reset value throughout, because the 110% rule would find the recovery boundary with its safe side reversed.
- Every point has a reference capture of its own. A fast constrained edge leaves a slow tail in the flop: at the hdll recovery with a 307 ps clock, the capture 1 ns after a 5 ps RESET_B edge was 0.14 ps slower than after a 440 ps edge, and still 0.10 ps slower 4 ns after it (runs of the constraint check's decks during this change), which is enough to move a written value across the boundary of another deck.
- The search probes its starting bracket, widens whichever end is wrong by a doubling step, then narrows the bracket until it is below both 1 ps and 5% of its larger end. A search may take 24 simulations. The written value is the passing end, a value that was simulated and passed.
- Each table starts on 3 by 3 points (5, 86.6 and 1500 ps on both axes). Its first point starts from a fixed bracket. An inner point, whose neighbours before it in both axes have finished, starts from a 2 ps bracket around their bilinear extrapolation (the neighbour along the slew axis plus the move that the other neighbour made along it), and both ends of that bracket are probed before any widening. Every other point starts from the bracket of a finished neighbour, and its first widening is the move between the last two finished points in the same direction.
- The centre of every grid cell is then tried, like the delay tables' centres, against the bound of 3% or 1 ps. A centre's two trials lie at the ends of the range of values from which bilinear lookup of the table stays within that bound, and the lower one must fail in some state while the upper one passes in every state. A cell that misses gains an index point through its centre along each axis whose bend explains at least half the other's, and along both where neither shows. The bend of an axis comes from the second difference of the neighbouring entries, less what a 1 ps bracket alone can give, because three unevenly spaced points magnify it (a 0.9 ps error on the middle of 5, 86.6 and 1500 ps reads as a bend of 3.9 ps over the long interval). A pulse width splits its missed interval. A new point starts from a bracket of 0.45 closing widths each side of the parabolas through the nearest three entries of each axis before it. At most 8 rounds run, and a table whose centres still miss is left out of the library and listed with the error of a search at each such centre.
- Each trial of a capture also measures its lateness, the time Q last crosses its output threshold less the deadline. A search places its trials by a secant on the inverse of the delay that Q adds to its reference capture, which is closer to a straight line near the boundary than the lateness itself. With a figure at both ends of the bracket it takes the regula falsi step with the Illinois change, and with two figures on one side it extrapolates from them, in the widening phase too. The trial goes a little past the estimate, or to just within closing reach of an end that the estimate lies close to. A halving step is taken where no two figures serve, and after any secant step that did not halve the bracket. No figure comes from a trial whose Q never reached the threshold or did not stay there, from a removal, or from a passing trial whose Q arrived less than a quarter of the 10% margin after its reference delay, where the delay is within the simulator's noise of the reference. On synthetic thresholds whose lateness grows without bound near the boundary, this takes fewer trials than halving (`tests/test_sequential.py`), except where halving probes the threshold itself, which stands in `signoff/pending`.
- Every point starts as soon as the points it takes its bracket and its prediction from have finished, so one lane's points do not wait for another lane's, and a trial that two lanes share (removal takes the long recovery as its reference) is simulated once.
- A point that does not close in 24 steps, never passes or always passes leaves its table out of the library and is printed and recorded with the point.
- A reference capture keeps the tables' step rule. A trial's maximum step is a tenth of its shortest ramp or a fiftieth of the reference output edge, whichever is shorter, and never above 10 ps, because a trial spans its slowest ramp (up to 2.5 ns) and a fiftieth of a 5 ps slew is 0.17 ps. With a hundredth in place of each fiftieth, no entry of the hd 3 by 3 tables moved by more than 0.63 ps, within their brackets, while a tenth moved the recovery at 86.6/1500 ps by 6.3 ps (runs of the 3 by 3 search of ab91908 on the development machine during this change).
- A trial close to the flop's decision point can fail ngspice's timestep control, so a constraint deck that fails that way runs again with half the step, at most twice, and any other failure stops the build. One hdll setup trial that failed at a 0.125 ps step passed at 0.0625 ps and at 0.25 ps with the same deadline level (1.7675 V) and the same final level.
- The `min_pulse_width` of RESET_B is the larger over CLK low and CLK high, because with CLK high the pulse must also clear the master.

In the build behind `lib/` (source eac7cd9), every table met all its centres within 6 of the 8 rounds. The two-slew tables grew to 5 to 19 points along the related slew and 5 to 10 along the constrained slew, and the pulse widths to 5 to 8 points. The searches, centre trials and reference captures of the constraints took 5680 transients for hd and 4655 for hdll. `reports/characterisation.md` gives the size and rounds of every table and the worst point of each in the constraint lookup check.

### Own checks and planted faults

`make check` runs four checks of our own on the written Liberty.

| Target | Checks | Fails when |
| --- | --- | --- |
| `abc-check` | Yosys's `dfflibmap` and `abc -liberty` map `rtl/mac.v` at 8 bits with each Liberty of `lib/`, `lib/sample/`, the rebuilt sample and the wire-load candidates alone (`python3 -m gistwire.checks.abc_mapping`) | ABC or Yosys reports an error or aborts, a `$_` cell or a cell from outside the file is left, or the design maps to no cell. A file with no two-input gate cannot be mapped, so only ABC's Liberty reader runs on it, and the target passes only while `signoff/pending` lists that as `gistwire:abc_mapping_sample` |
| `pin-check` | every `rise_capacitance` and `fall_capacitance` against a deck of its own, which integrates the current of a 0 V source in series with the pin over the same ramp, with the same slew, load and states | any pin misses by more than 1%, or a deck, pin or attribute is missing |
| `constraint-check` | each constraint table of `dfrtp_1` in `lib/` at its middle point, by a deck of its own with PWL inputs that clocks the stored value in as the characterisation does: the flop must capture at the written value and fail 30% short of it | either trial goes the wrong way, or a deck or table is missing |
| `constraint-lookup` | each constraint table of `dfrtp_1` in `lib/` at eight points between its grid points (25/400, 400/25, 300/300, 800/800, 12/60, 60/12, 150/1200 and 1200/150 ps, related/constrained) or five pulse slews (12, 30, 150, 600 and 1200 ps), read by bilinear lookup as OpenSTA reads it, in the decks of `constraint-check` (`python3 -m gistwire.checks.constraint_lookup`). Two trials lie at the ends of the range of direct values within 5% or 2 ps of the table's value, and a miss is narrowed to a 0.5 ps bracket to give its error | the lower trial passes in every state or the upper one fails in any, a point lies on the grid or outside it, or a deck or table is missing |

`tests/faults/swap_rise_fall_capacitance.patch` swaps the written rise and fall capacitance of `inv_2` A. It is a `[[fault]]` of both signoff configurations. Its build writes the sample Liberty again from the results saved by the last sample build (`python3 -m gistwire rewrite`, which simulates nothing), and its command runs the pin-capacitance check, which must fail on inv_2 A.

The tests of the lookup check (`tests/test_constraint_lookup.py`) hold its bound just past 5% and just past 2 ps on both sides and for either sign, its lookup to a bilinear reading by hand in the last interval of both axes and to OpenSTA's library setup and hold times at 25/400 ps, its two trials and its narrowing to synthetic thresholds, with the larger of two states in either order, and a missing or garbled table, which must fail. In ngspice it must fail on the tables of `lib/` at ab91908 (`tests/fixtures/`), where it finds the hd setup of a rising D at 25/400 ps at 113 ps against 83.45 ps in the table, and its direct hold of a falling D at 400/25 ps must agree with the hand-written deck `tests/cases/dfrtp_1_falling_d_hand.sp`, which holds two flops, one of them the reference. The same deck holds the written hd hold of a falling D at 5/5 ps and its setup at 1500/5 ps: each passes, and 1.5 ps less fails. The hold of a falling D at 400/25 ps and its setup at 1500/5 ps, read on the grid as well as between it, must fail in both twins on the tables of `lib/` at e5247d8, whose decks started from the DC operating point (`tests/fixtures/`), and pass on those of `lib/`, and the hand deck must fail the hd written values of e5247d8 at 5/5 and 1500/5 ps.

`tests/faults/split_smaller_bend.patch` splits a missed cell of a constraint table along the axis whose bend explains less of the miss. It is a `[[fault]]` of both signoff configurations, and its command runs the synthetic refinement test of a table that bends along the constrained slew alone, which must fail.

`tests/faults/data_before_capture.patch` moves D to its held level before the clock edge that captures a constraint trial's stored value, in place of after it, so a trial whose held D differs from that value captures the held one. It is a `[[fault]]` of both signoff configurations, and its command runs the placement test of every constraint trial (`tests/test_sequential.py`), which must fail.

The CI sample (`inv_2`, `a21oi_2` and `dfrtp_1` at tt for both twins) is written to `lib/sample/` by `make lib` and rebuilt into `build/lib/sample/` by `make check`. Signoff's `rebuilt` check compares the two. The sample's `dfrtp_1` carries no constraint groups. Their refined tables took 5680 transients for hd and 4655 for hdll in the build behind `lib/`, against 589 and 580 for the 3 by 3 tables, whose searches and references alone took 1224 of the 3565 core-seconds of the CI sample in the run of 01dc1b8, so rebuilding them would take CI past its hour. Only `make lib` characterises them. CI judges the committed tables of `lib/` with `constraint-check`, `constraint-lookup` and signoff's arcs items, and signoff's `rebuilt` item does not compare them, which stands in `signoff/pending` as `gistwire:sample_constraints`. Figures and times of the last full build are in `reports/characterisation.md`, with a profile of a CI run's sample by cell and kind of deck.

`make check` runs the ngspice tests after the sample. The step-halving and window-doubling tests of `inv_2`, `a21oi_2` and `dfrtp_1` take the settle models that the sample build saved in `build/results/sample/` rather than repeating its `max_capacitance` search, and print which they used. For the other cells, or where no sample has been built, a test runs its own search. A results file that is there but cannot be read, or lacks the cell or state, fails the test. The sample keeps `a21oi_2` as its gate with several side states. The profile of the baseline CI run put it at 28% of the sample's deck time, against 24% for the tables of `dfrtp_1` and 39% for the flop's constraint searches, which the sample has left out since, and `mux2_1`, the other built cell with several side states, took 86% of its analysis time in the build at 684ac85, which would not save enough to be worth losing the three-state arc of `B1`.

## Layer RC

Both twins share the sky130 metal stack, so the layer RC step runs once for both. `make rc`, which `make lib` runs after the cells, writes `rc/sky130_nom.tcl`, the fitted coefficients in `rc/sky130_nom.csv` and `reports/layer_rc.md`. It took 1.8 s on 6 cores for the run named in the report (`taskset -c 2-7`, while a CI run held cores 0 and 1), because Magic spends a few milliseconds on each structure.

- KLayout draws straight wires on li1 and met1 to met5 with widths of 1, 2, 4 and 10 times the technology LEF's `WIDTH`, and lengths of 10, 20, 50, 100, 200, 500 and 1000 um. Each wire is drawn alone over field and between two neighbours of minimum width at the LEF spacing for its width. A chain of 20 cuts joins each pair of adjacent layers, with segments that alternate below and above. GDS numbers come from the kit's KLayout layer map, and widths, spacings, cut sizes and enclosures from the technology LEF.
- Magic extracts each structure with the kit's start-up file, style `ngspice()`, `extract do resistance`, `extresist all` and `ext2spice`, many structures to one session and one session per core. The near end carries the port label and the far end a plain label one grid step (5 nm) inside the wire, because a label on the far edge is not attached to the wire and `extresist` then writes no resistor. Resistance is the `resist` line between the two labels, and its length is the label distance. Capacitance is the sum of every capacitor on the wire's net in the netlist, to substrate and to the neighbours.
- `ext2spice` runs with `extresist off`. With it on, the netlist carries the coupling twice, because `extresist` also puts each node's coupling capacitance on that node as capacitance to ground. On 100 um of met1 between two neighbours this gave 45.9 fF in place of 23.3 fF, and `test_netlist_with_extresist_nodes_counts_the_coupling_twice` extracts that wire both ways.
- A session that crashes, a structure whose `.res.ext` has no `resist` line between the two labels, and a missing output file stop the step with the structure named.

The fit per layer is R = R_sheet * d / W, with d the label distance, and C = C_area * W * L + C_fringe * 2 * (L + W) alone. Between neighbours each neighbour adds C_couple * L of coupling and takes C_shield * L of fringe away from the capacitance to substrate, because Magic shields the fringe of a wire by its neighbours (in the run behind `reports/layer_rc.md`, 100 um of met1 at 0.14 um has 8.49 fF to substrate alone and 0.74 fF between neighbours). Each coefficient is a least-squares fit on relative error over the lengths 10, 50, 200 and 1000 um of every width. The per-cut resistance of a via is the chain's resistance less its metal segments at the fitted sheet resistance, over 20.

The lengths 20, 100 and 500 um are never used in the fit. On them the worst error of R and of total C must be at most 5% of Magic for every layer, or the step fails and writes nothing. Magic's own model is linear in the same terms, so the fit reproduces the tech file's values to four digits and the gate holds with errors below 0.01%. It tests the form of the fit and the drawing, not Magic against silicon.

`set_layer_rc` takes values in the units of the first Liberty that OpenROAD reads, which are kohm and pF in both kits and in our files. The resistance per um is that of a wire of the LEF's default width, and the capacitance per um that of such a wire between two neighbours at minimum spacing without its end fringe. The step sources the written file into OpenROAD after our hd Liberty and compares `report_layer_rc` with the table, within 1% because that command prints three digits.

`make rc-check`, part of `make check`, extracts the CI sample: every layer at its default width, all seven lengths in both surroundings, and the `via` chain. It applies the unseen-length gate, reads the written file back through OpenROAD, and fails when a per-um value or via resistance of the committed `rc/sky130_nom.csv` differs from the fresh sample by more than 0.1%.

The report compares every coefficient with the Magic tech file, the technology LEF (`RPERSQ`, `CPERSQDIST`, `EDGECAPACITANCE`) and the platform's `setRC.tcl`. Magic and the LEF agree except in li1 and met5 sheet resistance (the LEF has 12.2 and 0.0285 ohm/sq where Magic has 12.8 and 0.029) and met2 area capacitance (3.2% lower in the LEF). `setRC.tcl` gives via3 and via4 89% and 98.5% below Magic's contact resistance, and capacitance per um 2% to 41% below ours, where the LEF's area and edge capacitance give between a half and a third of ours, because the LEF has no coupling.

The ss and ff RC corners (Magic styles hrhc and lrlc, with resistance scaled to the corner temperature) are not built yet and stand in `signoff/pending`. The check planned for them, met1 at ff_100C_1v95 against the kit's `sky130_fd_pr__res_generic_m1` simulated at 100 C, cannot hold as written, because the kit's ff model section keeps nominal metal resistance (0.124 ohm/sq) where Magic's lrlc style has 0.105 ohm/sq, and ngspice-45 ignores the model's `tref=30` and scales from 27 C (ngspice runs of the kit's resistor models during this change).

## Net statistics

Seven designs of our own in `rtl/` are synthesised against each twin at tt_025C_1v80, placed and globally routed, and read back net by net, each at three sizes whose block areas run from 3,600 to 27,500 um2 (net statistics at 376126a). The five training designs are those of the wire-load fit. `crc_alu` and `sort_net` are held out, so no fit, form choice or class bound reads their nets, and each has three sizes so that every area class of the wire loads is gated on a block of each (R24). Their roles are set in `DESIGNS` in `gistwire/nets/designs.py`, and `sort_net` was named held out there in the commit that added it (376126a), before any fit ran on it.

| Design | Role | Sizes | Contents |
| --- | --- | --- | --- |
| `mac` | training | 8, 16 and 24 bit (`WIDTH`) | unsigned multiply-accumulate with registered operands, a 2·WIDTH+4 bit accumulator and a sticky overflow |
| `uart_fifo` | training | 8, 16 and 32 deep (`DEPTH`) | 8N1 UART transmitter and receiver, each with a FIFO of that depth in flops |
| `spi_ctrl` | training | 6, 28 and 64 registers (`REGISTERS`) | SPI master state machine with a command decoder (load, write, read, peek) and a bank of byte registers in flops |
| `regfile` | training | 8, 26 and 56 words (`DEPTH`) | byte register file in flops with one write port and two registered read ports |
| `mix_round` | training | 48, 128 and 256 bit (`WIDTH`) | one round per cycle of a 4-bit S-box layer and an XOR mixing layer under a round key, ten rounds per loaded state |
| `crc_alu` | held out | 16, 32 and 64 bit (`WIDTH`) | parallel CRC of one data word per cycle (CRC-16-CCITT, CRC-32, CRC-64-ECMA) and a registered eight-operation ALU |
| `sort_net` | held out | 3, 8 and 16 bit elements (`WIDTH`) | bitonic sorting network of eight elements, registered at its input, before its last merge and at its output |

Every flop has the asynchronous reset `rst_n`, and `clk` is the only clock. Each design has a self-checking testbench in `tests/cases/tb_<design>.v` with its own behavioural model, a fixed seed and a fixed count of cycles, an asynchronous reset in mid-run and a floor on what it must see (for example overflows and FIFO overruns). `tests/test_rtl.py` runs it on the RTL of every size, and on copies with one output tied to a constant, which must fail. The step runs it again on each mapped netlist with the kit's functional cell models before placement, so a design that synthesises to almost nothing stops there. That copy of the netlist is written just before the ports are split into single bits (below), so it keeps the buses that the testbench connects to.

### Synthesis

Yosys reads the design, sets its size, and stops on any wire without a driver (`check -assert`). It then synthesises and flattens it, maps the flops with `dfflibmap` and the logic with ABC against the kit Liberty (the hdll `.lib.gz` is unpacked into `build/kit/`), and ties each constant bit to its own `conb_1`. Ports are split into single bits before the last clean, because a flop's own wire otherwise keeps the name of a net that also drives an output bus, and the netlist joins the two with an `assign`. A Yosys error, a wire without a driver, a generic `$_` cell, a cell that is not a kit logic cell, or an `assign` stops the step naming the design, size and twin. The cells that are not for logic are passed to both mappers as `dont_use`, by group (`DONT_USE` in `gistwire/nets/synthesis.py`):

| Group | Reason |
| --- | --- |
| tap, fill, decap and diode cells | no logic function |
| `probe_p`, `probec_p` | metal on every layer for probing |
| `lpflow_*`, and hdll's `inputiso*` and `isobufsrc*` | isolation, level shifting and keep-alive for multi-supply designs; without this, ABC used `lpflow_isobufsrc_1` and `lpflow_inputiso1p_1` as AND gates in an 8-bit multiply-accumulate synthesised during this change |
| `dlclkp`, `sdlclkp` | clock gates come from clock gating, not from mapped logic |
| `clkbuf`, `clkinv`, `clkinvlp`, `clkdlybuf`, `clkmux2` | kept for clock trees |
| `dlygate`, `dlymetal` | delay cells for hold fixing |
| `sdf*`, `sedf*` | scan flops for test insertion |
| `ebufn`, `einvn`, `einvp`, `muxb*` | tri-state drivers need a bus |
| `macro_sparecell` | a group of unconnected spare gates |

A cell whose Liberty area differs from its LEF size by more than 1%, or that has no LEF macro, is left out too. The hdll Liberty at tt gives 24 cells far less area than their layout (`nand2_12` has 3.75 um² against 32.5 um²), and ABC, which maps for area, put `nand2_12` and `nand2_16` all over the hdll blocks while the block area read low (914 of them in `mac` 24, in a run before this rule). Each run folder lists the cells left out, with the reason, in `dont_use.txt`.

### Placement and global route

`gistwire/nets/place_route.tcl` runs in OpenROAD on one thread per block, with blocks in parallel up to the core count, one run folder each under `build/nets/full/` (`build/nets/sample/` for the CI sample). It floorplans at 50% utilisation and aspect ratio 1, places tap cells every 14 um, and builds the power grid of the sky130hd platform's `pdn.tcl` (met1 rails along the rows, met4 and met5 straps), so that routing sees the rails it would couple to. It then runs `global_placement`, places the pins with `place_pins` on met2 and met3 after global placement so that port nets are as short as the placement allows, runs `detailed_placement`, sources `rc/sky130_nom.tcl`, and routes globally with the platform's layer adjustment of 0.2 (signals on met1 to met5, the clock on met3 to met5). `estimate_parasitics -global_routing -spef_file` writes the raw SPEF, and `report_wire_length -net * -global_route` the route length of every net. There is no resizing and no buffering, so the netlist stays as synthesised. Any `[ERROR` line, a non-zero overflow in the congestion report, or a missing output stops the step naming the block.

hd uses the platform's LEF. hdll has no OpenROAD platform, so its cell LEF is the kit's (`sky130_fd_sc_hdll/lef`), and the technology LEF, tracks and power grid are the sky130hd ones, whose `unithd` site the hdll cells use. `global_placement` takes no seed in this OpenROAD. Two runs of one block on one thread give byte-identical SPEF, and a test holds that.

### Whole SPEF

The SPEF of `estimate_parasitics` leaves out of `*CAP` the half of each pin stub's capacitance that the estimator puts on the pin node, while each `*D_NET` total still counts it (OpenROAD issue 11482, "`estimate_parasitics -spef_file`: is the missing `*CAP` on pin nodes intended?"). OpenSTA reads only `*CAP`, so a 2-pin net of zero route length would read half its capacitance. We therefore write `whole.spef` beside the raw file, and each pin node gets back the half of its own stub that the estimator left on it. `place_route.tcl` sets the debug level `EST est_rc` to 1 around `estimate_parasitics`, which then prints every stub with its length (to 0.01 um) and routing layer. A pin node's half is that length times the layer's capacitance per um in `rc/sky130_nom.tcl`, over 2. The halves of a net must account for what its `*CAP` lacks within 0.1% of the net's total plus the rounding of the printed lengths, and are then scaled to that amount exactly (`pin_shares` in `gistwire/nets/spef.py`). A net whose halves do not, or whose pins and stubs differ, stops the step. The layer matters: in a run of `crc_alu` 64 on hd during this change, 10,770 of 10,899 cell-pin stubs were on met1 behind an `mcon`, 79 on met2 behind a `via` and 50 on met1 without a via, while the port stubs lay on met2 and met3. A first rule that split the missing capacitance by stub resistance put more than 25% too much or too little on 41% of the 1351 pins of `mac` 8 on hd, against the halves the estimator printed. In the whole file the `*CAP` entries of every net must add up to its `*D_NET` total within 0.1%, or the step stops. OpenSTA reads only the whole file, here and in the steps that follow.

### Per-net tables

OpenSTA reads each block's netlist with its whole SPEF and reports every net with `report_net -digits 6` in fF. One row per net goes into `build/nets/full/nets.csv` (and the block's own folder):

| Column | Meaning |
| --- | --- |
| `design`, `size`, `twin`, `role` | the block, and training or held out |
| `kind` | `clock` for a net that reaches a register clock pin, `reset` for one that reaches an asynchronous pin, `port` for one that touches a top-level port, `signal` otherwise, in that order |
| `driver_cell` | the driving cell, or `port` |
| `fanout` | sink pins plus top-level output ports, OpenSTA's `Number of loads`, which is the count its wire-load lookup uses |
| `length_um` | global-route length |
| `wire_capacitance_fF` | OpenSTA's wire capacitance on the whole SPEF, which must equal the net's `*D_NET` total within 0.1% |
| `resistance_ohm` | the sum of the net's `*RES` section, from our own reader of `*C_UNIT` and `*R_UNIT` |
| `pin_capacitance_fF` | the greater of OpenSTA's rise and fall pin capacitance |
| `block_area_um2` | the sum of the Liberty areas of the block's cells |

A bus bit is spelled `baud\[0\]` in SPEF and the route report, `\baud[0] ` in Verilog and `baud[0]` in OpenSTA, so names are matched through one normalisation (`gistwire/nets/names.py`). A net that OpenSTA reads from the netlist but that the SPEF or the route report lacks, a net that only they hold, and two spellings that normalise to one name each stop the step. The tables are bulk results and stay in `build/`. `reports/net_stats.md` summarises them by fanout class and by block, for training and held-out nets apart, with port nets in, left out, and alone, and the clock and reset nets listed.

`make lib` runs the whole step (`python3 -m gistwire nets`) after the layer RC and writes the report. The run behind `reports/net_stats.md` (commit 376126a) took 203 s for the 42 blocks on 4 workers of the development machine (cores 0 to 3, while a characterisation ran on cores 4 to 7). `make check` runs every block of both twins (`nets-check`, `python3 -m gistwire nets --check`), because the wire-load fit and gate need them all, and fails when a block's cells, nets, area, route length or wire capacitance differ from the committed report (counts exactly, sums by more than 0.1%). On cores 0 and 1 of the development machine the 42 blocks took 275 s in the CI run of 530aea1. `python3 -m gistwire nets --sample` still runs the smallest size of each design alone.

## Wire loads

`python3 -m gistwire wire-load` fits one `wire_load` group per area class of the training blocks, gates every group on the held-out `crc_alu` and `sort_net` blocks, and writes the groups that pass into the Liberty files of both twins at tt_025C_1v80. It reads only `build/nets/full/nets.csv` and each block's OpenROAD log, so it takes under a minute. `make lib` runs it after the net statistics, into `lib/` and `lib/sample/`, and writes `reports/wire_load.md`.

### Fit

The 15 training blocks of a twin are sorted by cell area and split into three classes of five, and each class must hold every training design. On both twins each class takes one size of each design, smallest with smallest. A selection row runs from the geometric mean of the largest block area of the class below and the smallest of its own class, to the same mean at the class above. The first row starts at 0 and the last ends at 10 times the largest training area. Every class must be selected by one held-out block or more, or the fit stops and names the areas. On both twins each class selects one size of `crc_alu` and one of `sort_net`, smallest with smallest.

Each group is fitted to the signal and port nets of its class, and every training design weighs alike. Clock and reset nets are left out of the fit and the gate and are reported as a class of their own.

| Attribute | Fitted as |
| --- | --- |
| `capacitance` | the mean over the class's designs of each design's total whole-SPEF wire capacitance over its total global-route length, in `capacitive_load_unit` per um |
| `resistance` | the same mean of each design's total SPEF resistance over its total global-route length, in `pulling_resistance_unit` per um |
| `fanout_length` | the chosen form's wire capacitance at each fanout over `capacitance` |
| `slope` | for forms (a) to (c), the least-squares slope of each net's wire capacitance over `capacitance` against fanout, over the nets whose fanout is at least half the last entry; for (d) and (e), the form's own slope at the last entry |
| `area` | the width of each routing layer weighted by the length of the global-route segments on it, which the estimator prints in the block's log |

The forms of `fanout_length` are fixed in `FORMS` in `gistwire/wire_load/forms.py`, in this order, which also breaks a tie:

| Form | Entry at a fanout |
| --- | --- |
| (a) | the pooled median of the class's nets, where at least 10 nets have that fanout |
| (b) | the design-weighted median, where at least 10 nets of at least three designs have that fanout |
| (c) | the entries of (b) made non-decreasing by pooling adjacent violators, with no entry where (b) has none (R30) |
| (d) | C = a·f^b per class, fitted to the entries of (b) in log space |
| (e) | one surface C = a·f^b·A^c per twin over every training block, taken at the class's area |

In the design-weighted median a design with n nets at a fanout weighs min(n, 10)/10 in all, spread evenly over its nets, and a tie at exactly half the weight takes the midpoint of the two values beside it (R31). A design with no net at a fanout has no weight there. Forms (d) and (e) fail with the reason when an exponent comes out at zero or below or fewer than three fanouts have entries, and their entries then stand at every fanout up to the last entry of (b).

Every form is scored by leave-one-design-out cross-validation on the training blocks alone (`gistwire/wire_load/crossval.py`). For each form and training design, the groups are fitted without that design, each of its blocks takes the group that its area selects, and its merged fanout classes are scored by the gate's rule below. The form with the most passing classes over all folds is chosen, then the one with the smaller median absolute error, then the earlier in the list. A fold that cannot be fitted scores its classes as misses. The held-out blocks are read only after the form is chosen, for their areas and then for the gate. A held-out block in a fit's input stops the fit with its name.

The last entry's own nets always make up 10 slope nets, so a slope fails only when every such net has one fanout. A class that cannot be fitted is listed with its counts and nothing is filled in. Every value is held in SI units and converted to the header's units by the writer (`gistwire/liberty/wire_load.py`), with six significant digits.

### Gate

The group that a held-out block's area selects predicts each of its signal and port nets from the net's fanout, by OpenSTA's lookup rules (`gistwire/wire_load/evaluate.py`, after `Wireload::findWireload` in OpenSTA's `liberty/Wireload.cc`). The prediction is compared with the net's wire capacitance in its whole SPEF as OpenSTA reads it. Fanout classes are 1, 2, 3, 4, 5 to 7, 8 to 15, and 16 and over, and a class with fewer than 10 nets is merged into the class below before anything is measured. The median signed error of every class must lie within 25%. Every median is also given without port nets, and the resistance error per class is reported with no bound.

The gate reads the groups back from a candidate Liberty that holds every fitted group (`build/wire_load/candidates/`), so it measures what the writer wrote. A group that misses in any class is left out of the written library and stands in `signoff/pending` as `gistwire:wire_load:<twin>/<group>` with its errors, and the step stops when that list and the gate disagree, in a key or in a figure. The row of a group left out names the nearest passing group by class area, which is then gated on that row's blocks, and `default_wire_load` names the passing group nearest the smallest class, so the selection stays contiguous and OpenSTA reads it without warning 1142. The candidate rows must read back with the fitted bounds. The written files are read back and gated again, and a written group that misses stops the step, as does a group that no held-out block selects. A median without port nets is given where at least 10 such nets are left in the class. The kit's own default group (`Small`) is measured the same way on the same nets. The step prints a text histogram of the per-net errors by twin and fanout class and saves the same as `build/wire_load/wire_load_errors_<twin>.png`.

In the run behind `reports/wire_load.md` (commit 056ed67, on the net statistics of the run at 376126a) the cross-validation chose form (b) on both twins, with 65 of 84 fold classes passing on hd and 61 of 84 on hdll. Forms (a) and (c) came within one to seven classes of it, and the power laws (d) and (e) passed 41 to 47. Every group of both twins still misses on a held-out block, so the written libraries carry only `default_wire_load_mode : top` and no group, selection or default. Fanouts 1 to 3 pass in every held-out block and twin. The misses lie at fanout 4 and above, where the held-out designs run both ways: hd fanout 8 to 15 reads +47% to +83% high on `crc_alu` 32 and 64 and `sort_net` 8 and 16, fanout 16 and over +103% to +105% high on `sort_net` 8 and 16, and fanouts 4 to 7 read up to 35% low on the medium and large blocks. `sort_net` 3 passes every class on both twins, and the hdll small group, which passes on `crc_alu` 16 and `sort_net` 3, is dropped when it stands in for the medium and large groups on the rows they leave. The gate errors of `crc_alu` were first read at 55cf4a5 and those of `sort_net` by the run at 5214efc, whose forms, bounds and gate are those of this run. The kit's `Small` group reads 89% to 97% low on every class.

### Selection

OpenSTA does not select a group by area (R6), so selection is ours. `select` in `gistwire/wire_load/select.py` takes the row whose [minimum, maximum) holds the design's cell area, so an area on a bound takes the upper row, and an area past the last row is an error. `lib/gistwire_wire_load.tcl` does the same in OpenSTA for users of the libraries:

```
source lib/gistwire_wire_load.tcl
gistwire_set_wire_load lib/gistwire_sky130_fd_sc_hd__tt_025C_1v80.lib
```

after `link_design` and before any timing report, because OpenSTA keeps the wire estimate of a net it has already timed. It sums the Liberty area of every leaf instance, reads the rows of the library's `default_wire_load_selection` from the file, and names the group with `set_wire_load_model`. A library without a selection, as both are today, gives an error.

OpenSTA 3.1 applies one wire-load group to every net of a design, whatever the mode. In our hierarchical case (`tests/cases/wire_load_mode_top.v`, with three groups and no selection in `tests/cases/wire_load_mode_cells.lib`), neither `set_wire_load_mode` nor the library's `default_wire_load_mode` changed any value, and `set_wire_load_model` ignores the instances it is given, so the last call names the group for the whole design. Net `link`, which is driven inside `u_a` and loaded in `u_a`, in the top and in `u_b`, takes the fanout of all its loads (4) and not that of one segment. With no `set_wire_load_model` every wire capacitance is 0 although the library names a `default_wire_load`. Our libraries therefore carry `default_wire_load_mode : top`, and one group is named for the whole design. The table comes from `tests/test_wire_load_mode.py`, with `long` named on the design, then `short` on `u_a` and `middle` on `u_b`.

| Mode | `link`, crossing, fanout 4 | `u_a/inner`, inside `u_a`, fanout 2 | `flat`, top only, fanout 3 |
| --- | --- | --- | --- |
| `top` | `middle`, 4.81 fF | `middle`, 2.08 fF | `middle`, 3.38 fF |
| `enclosed` | `middle`, 4.81 fF | `middle`, 2.08 fF | `middle`, 3.38 fF |
| `segmented` | `middle`, 4.81 fF | `middle`, 2.08 fF | `middle`, 3.38 fF |
| no `set_wire_load_model` | none, 0 fF | none, 0 fF | none, 0 fF |

### Own checks and planted faults

`python3 -m gistwire.wire_load.checks` holds a written Liberty to the fit record (`build/wire_load/fit.json`), with one OpenSTA run per file on a generated netlist of the library's `inv_2` driving output ports, so that a net's pin capacitance is 0 and the pi model of `report_dcalc` gives its wire capacitance. `make check` runs it on the candidate files and on the rebuilt sample.

| Item | Holds |
| --- | --- |
| `mode` | `default_wire_load_mode` is `top`, in a file with groups or without |
| `resistance`, `area` | each written resistance, read back in the header's kohm, and each `area` within 0.1% of the fit |
| `resistance_dcalc` | OpenSTA's pi-model resistance of a net of one load within 0.1% of `fanout_length` (1) times the fitted resistance, by hand |
| `fanout_length_dcalc` | OpenSTA's wire capacitance at every entry's fanout within 0.1% of the training median of that fanout |
| `fanout_length_lookup` | OpenSTA within 0.1% of our evaluator between entries that are not adjacent, past the last entry, and below the first where it lies above 1 |
| `selection_rows`, `selection_record` | rows start at 0, each minimum below its maximum and each row starting where the one before ends, every bound within 0.1% of the fitted class bound, and each row naming the group of the record |
| `selection_pick`, `selection_design` | our selector and the Tcl procedure pick the row's group just below and just above every bound, and a generated design within one inverter of each interior bound has zero wire capacitance before the procedure names its group and that group's wire capacitance after |

Every wire capacitance that `report_dcalc` shows must be above zero. A file with no group passes only when the fit record says that no group is written for its twin. Three planted faults in `tests/faults/` are `[[fault]]` entries of both signoff configurations, each built by `python3 -m gistwire rewrite --out build/wire_load/candidates`: resistance written in ohms where the header asks for kilo-ohms (the written value reads 1000 times the fit), `fanout_length` written one fanout high, and the bounds of the first selection row exchanged.

## Routed nets against Magic

`python3 -m gistwire routed-nets`, which `make lib` runs after the wire loads, measures how far the global-route estimate and the wire loads lie from Magic's extraction of detailed routing (R21 to R23 in `doc/design_review.rst`). It takes the smallest `uart_fifo` (training) and `crc_alu` (held out) block of each twin and writes `reports/routed_nets.md`. It sets no bound on the estimate or the wire loads and writes no model.

- Each block is placed and globally routed again by the net statistics' own script, and its raw SPEF must equal theirs byte for byte, so the detailed route starts from the global route that the wire loads were fitted to. `detailed_route` then runs on one thread for at most 64 iterations with the power grid in place, and the DEF goes into `build/routed/<block>/`. A block that fails stops the study naming it. The violations left, the route length per layer and the router's time are recorded.
- Magic reads the technology LEF for its vias, the kit's cell GDS and the routed DEF with its nets as labels, and extracts hierarchically with coupling on and resistance off. A net's wire capacitance is what the top-level `.ext` file adds to it: its node lines, the capacitance changes of the merge lines that join it to the cells' pins, and every coupling from it to another node, in full. The cells' own pin capacitance stays in their own files, because Liberty carries it. Pieces of one net that the top level joins only through a cell, or only by their name, are one net, as `ext2spice` takes them. A net that Magic does not give back, two nets that Magic merges, or an unreadable line stops the study.
- A flattened copy of each block is extracted too. Its net totals less the cells' own pin capacitance must agree with the hierarchical reading at the median within 1% on every block, or the study stops. A wire that touches no cell keeps its unshielded capacitance to substrate in the hierarchical reading (in the Magic runs of the row case of `tests/test_routed_magic.py` while it was written: 2740 aF on the wire's node line with the cells and without, against 92 aF in a flat extraction). Every routed net reaches a pin, and the flat check holds the reading on the blocks.
- Per block, fanout class of the wire-load gate and twin, the report gives the median ratio to Magic of the estimate (OpenSTA on the whole SPEF) and of the wire-load group that our selector picks among the candidates, with the interquartile range and the ratio of sums, with and without port nets. It fits Magic = a x estimate + b x pins per twin on the training block by least squares on relative error and shows the held-out block's classes after it. It also holds every straight two-pin net to the fitted layer coefficients, alone and between two neighbours at minimum spacing.

In the run behind the report (commit a693d79, 377 s on 4 workers of the development machine, while a CI run that an earlier stop had not ended may still have held cores 0 and 1), every block was routed with no violation left after 4 or 5 iterations, in 152 to 276 s of detailed routing, and Magic took 66 to 98 s per block and 10 to 18 s for its flat copy. The global-route estimate reads 1.38 to 1.99 times Magic at the median per fanout class on both twins and both roles, most at fanout 1 (1.73 to 1.99) and least at 8 and over (1.38 to 1.47). The largest class median is 1.41 times the smallest on hd and 1.45 times on hdll, a narrower spread than the 3.18 against 1.80 of R22's stand-in. The candidate wire loads that the selector picks read 1.34 to 2.40 times Magic. The pin fit gives Magic = 0.326 x estimate + 0.142 fF per pin on hd and 0.355 x estimate + 0.105 fF per pin on hdll. After it the held-out block reads 0.57 to 0.78 times Magic per class on hd and 0.53 to 0.77 on hdll, because a least-squares fit on relative error leans low where the ratios spread this widely. No correction is built on these figures yet, so `gistwire:routed_net_extraction` stays in `signoff/pending` with them. The flat reading agrees with the hierarchical one at the median of every block to within 0.001%, with ratios of sums of 1.0004 to 1.0061. Over the 2284 nets of the four blocks, the worst single net is the port net `data[0]` of `crc_alu` 16 on hdll at 1.35.

The unit tests of the study (`tests/test_routed.py`, `tests/test_routed_magic.py`) run in `make check`. Alone they took 8.1 s on the development machine (working tree of a693d79), and the unit-test stage of the CI run of 562b445 took 114 s. They hold the `.ext` reader to a hand-summed file and to two parallel wires of our own against the tech file's values, the flat check just past 1% on both sides, the pin fit to known terms, the route log, the straight-net hand figures, the longest straight net of each training block as the study recorded it (`tests/cases/routed_straight_nets.csv`), and `nokit`. The comparison of one wire over a row of `a21oi_2` with the li1 area under it fails (Magic adds 24.7 times the li1 area's 192 aF) and stays in as an expected failure and as `gistwire:routed_row_case` in `signoff/pending`.

## Path check

`python3 -m gistwire path-check` times whole paths through our Liberty and our SPEF and replays the worst of them in ngspice against the cells' transistor netlists. `make check` runs it on `rtl/pathcheck.v` and the held-out `crc_alu` 16 of both twins, and every replayed path must agree with OpenSTA within 10%. `make lib` adds `crc_alu` 64 and the kit-mapped `crc_alu` 16 of the net statistics (`python3 -m gistwire path-check --lib-run`), which writes `reports/path_check.md`.

- `rtl/pathcheck.v` is a four-stage pipeline of our own whose logic maps onto every cell of the library: a select register that drives a mux per bit, and-or-invert gates through each input, three- and two-input nands, a ripple across the word through nand, and-or-invert and mux forms, and a chain of four inverters kept apart through ABC. Every flop resets to zero asynchronously and no constant is driven, because the library has one flop and no tie cell. Its testbench (`tests/cases/tb_pathcheck.v`) checks both outputs every cycle against a model of its own, on the RTL and on each mapped netlist.
- Each block is mapped by Yosys and ABC with the written library alone (`dfflegalize`, `dfflibmap`, `abc -liberty -D 10000`), so `crc_alu`'s reset-to-one flops become `dfrtp_1` between inverters, and the mapping fails on a generic cell or a pin tied to a constant. It is placed as the net statistics place, repaired by `repair_design` with `buf_8` after placement and again on the global route with a 20% margin on both limits, and given the whole SPEF of the net statistics' estimator. `report_check_types -max_capacitance -max_slew -violators` must then be empty, or the block stops before any replay (R32).
- OpenSTA times the block with an ideal 10 ns clock of 0.1 ns transition and takes the 5 worst register-to-register setup paths, one per endpoint. The same session runs `report_dcalc` on every arc of each cell at its first instance in `pathcheck.v`, and a second session without the SPEF does it again with the wire-load group that our selector picks for the block's area. No group is written into `lib/` yet, so the group comes from the candidates of the wire-load step (`build/wire_load/candidates/`), copied into the written library, and every edge must show a wire capacitance above zero.
- `write_path_spice` writes each path's deck against port-only copies of the subcircuits (R2). The replay includes the corner's device models and the full netlist, drives the launching clock pin with the clock's ramp, starts the launching flop from its stored state, sets each stage's side inputs to the slowest state recorded for its nearest table entry, holds every clear and preset pin inactive, adds the capturing flop's input, which the deck leaves out, and steps at most 1 ps. The delay runs from the launching clock pin to the endpoint at 50% of the supply. A measure that finds no edge, or an endpoint that is not at its starting rail at the clock edge, fails the replay.
- The side states come from `lib/states/`, which `make lib` writes from the full characterisation's run folders (`python3 -m gistwire path-states`), because CI builds only the sample. The check stops when the record's indices differ from the Liberty's. A non-unate arc's table holds the slower of its two senses, and at `mux2_1` S the slower can be the sense that the path does not take. Such a stage is replayed with the one side state that makes the path's edge, and the report counts it as turned.
- The kit-mapped blocks are timed with the kit's Liberty and the same whole SPEF, and replayed with the side states that `write_path_spice` picks, the launching flop's output preset to the opposite of the launched value. `write_path_spice` ties the other input of an `xor2_1` or `xnor2_1` on the path to the level of the other sense, so such a stage is turned to the one state that makes the path's edge. The net statistics leave these blocks unrepaired, so some of their stages are read past the kit's tables. Their error judges the kit's tables and carries no bound. The kit-mapped `crc_alu` 64, whose worst paths run 27 to 31 ns, is not replayed, because each replay would take hours.

In the run behind the report (commit c91eb9e, `python3 -m gistwire path-check --lib-run` on 6 workers of the development machine under `taskset -c 2-7`, while a CI run held cores 0 and 1, 1110 s of which the replays took 1070 s, the 64-bit ones 8 to 10 minutes each), every path of our library agreed with ngspice within 10%. The worst error was +5.72% (`crc_alu` 16 on hd, path 5, through one turned `mux2_1` stage). The `pathcheck` paths read +1.86% to +2.61% over 14 and 15 stages, `crc_alu` 16 read -2.01% to +5.72% over 10 to 15 stages, and `crc_alu` 64 read +2.33% to +4.47% over 68 stages (19.1 to 20.5 ns). OpenSTA was slower than the replay on 34 of the 40 paths. The kit-mapped `crc_alu` 16 read +18.5% to +28.3% against its replay, where 23 (hd) and 37 (hdll) pins of the unrepaired blocks stand past the kit's limits. `repair_design` added 2 and 5 `buf_8` to `pathcheck`, none to `crc_alu` 16, and 30 and 109 to `crc_alu` 64. In `report_dcalc`, the candidate wire-load group read the arcs of `pathcheck` from -11.9% to +31.7% against the SPEF on both twins. The two differences past 20% are at hd `nand3_1` C, where the wire-load session's input slew differs.

The held-out `crc_alu` paths were first replayed by uncommitted development runs on top of cd93195 on 2026-12-21, while the replay was written. In one of them, path 4 of `crc_alu` 16 on hd found no edge, which showed the turned `mux2_1` stage. The bound is the specification's 10%, and no setting of the replay was chosen on the held-out errors.

The tests run in `make check`. `tests/test_path_check.py` holds the report readers, the replay deck, the 10% bound on both sides, the side-state turn and the report, without a simulator. `tests/test_path_states.py` holds the side-state record. `tests/test_path_flow.py` holds the mapping, testbench, repair and `write_path_spice` of both twins (R1, R2, R32), and `tests/test_path_replay.py` holds the ngspice tests (R13 to R15). The R32 case on an unrepaired `crc_alu` 16 misses, because our mapping of it stays inside both limits (worst load 0.0763 of 0.1001 pF on hdll). It stays in as an expected failure and as `gistwire:path_unrepaired_crc_alu` in `signoff/pending`.

## Repository

| Path | Contents |
| --- | --- |
| `gistwire/` | the package: kit table, header reader, netlists, deck templates and runner, characterisation, Liberty writer, under `checks/` our own pin-capacitance and constraint checks, under `layer_rc/` the drawing, extraction and fit of the metal stack, under `nets/` the synthesis, placement, route and net tables with their Tcl, under `wire_load/` the wire-load fit, gate, checks and report, under `routed/` the routed-net study, and under `paths/` the path check with its Tcl |
| `rtl/` | the net-statistics designs `mac`, `uart_fifo`, `spi_ctrl`, `regfile`, `mix_round`, `crc_alu` and `sort_net`, and the path check's own `pathcheck` |
| `lib/`, `lib/sample/` | written Liberty, first line naming its generators, `lib/gistwire_wire_load.tcl`, the selection procedure for OpenSTA, and `lib/states/`, the side state behind every delay-table entry of `lib/`, which `make lib` writes for the path replay |
| `rc/` | `set_layer_rc` lines for OpenROAD and the fitted layer coefficients, first line naming their generator |
| `signoff/` | configurations, locked limits and `pending` |
| `tests/` | tests, with `cases/` for inputs we write and `faults/` for planted bugs |
| `doc/` | design notes and `design_review.rst` |
| `reports/` | short reports |
| `build/` | everything else a run writes, never committed |
