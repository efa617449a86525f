# idle-stress

idle-stress turns the workload of a standard cell into a BTI threshold shift for each of its transistors, and those shifts into aged NLDM Liberty that OpenSTA and Yosys read. The shifts come from the Probabilistic Defect Occupancy model of the article "Workload Compression Techniques to Scale Defect-Centric BTI Models to the Circuit Level". Every table in a written library comes from the project's own ngspice runs on the schematic netlists of the sky130 kits of this machine. These netlists hold none of the layout's wiring capacitance or junction areas, so a laid-out cell is slower than the tables say and its input pins load more. What they give you in place of a flat ageing margin is the ageing itself, the aged tables against the fresh ones arc by arc: a cell that rests most of its life is aged less than one that sits under stress.

The kit covers sky130_fd_sc_hdll cells and their sky130_fd_sc_hd twins at tt_025C_1v80. It builds the six cells of the specification (nand3_1, o22ai_1, mux2i_1, xnor2_1, a21oi_2 and inv_8) and the two that mapping needs (nand2_1 and buf_4) in both libraries, fresh and at two aged corners, and the device tables of their four device types. What is not built yet is listed in `signoff/pending`.

## Commands

You need Debian 13 with ngspice 45, OpenSTA, Yosys, the sky130 kits under `$PDK_ROOT`, and the `signoff` command. Every command below first installs any missing Debian package that the build uses (cmake, Eigen, GoogleTest, toml++, nlohmann-json, CLI11, zlib and ccache, which lets the fault entries rebuild a patched copy from the main build's objects), so run them as root on a fresh machine.

| Command | What it does |
|---|---|
| `make` | builds `idle-stress` and runs every step on every library, cell, corner and device type into `build/`, in about an hour on 6 cores (see Results) |
| `make check` | builds and runs the unit tests, but for those of built device tables |
| `make check-tables` | runs the tests of the device tables, netlists and solver on what `make` wrote (`BUILD=build/ci` for the CI sample) |
| `make ci` | builds the CI sample into `build/ci` (below) |
| `make signoff` | signs off every full configuration of `signoff/` on what `make` wrote, and summarises the verdicts in `reports/signoff.md` |
| `make install` | builds the CI sample and copies its Liberty into `lib/` |

`signoff` is a tool that the project needs. It is installed on the machine and judges what the flow writes. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.

### Sign-off configurations

The full library is a build product. `make` builds it, and `make signoff` runs `signoff run` on the five full configurations and writes `reports/signoff.md`, with the verdict, worst item and kit median error of each and the commit and command that made them. The summary also lists the corners of each configuration and the cells of each corner, read from the names of its logic and arcs items (CELL/CORNER/...), because report.json lists them nowhere else. When the runs were made on a tree with uncommitted changes (`git describe --dirty` ends in `-dirty`), the summary says so.

CI builds a fixed sample instead, listed once in `config/cells.toml`: nand3_1, inv_8, xnor2_1, nand2_1 and buf_4, which cover every arc kind built so far and let ABC map, in both libraries at the timing corner, and the analog path in hdll alone (its two device tables and its aged corner of the sleep workload). hdll is the analog library because only its netlists use `m` and `mult` (hdll inv_8 has m=8, while hd draws every finger as a device). `.ci/run` runs `make ci` and signs off the four sample configurations whole. `lib/` holds exactly the sample's three libraries, and the sample configurations compare them and the sample's workloads in `tests/cases/workloads` with the files just built (`[[rebuilt]]`), so a committed file can't go stale unseen.

| Full (`make signoff`) | Sample (`.ci/run`) | Judges |
|---|---|---|
| `signoff/hdll.toml`, `signoff/hd.toml` | `signoff/ci_hdll.toml`, `signoff/ci_hd.toml` | the fresh library on the kit's netlists, against ngspice and the kit's own tables |
| `signoff/hdll_aged.toml`, `signoff/hd_aged.toml` | `signoff/ci_hdll_aged.toml` (sleep corner) | the aged libraries on the aged netlists, and the fault entries (hdll only) |
| `signoff/device_tables.toml` | `signoff/ci_device_tables.toml` (hdll types) | the device tables, played back against ngspice |

A sample configuration includes the same parts of `signoff/parts/` as its full configuration: the kit, the corner conditions, the playback bench with its bounds, and the fault entries. Only the cell list (`signoff/cells/`), the file paths and the `[[rebuilt]]` entries differ, and the unit tests `SignoffParts.*` fail when a sample configuration holds a part that its full one lacks.

## Flow

Each step reads files on disk and writes files. The Makefile runs them in this order, and `make STEP` reruns every step before STEP too. To rerun one step alone on what the earlier steps left in `build/`, add `ALONE=1` (for example `make characterise ALONE=1`), or call its command as the Makefile does (`build/cmake/idle-stress characterise --library sky130_fd_sc_hd --corner tt_025C_1v80`).

| Step (`make` target) | Command | Writes |
|---|---|---|
| Netlists (`netlists`) | `idle-stress netlist` | `build/netlists/tt_025C_1v80/CELL.sp`, `build/netlists/devices.toml`, `reports/twins.md` |
| Device tables (`devices`) | `idle-stress devices` | `build/devices/stress_125C_1v80/TYPE.tbl` |
| Workloads (`workloads`) | `idle-stress workload` | `tests/cases/workloads/CELL.random.vec`, `CELL.sleep.vec` |
| Digital golden (`stress`) | `idle-stress monitor` | `build/stress/LIB/WORKLOAD/CELL.digital.json` |
| Occupancy (`shifts`) | `idle-stress age`, `idle-stress summary` | `reports/shifts/LIB.WORKLOAD.csv`, `reports/shifts/LIB.md` |
| Aged netlists (`aged`) | `idle-stress netlist --aged` | `build/netlists/CORNER/CELL.sp` |
| Characterisation (`characterise`) | `idle-stress characterise` | `build/arcs/CORNER/CELL.json` |
| Liberty (`liberty`) | `idle-stress liberty` | `build/lib/LIB/idle_stress__CORNER.lib` |
| Mapping (`mapping`) | `synth/map_library.sh` (Yosys and OpenSTA), `synth/mapping_report.sh` | `build/mapping/LIB/CORNER.v` with its logs, `reports/mapping.md` |
| Report (`report`) | `idle-stress compare` | `reports/ageing/LIB.md` and a chart, `reports/ageing/LIB.svg` |

The paths are those of `make`. `make ci` runs the same steps on the sample and writes everything below `build/ci`, the workloads to `build/ci/workloads` and the reports to `build/ci/reports`, so the two runs never share a file. It passes the sample to each command with `--cells`, and its analog library with `--libraries`, which makes `devices` and `playback` take only the device types of that library's cells.

CELL is always the full cell name (sky130_fd_sc_hdll__nand3_1), and TYPE a device type of `build/netlists/devices.toml` (nfet_01v8_w0.65_l0.15). The aged corners are named after their workload and lifetime, tt_025C_1v80_random_10y and tt_025C_1v80_sleep_10y. `make grids` probes the kit's index grids and writes `config/grids/LIB.toml`, which is committed and read by every characterisation.

Every deck loads only the kit's FET models: the `.param` lines of the `tt` section of `libs.tech/combined/sky130.lib.spice`, then the files of the section that `model_files` in `config/cells.toml` names (the FET, resistor and capacitor parameters, `models_global` and `models_fet`), in the section's order. The whole section also loads bipolar, diode, passive and legacy models and costs about 9 s a run, against 0.16 s. `ModelLoad.*` characterises hdll inv_8 and plays back one bias point of each device type with both loads and requires byte-identical results. The sign-off's own runs use the header that signoff supplies.

Every ngspice run works in a folder of its own below `build/runs/`, with one thread and the kit's HSPICE compatibility (`decks/spiceinit`, copied into each folder as `.spiceinit`), and at most one run a core is started (`JOBS=N` sets the count, for `make check` too). A failed run stops the step with the run's folder in the message. When you stop a step with Ctrl-C or SIGTERM, it stops every ngspice run it started and removes their logs before it exits, and a rerun empties each run folder before it writes its deck.

Each step reads and checks all of its input before it writes its first file, so a step that stops on bad input leaves every earlier output as it was. A step that starts simulating first removes the old results of everything it was asked to make, so no later step reads a stale one, even when an early cell or type fails. The checks that you are most likely to meet are these:

| Input | Refused |
|---|---|
| Any file in `config/` | a key that the file does not use, in any table (the message names the file, table, key and line), and a TOML syntax error (given as file:line:column) |
| `config/cells.toml` | a cell that neither kit holds, and a library whose kit netlist holds no cell of its name; a cell that only one kit holds is listed in `reports/twins.md` |
| Vector files | a stream whose length differs from `config/workloads.toml` (random: `vectors`; sleep: `active_vectors` plus `sleep_vectors`) |
| Shift tables | a shift outside 0 to 100 mV in any column, the range of the delay fit; `summary` and `netlist --aged` read the table the same way |
| Measured tables (`characterise` writes them, `liberty` reads them) | a delay or slew of either history that falls as the load grows at a fixed slew, a delay outside -1 to 100 ns, a slew outside 0 to 100 ns, a pin capacitance outside 0 to 1 pF, and a leakage outside 0 to 1000 nW a state (the message names the ngspice run folder, CASE or CASE_rested), and a result without its tables at rest or its list of stack nets |
| Device tables (`devices` writes them, `playback` and `solver-bench` read them) | a garbled or truncated table file (the message names its path), a table of another condition than the stress condition of `--assumed`, a grid whose Vg, source or Vds axis does not reach from below 0 V to above VDD, a bias outside the grid, and an ngspice run that failed or left a short raw file (the message names its folder, and no table is written); a stored value that is not finite, a current beyond 1 A (also one whose asinh form overflows a double), a capacitance beyond 1 pF, and a charge beyond 1 pF times the swing of the three terminals over the charge grid (the message names the file, the block and the entry, and `devices` writes no such table) |
| Playback figures | a table or ngspice value, or its error, that is not finite; playback names the device type, the point and its bias, and writes no sign-off line or report |
| Reference raw files of `solver-bench` (`bench.raw` in each run folder) | a file that holds no transient of two or more time points, and one whose first time lies more than 1 fs from 0 or whose last lies more than 1 fs from the window's end (the message names the run folder, the time and the window's end) |
| ngspice runs of every step | ngspice not on PATH, a run that exits non-zero or is killed (the message names the run folder and says whether it left a run.log), and a run.log with an error, `timestep too small`, `no convergence`, a `doAnalyses:` line or `simulation(s) aborted` (the message names the folder and the line) |
| `--runs`, and every path that a deck includes (model library and its files, cell netlist, options deck, sign-off header) | a path holding a double quote, a line feed or a carriage return, which ngspice cannot read in a quoted path (the message names the path and the character). Any other character, such as a space, an apostrophe, `;`, `$( )` or a backquote, is used as it is, because ngspice starts in its run folder without a shell |
| `config/pdo_assumed.toml` as `devices` and `playback` read it (`--assumed`) | the same as for `summary` and `age`: the whole file is read and checked, although only the stress condition is used |
| `--cells`, `--libraries` | a cell that is not among the `cells` of `config/cells.toml`, and a library whose cells use no device type of the list |
| `--out`, `--grids`, `--report` | a folder, or a path below a file; `compare` checks its report and its chart before it writes either, and `grid` checks its file before the first probe |
| `--jobs` | a count below 1, or a value that is not a whole number (an empty one too) |
| `--points`, `--seed` of `playback` | a value that is not a whole number (an empty one too), and more than 100000 points a type |
| `rest-bench` | a `--point` that is garbled, named twice, or named other than a plain word or `stack` or `plain`, on a cell that is not benched, on a pin, output or arc that the cell lacks, or outside its table's axes; a written Liberty that holds a cell of another library or none; a table of fewer than three slews or two loads; a failed run or a missing, garbled or repeated measurement (the message names the run folder) |
| `signoff-summary --report` (a report.json of `signoff run`) | a verdict other than PASS, OPEN or FAIL (PARTIAL comes of a run that left checks out, and a run that ends in ERROR writes no report), a PASS beside an item that did not pass, an OPEN beside a failed item on no pending row or with nothing open, a FAIL where every item passed, a kit median below 0, a passing spec row whose value lies outside its own limit, a share of a bound that is not finite, and a number too large for a double (the message names the report's path and the item or figure) |
| `signoff-summary --out`, `--commit` | an `--out` that is one of the `--report` files, also by another name such as `./x.json`, through `..` or a symbolic link, or as a hard link, refused before any report is read, and an empty `--commit` |
| `synth/map_library.sh`, `synth/mapping_report.sh` | a missing tool, design or Liberty, and a report path that is a folder. A mapping run first removes every file that the last run of its prefix left, so a run that stops leaves none of them and no `.partial` file, and the report refuses a prefix whose last mapping failed |

### Mapping

The mapping step shows that Yosys and OpenSTA can use every library that the liberty step wrote, fresh and aged. For each library and corner, `synth/map_library.sh` has Yosys map the project's own small design, a 4-bit adder beside a 4-bit comparator (`tests/cases/mapping/adder_comparator.v`), with `abc -liberty` (`synth/map.tcl`), and has OpenSTA report the worst path of the mapped netlist against a virtual clock (`sta/worst_path.tcl`). It keeps the mapped netlist and the two logs as `build/mapping/LIB/CORNER.v`, `CORNER.yosys.log` and `CORNER.sta.log`, and prints one line for each library and corner. `reports/mapping.md` gives the cells of each type that the design mapped to and the arrival time of the worst path, with the command that made each row.

The step stops and names the log when a tool exits with an error, when a log holds any line with `Warning`, `WARNING`, `Error` or `ERROR` (Yosys writes `ERROR:`, ABC `ABC: Warning:` and OpenSTA `Warning 1294:`), when the netlist holds no cell of the library, or when OpenSTA reports no path. A library without a 2-input NAND fails there, because ABC refuses it ("Library with only 2 cell classes cannot be used" on nand3_1 and inv_8 alone), which is why every library also holds nand2_1 and buf_4. `map.tcl` runs ABC's default Liberty script without `scorr` and `dretime`, which only act on registers and would warn on this combinational design. The unit tests `Mapping.*` run the step on a small library in `tests/cases/mapping/` and show that an inverter alone, a missing library and a warning each fail it.

## Adding a cell

The cells of the flow are listed once, as short names under `cells` in `config/cells.toml`, and the Makefile reads them from there. The sign-off can't read that file, so each library's full cell names also stand in `signoff/cells/LIB.toml`, which the full configurations of the library include, and the sample's in `signoff/cells/ci_LIB.toml`. The unit test `CellLists.*` fails when a list differs from `config/cells.toml`. To add a cell that both kits hold:

1. Move its short name from `later_cells` to `cells` in `config/cells.toml`.
2. Add its full name to `signoff/cells/sky130_fd_sc_hdll.toml` and `signoff/cells/sky130_fd_sc_hd.toml`.
3. Run `make grids`, which probes the new cell's grid and rewrites `config/grids/LIB.toml`.
4. Run `make` and `make signoff`, then remove the cell's `spec:cells` rows from `signoff/pending`.
5. If the cell brings an arc kind that the sample lacks, add it to `sample_cells` and to `signoff/cells/ci_LIB.toml`, and run `make install`.
6. Commit `config/`, `signoff/`, `lib/`, `reports/` and any workload that `make` wrote to `tests/cases/workloads/`.

A cell that neither kit holds stops `idle-stress netlist` with an error. A cell that only one kit holds is listed in `reports/twins.md`.

## Method

Arcs follow the timing groups of the kit's Liberty: their related pins, senses and `when` conditions, in the kit's order. The output function gives, for each input pin, the side states in which the output follows the pin (positive_unate) and those in which it inverts it (negative_unate). A pin that drives the output both ways, as an xnor2_1 input and the select of mux2i_1 do, gets a timing group of each sense. Every side state that a group allows is simulated, and its tables hold the slowest side state at each point. A group without a `when` allows every side state of its sense (hd mux2i_1 A0 to Y takes A1 low and high), and a group with one allows those that meet it (hdll mux2i_1 writes a group for each side state, as its kit does). A side state that no group of the kit allows stops the step, so none is lost. Input edges are straight ramps whose 20 to 80% time is the index value times `slew_derate_from_library` (0.75 for hdll, 1.0 for hd), and measured slews are divided by the derate. Thresholds, units and the derate are read from the kit's header.

The inner nodes of a series stack hold charge while the related pin rests, and a cell switches slower the longer its pin has rested, so every delay and slew is measured after two histories of the pin. After a recent edge, the pin made the opposite edge one workload period earlier (10 ns, with the workload's 100 ps ramp). A separate run finds the voltages that this leaves on the inner nodes, and the delay runs hold them while the operating point is found. At rest, the delay run starts from the DC operating point, as after a pin held since power-up. Any rest in between gives a delay between the two, because the nodes charge toward their DC value by about 70 mV a decade of rest. The step's log gives the inner nodes of the recent edge, a line a case, as `CELL CASE inner nodes NET=V ...` with CASE the name of the case's run folder (`sky130_fd_sc_hd__a21oi_2 A2_rise_Y_A1_nB1 inner nodes a_114_47#=1.223 ...`), and the runs at rest have folders CASE_rested.

Each table takes, at each point and after each history, the slowest side state, and holds the value between the two histories that misses both by the same share of the bound (5% or 2 ps of each history's own value). A cell with a series stack, which has an inner net that no gate reaches, is held to twice that bound (10% or 4 ps), because at a grid point the value between its histories misses each by up to 1.62 times the bound on the fresh hd library (nand3_1 C to Y falling at 1.5 ns and 0.5 fF: 22.60 ps after a recent edge and 29.10 ps at rest) and by up to 1.09 times on the aged ones (xnor2_1 B to Y falling). hdll misses by at most 0.89 times. Every other cell keeps the bound of 5% or 2 ps. An arc that misses its cell's bound at a grid point is left out of the written library, named in the liberty step's log as `left out: CELL PIN to OUTPUT ...` with its miss, and listed on `signoff/pending`. Today this is hd nand3_1 C to Y at both aged corners, whose cell_fall at 1.5 ns and 0.5 fF misses by 2.10 and 2.11 times (26.00 ps after a recent edge and 34.42 ps at rest on the random corner). OpenSTA times no path through a left-out arc, so a path that enters that cell by that pin is not timed on such a library. `compare` lists such an arc and compares it in no library. The figures come from `make all JOBS=6` on commit 939a500.

`idle-stress rest-bench` holds the written tables to the cells after a rest, in every library configuration of the sign-off (`signoff/parts/rest_bench.toml`). It runs every timing group of the library at two points off the grid, one in the second slew interval and the first load interval and one in the last interval of both, after the related pin's recent edge and from the DC operating point. A `--point NAME=CELL:PIN:OUTPUT:EDGE:SLEW:LOAD` case runs after 1 us of rest as well. Each run is one continuous ngspice transient from the operating point, with no node held, and steps at a fortieth of the faster of the input ramp and the output edge, which a first run at a fortieth of the ramp finds, because that first run alone put a slow ramp into a light load 7% slow. The bench prints the worst error as a share of the bound, for the cells with a series stack (`stack_share`, at most 2), for the other cells (`plain_share`, at most 1) and for each case (`NAME_share`). The fresh configurations add the cases of nand3_1 C to Y falling in `signoff/parts/rest_cases_KIT.toml`. An arc that the library left out is named and not benched.

Each point is simulated twice. A coarse run finds the output edge, and a second run resolves it with steps of a fortieth of the faster of the input and output edges, because ngspice's own step control put the 20 to 80% time of a 5 ps edge at 8.8 ps, which the sign-off flagged (`signoff run signoff/hd.toml`, hd inv_8 falling at 23 ps and 0.5 fF).

The index grids start from each cell's own kit grid. `make grids` probes the middle of every interval and of every cell of the grid, and adds a geometric midpoint wherever bilinear interpolation misses by more than half the specification's bound (5% or 2 ps). It repeats until no probe misses, for at most four rounds.

Pin capacitance is the charge that the pin's source delivers over one edge, divided by the swing, at the fastest slew and lightest load. Leakage is the DC power of all sources in every input state. The aged corners repeat every measurement on the aged netlists, in which each transistor's gate is fed through a source of its threshold shift. Today the shifts come from the digital golden, the square-wave stress read straight from the vectors, with an nfet's source taken at ground and a pfet's at VDD, and the defect parameters of `config/pdo_assumed.toml` at a 125 °C mission temperature.

### Device tables

The transient solver of the analog golden works on device tables, one for each device type of the cell netlists: the model name with every instance parameter but `m` and `mult`. The hdll CDL adds `sa`, `sb` and `sd`, so the hd and hdll nfets are two types and read two tables. The tables are built at the mission's stress condition, stress_125C_1v80: the tt models at the `stress_temperature` and `stress_supply` of `config/pdo_assumed.toml`. One ngspice run a type (deck template `decks/device_sweeps.spice`, one thread) loads the models once and runs every sweep:

| Table | Grid | Sweep | Stored |
|---|---|---|---|
| Current | 25 mV on Vg and the source (105 levels each), 75 Vds levels | a nested DC sweep of Vg and the source, with device copies for each Vds level | the channel part (Id - Is) / 2 over tanh((Vd - Vs) / 2 U_T), the common part (Id + Is) / 2 and Ig, each as asinh(I / 1 fA) |
| Capacitance and charge | 50 mV on Vg and the source (53 levels each), the same 75 Vds levels | one AC point at 1 MHz for each gate and source level, three copies for each Vds level, each excited at one terminal | C(i, j) = Im(Y(i, j)) / 2 pi f, and Qg, Qd, Qs fitted to them |

The tables hold each device as BSIM4 computes it in normal mode, with the source as the lower terminal of an nfet and the upper terminal of a pfet. The axes are Vg and the source level from -0.4 V to VDD + 0.4 V, and Vds = abs(Vd - Vs) from 0 over the same span. A bias the other way round is mirrored. This is because BSIM4 swaps drain and source where Vds changes sign, and there its Cgd and Cgs trade places (-0.158 fF and -0.381 fF on the hd nfet 1 mV either side, from `ReviewCases.CapacitancesTradePlacesAtVdEqualsVs`), so no smooth table on (Vg, Vd, Vs) can follow it. With the source as an axis, the plane where its junction turns forward, at the body's rail, is a grid plane too. The Vds = 0 plane is simulated at 1 uV, so that it lies on the normal side, and the source level at the body's rail 1 uV on the reverse side. The Vds levels lie 12.5 mV apart at 0 and 58 mV apart at 2.6 V, because the capacitances bend most along Vds in the linear region.

The capacitances come from ngspice's AC analysis, and the charges are fitted to them: the integral of the capacitances along every grid edge gives that edge's charge difference, and the charges are the least-squares fit to all of them, so that the error of one edge stays local instead of adding up along a path. Each edge's misfit is weighed by its slope error per volt and the volume it stands for, so the fit spreads the error evenly over the grid in volts. The fit takes first the nodes whose drain lies on the grid's span and whose junctions are not forward biased, then the others with those held, so that a junction biased far forward beyond a rail pulls on no charge between the rails. The drain and source charges are fitted as their sum and their difference, and the difference is held at 0 where Vds = 0, so that the two agree there: a mirrored bias takes the other terminal's charge, and a bias that crosses Vd = Vs moves no charge. Currents are interpolated by tricubic B-splines and charges by tricubic Hermite, whose slopes at the nodes are differences of the charges themselves, taken on each node's own side of the border where a junction turns forward. The capacitances that the model returns are the gradient of those charges, so they are what a solver that integrates the charges acts on. A bias outside the grid is an error.

ngspice's capacitances are not exactly the gradient of any charge, so no charge table can match all of them. You can see this in two cases:

- **The curl.** Around one 50 mV face of the hd pfet's grid (Vg -0.10 to -0.05 V, source 1.65 to 1.70 V, Vds 0.536 V), the loop integral of the drain charge's slopes is 1.63e-5 fC instead of 0, a curl of 6.5e-3 fF/V (`PlaybackSpice.DrainChargeSlopesOfTheHdPfetCurlAroundAFace`). The least-squares charges cannot follow it. It shows as an error that is as large on the Vds levels as between them (`make check-tables` prints both), largest for the pfets at Vg near 0 V with the source near the upper rail, a corner of the fitted region.
- **The step.** The hdll pfet's C(d, s) steps by +0.0080 fF where Vgs passes -1.770 V (Vg from 0.0290 to 0.0295 V at Vd = 1.1648 V, Vs = 1.7993 V; `PlaybackSpice.HdllPfetCapacitanceStepsNearVgsOfMinus1p770`). A table with continuous slopes misses by about half of that next to the step.

For you as a user of the tables, this means that a capacitance between the rails is within 0.005 fF for the nfets and within 0.0086 fF (hd) and 0.0133 fF (hdll) for the pfets, at the playback's 1000 points a type (`make playback`, in Results), and that the charge a solver integrates is conserved, also where a bias crosses Vd = Vs. Holding drain and source to one charge at Vds = 0 costs some of that accuracy near Vd = Vs (row D6 of `doc/design_review.rst`). Whether that serves the solver's 20 mV node bound is what the solver bench decides. `make check-tables` runs `StoredTables.*` on the tables that the flow has built: the capacitance error midway between two Vds levels must be no larger than on the levels, within 0.001 fF.

The tables are played back against ngspice by `idle-stress playback`, which `signoff run signoff/device_tables.toml` runs on the model header that signoff supplies. It draws 1000 bias points a type off the grid (seed 1) with every terminal between the rails, where a cell's inputs and nodes lie, 100 of them within 50 mV of Vd = Vs on an on device, and compares every terminal current and every C(i, j) with an operating point and an AC run. The grid's margin beyond the rails only keeps a transient overshoot on the table, and it is not held to the bounds: there BSIM4's capacitances jump where a junction turns forward (by 0.09 fF on the hd pfet at Vs = 1.8 V, from `ReviewCases.CapacitanceJumpsWhereAJunctionTurnsForward`), which no smooth table follows. The bounds follow from the solver's 20 mV node bound: 0.3% for a current above 1 uA, 1% or 10 fA below, and 0.3% or 0.005 fF for a capacitance, whichever is larger. `make playback` writes the worst point of each class to `reports/devices/playback.md`.

### Transient solver

The solver (`src/solver/`) integrates a cell's node charges in time on the device tables of the stress condition: the rails and inputs are ideal sources, every other net is solved for, and each transistor adds its table currents and charges times `m` and `mult`. It steps trapezoidally, with a backward-Euler step after every ramp corner, holds the step to 1 ps from a ramp start until every node moves less than 1 mV a ns, and otherwise controls the step by the truncation error of the node charges. Newton's method solves each step with a dense LU. A run starts from its settled state, found by backward-Euler steps from 1 ns growing to 1 ms. A step that fails after 30 halvings stops the run with the time and the node.

`make check-tables` runs it on the tables and netlists that the flow built, against ngspice on the same case: nand3_1 held at A = 0, B = 1, C = 0, whose two stack nodes float between off nfets (`StoredTables.Nand3StackNodesSettleWhereNgspicePutsThem`). On the tables of this tree, the stack nodes settle at 0.0830 V (hdll) and 0.0827 V (hd) in both, and after 10 us from 1.2 V they are at 1.1386 V against ngspice's 1.1385 V (hdll) and at 1.0851 V in both (hd). `StoredTables.SwitchingCellsFollowNgspiceWithin20mV` switches nand3_1 at 10 fF and inv_8 at 70 fF a few times and compares every node at ngspice's own time points (0.5 ps maximum step): the worst difference was 4.3 mV (nand3_1) and 3.3 mV (hd inv_8).

`idle-stress solver-bench --libraries LIB --cells inv_8,nand3_1` runs the architecture's bench on the built tables, netlists and fresh Liberty: vectors 1 to 100 of random and 801 to 900 of sleep, a fanout-of-four load, ngspice at a 0.5 ps maximum step, and every node and every transistor's stress fraction compared at ngspice's time points. When two pins change at one vector, the later pin's edge comes 0.5 ps after the earlier one's, in both, because ngspice 45 stops with "timestep too small" where A of hdll nand3_1 falls as B rises. `idle-stress solver-bench --libraries sky130_fd_sc_hdll,sky130_fd_sc_hd --cells inv_8 --jobs 4` on the tables of this tree gave a worst node difference of 0.37 mV (hdll) and 0.33 mV (hd) and a stress-fraction difference below 1e-4 %, with the solver taking 0.6 s and 3.8 s on random against 63 s and 292 s for ngspice; the sleep window holds inv_8's input low throughout. On hdll nand3_1 the solver stops at 10.099 ns of random: a stack node reaches the tables' lower edge at -0.4 V, and ngspice takes it to -0.63 V, where the junction clamps it. The tables' margin must grow before the bench can be a sign-off configuration (`spec:solver` on `signoff/pending`).

### Defect parameters

The shifts follow the article's eq. 1 to 4 on a lattice of log10 capture and emission times in steps of 0.1 decade. Each axis spans the distribution's mean plus and minus 6.79 sigmas, where the density falls to 1e-10 of its peak, and cells below 1e-10 of the largest weight are dropped. A parameter file whose kept cells miss more than 1e-9 of the distribution's weight is refused, with the cause: a sigma that needs more than 100 decades, or one too narrow for the lattice.

The parameters of `config/pdo_assumed.toml` are assumed, and they are chosen so that the DC shift at 1.8 V and the mission temperature behaves as measured BTI does. `idle-stress` refuses a file that leaves any of these bands, and the message names each figure outside its band:

| Band | Limits | nbti (pfets) | pbti (nfets) |
|---|---|---:|---:|
| Ten-year over one-year shift | 1.2 to 1.8 | 1.280 | 1.312 |
| Local time exponent, every decade from 1e4 s to ten years | 0.08 to 0.3 | 0.101 to 0.208 | 0.111 to 0.221 |
| Share that 1 s of rest at 0 V removes after 1e4 s of stress | at least 5% | 7.5% | 7.1% |
| Share that 1e3 s of rest removes | 20% to 60% | 39.4% | 39.3% |

The figures are those of the committed file at 125 °C, as the unit test `OccupancyBands.CommittedFileInsideEveryBand` prints them. Ten years of DC stress shift a pfet 43.2 mV and an nfet 9.8 mV. The nfet shift is taken at a quarter of the pfet shift, because PBTI in a SiO2 gate such as sky130's is much weaker than NBTI; that ratio is an assumption. Capture and emission each have an activation energy, and capture has the larger one, so a hotter mission ages more: ten years of DC stress shift a pfet 43.2 mV at 125 °C and 23.4 mV at 25 °C (`OccupancyTemperature.*`). `reports/shifts/LIB.md` repeats the DC growth below every shift table, and sets inv_8's shifts beside the shift after a year of DC stress and after 1e3 s of rest that follows it.

Only wide and strongly correlated distributions meet all four bands (capture 10.5 and 3.3 decades, emission 14.5 and 4.3 decades, correlation 0.95). The earlier parameters grew as measured BTI does, but after a year of DC stress 1e3 s of rest removed only 0.5% of the pfet shift (row P4 of `doc/design_review.rst`), so a transistor that rested for most of its life kept nearly all of its shift. Such a distribution also gives almost no weight to defects that capture within one workload period of 10 us: they carry 4e-5 of the ten-year pfet DC shift. The order of the vectors within a period therefore barely changes a shift, while the duty cycle does. The article's frequency factor (Section IV-C), a later item, is what changes this. Each polarity keeps 64,101 defect cells, and the occupancy of one transistor over 26,000 analog intervals takes 5.4 s (`OccupancyBenchmark.AnalogGoldenOfOneTransistor` on this machine).

## Results

The figures below come from `make` and `make signoff` on the committed grids, and `reports/signoff.md` gives the commit they ran on, with each configuration's verdict and worst item. The four library configurations end in `SIGNOFF PASS`. `reports/signoff.md` and the figures of this section come from `make all JOBS=6` on a clean clone of commit 939a500, which took 58.5 minutes (3510 s) with a cold build of the program, and `make signoff` on commit bdb8c1a, which holds that run's reports. CI ran on the machine's other two cores at the same time. Before the runs at rest, `make all JOBS=8` took 35.3 minutes (2116 s) on the 8 cores of this machine (commit a04ac35). `reports/benchmarks.md` gives the times of each part and of CI.

| Library | Cells | Timing groups | Kit median error, fresh (`signoff run signoff/LIB.toml`, bound 25%) | Delay and slew items of `arcs`, all within 5% or 2 ps |
|---|---:|---:|---|---|
| sky130_fd_sc_hdll | 8 | 34 | 13.27% | 278 fresh, 556 aged |
| sky130_fd_sc_hd | 8 | 22 fresh, 21 aged | 8.87% | 176 fresh, 336 aged |

The kit median is the median size of the error against the kit's own tables. The tables are faster than the kit's: the signed median error of every delay and slew is -7.9% (hd) and -12.4% (hdll), and 79% and 83% of the entries lie below the kit's (`build/signoff/LIB/models/reference.tt_025C_1v80.csv` of the same run). The schematic netlists carry none of the layout's wiring capacitance and junction areas, so the tables are faster than a laid-out cell, and the pin capacitances leave out the wiring.

The rest bench gives these worst errors, as a share of the bound, in the same sign-off run. The stack cells are held to 2 and the others to 1. Every figure lies within its limit, and the nearest is hd's stack cells at 1.73. hd_aged has no case of nand3_1 C to Y, because that arc is left out of both aged hd libraries (see Method).

| Configuration | Corner | Stack cells | Other cells | Comparisons | nand3_1 C to Y cases |
|---|---|---:|---:|---:|---|
| hd | tt_025C_1v80 | 1.73 | 0.34 | 364 | 1.73 at 1.359 ns and 0.6513 fF, 1.63 at 1.5 ns and 0.5 fF |
| hd_aged | random_10y, sleep_10y | 0.60, 0.60 | 0.31, 0.31 | 336 each | none |
| hdll | tt_025C_1v80 | 0.92 | 0.32 | 556 | 0.92 at 1.244 ns and 0.6386 fF, 0.79 at 1.5 ns and 0.5 fF |
| hdll_aged | random_10y, sleep_10y | 0.81, 0.81 | 0.36, 0.36 | 544 each | none |

At the hd case of 1.5 ns and 0.5 fF, the written cell_fall is 25.85 ps, and the cell takes 22.59 ps after a recent edge of C, 25.68 ps after 1 us of rest and 29.12 ps from the DC point. The tables of the recent edge alone gave 22.60 ps there, 22.4% faster than the cell from the DC point, and the row failed at 3.26 times the bound (`signoff run signoff/hd.toml --only spec` on the hd library of `make all` on commit 79910d0).

The eight cells are inv_8, nand3_1, xnor2_1, mux2i_1, o22ai_1, a21oi_2, nand2_1 and buf_4. The hdll kit writes a timing group for each side state of every cell with a side input, with its `when`, and the hd kit one for each related pin and sense, which is why the counts differ.

Ten years of either workload slow every cell (`reports/ageing/LIB.md`, with a chart in `reports/ageing/LIB.svg`). In a negative-unate arc the median rise delay, which the pfets drive, grows by 4.6 to 5.9% and the median fall delay by 0.6 to 1.8%, depending on cell, arc and workload. The fall delays age less because the nfet shift is taken at a quarter of the pfet shift (see Defect parameters). In a positive-unate arc (buf_4, and the positive groups of xnor2_1 and mux2i_1) an inner stage inverts the input first, so a pfet also drives the output's fall, and the medians are 2.5 to 5.2% (rise) and 2.7 to 4.6% (fall). The sleep workload, which holds every input low for its last fifth, ages the pfets more and the nfets less. The shift keeps growing over the whole life, as the table below shows for inv_8 (the same in both libraries, from `reports/shifts/LIB.md`). A flat margin would miss that the rise and fall delays of the same arc age differently.

| inv_8 transistor | Workload | 1 year (mV) | 3 years (mV) | 10 years (mV) |
|---|---|---:|---:|---:|
| pfet | random | 25.22 | 29.18 | 33.65 |
| pfet | sleep | 26.93 | 31.01 | 35.60 |
| nfet | random | 5.54 | 6.49 | 7.59 |
| nfet | sleep | 5.10 | 6.01 | 7.07 |

The device tables are played back by `make playback`, which wrote `reports/devices/playback.md` with the worst point of each class. `signoff run signoff/device_tables.toml` gives the same figures on its own model header and ends in `SIGNOFF OPEN`, because the capacitances of both pfets miss their bound and stand on `signoff/pending`. Every current meets its bound with a wide margin.

| Device type | Current above 1 uA (bound 0.3%) | 1 pA to 1 uA (bound 1%) | Below 1 pA (bound 10 fA) | Capacitance (bound 0.005 fF) |
|---|---:|---:|---:|---:|
| nfet_01v8_w0.65_l0.15 | 0.0057% | 0.011% | 1.5 fA | 0.0046 fF |
| nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28 | 0.0045% | 0.011% | 1.5 fA | 0.0044 fF |
| pfet_01v8_hvt_w1_l0.15 | 0.0009% | 0.0067% | 1.3 fA | 0.0086 fF (misses) |
| pfet_01v8_hvt_w1_l0.18_sa0.265_sb0.265_sd0.28 | 0.0009% | 0.0063% | 1.4 fA | 0.0133 fF (misses) |

Both pfet misses lie in the linear region of an on device, with the gate near 0 V and the source near the upper rail, the hd one 14 mV from Vd = Vs. The hd pfet's is the curl of ngspice's capacitances, and the hdll pfet's lies 7 mV past the step of its C(d, s) (see Device tables). The tables that took ngspice's capacitances as the slopes of the charges missed by 0.0109 and 0.0162 fF, and the nfets by 0.0048 and 0.0045 fF (`reports/devices/playback.md` of commit de40e53). The run times of the device tables are in `reports/benchmarks.md`.

## Files

| Folder | Contents |
|---|---|
| `src/` | C++ sources, one folder a step, the sign-off summary (`report`), and the shared modules `spice` (deck templates, model loads, the run pool, echoed lines and raw files) and `common` (configuration and text) |
| `decks/` | SPICE deck templates and the shared options line |
| `config/` | cells and kits, index grids, workloads, `pdo_assumed.toml` |
| `signoff/` | sign-off configurations of the full library and the CI sample, their shared parts (`parts/`) and cell lists (`cells/`), and the list of open items |
| `tests/unit/` | GoogleTest |
| `tests/cases/` | inputs that the project writes (workloads, small netlists and Liberty files, and the design of the mapping step) |
| `synth/`, `sta/` | the mapping step's Yosys script, OpenSTA script and shell helpers |
| `tests/faults/` | deliberate test bugs, applied as patches to a copy |
| `lib/` | the CI sample's Liberty, written by `make install` and rebuilt and compared by CI |
| `reports/` | shifts, twins, the sign-off summary and short reports of the full run, and the benchmarks |
| `doc/` | design review |

The defect parameters in `config/pdo_assumed.toml` are assumed, because the article gives none that can be recomputed.
