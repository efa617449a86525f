# idle-stress

idle-stress turns the workload of a standard cell into a BTI threshold shift for each of its transistors, and those shifts into aged NLDM Liberty that OpenSTA and Yosys read. The shifts come from the Probabilistic Defect Occupancy model of the article "Workload Compression Techniques to Scale Defect-Centric BTI Models to the Circuit Level". Every table in a written library comes from the project's own ngspice runs on the sky130 kits of this machine. You can use the aged libraries in place of a flat ageing margin: a cell that rests most of its life is aged less than one that sits under stress.

The kit covers sky130_fd_sc_hdll cells and their sky130_fd_sc_hd twins at tt_025C_1v80. Today it builds nand3_1 and inv_8 of both libraries, fresh and at two aged corners. What is not built yet is listed in `signoff/pending`.

## Commands

You need Debian 13 with ngspice 45, OpenSTA, Yosys, the sky130 kits under `$PDK_ROOT`, and the `signoff` command. Both commands below first install any missing Debian package that the build uses (cmake, Eigen, GoogleTest, toml++, nlohmann-json, CLI11, zlib and ccache, which lets the fault entries rebuild a patched copy in seconds), so run them as root on a fresh machine.

| Command | What it does |
|---|---|
| `make` | builds `idle-stress`, runs every step on the default cells and copies the Liberty into `lib/` |
| `make check` | builds and runs the unit tests |

`signoff` is a tool that the project needs. It is installed on the machine and judges the written libraries: `signoff run signoff/hdll.toml` and the three other configurations in `signoff/`. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.

## Flow

Each step reads files on disk and writes files, so you can rerun any step alone. The Makefile runs them in this order.

| Step | Command | Writes |
|---|---|---|
| Netlists | `idle-stress netlist` | `build/netlists/tt_025C_1v80/CELL.sp`, `build/netlists/devices.toml`, `reports/twins.md` |
| Workloads | `idle-stress workload` | `tests/cases/workloads/CELL.random.vec`, `CELL.sleep.vec` |
| Digital golden | `idle-stress monitor` | `build/stress/LIB/WORKLOAD/CELL.digital.json` |
| Occupancy | `idle-stress age` | `reports/shifts/LIB.WORKLOAD.csv` |
| Aged netlists | `idle-stress netlist --aged` | `build/netlists/CORNER/CELL.sp` |
| Characterisation | `idle-stress characterise` | `build/arcs/CORNER/CELL.json` |
| Liberty | `idle-stress liberty` | `build/lib/LIB/idle_stress__CORNER.lib` |

CELL is always the full cell name (sky130_fd_sc_hdll__nand3_1). The aged corners are named after their workload and lifetime, tt_025C_1v80_random_10y and tt_025C_1v80_sleep_10y. `make grids` probes the kit's index grids and writes `config/grids/LIB.toml`, which is committed and read by every characterisation.

Every ngspice run works in a folder of its own below `build/runs/`, with one thread, and at most one run a core is started (`JOBS=N` sets the count). A failed run stops the step with the run's folder in the message.

## Files

| Folder | Contents |
|---|---|
| `src/` | C++ sources, one folder a step |
| `decks/` | SPICE deck templates and the shared options line |
| `config/` | cells and kits, index grids, workloads, `pdo_assumed.toml` |
| `signoff/` | sign-off configurations and the list of open items |
| `tests/unit/` | GoogleTest |
| `tests/cases/` | inputs that the project writes (workloads, small netlists and Liberty files) |
| `tests/faults/` | deliberate test bugs, applied as patches to a copy |
| `lib/` | committed Liberty, written by `idle-stress liberty` |
| `reports/` | shifts, twins and short reports |
| `doc/` | design review |

The defect parameters in `config/pdo_assumed.toml` are assumed, because the article gives none that can be recomputed.
