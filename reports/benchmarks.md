# Benchmarks

Each figure names the run that made it. The machine has 8 cores, and CI gives the flow 2.

## CI

`.ci/run` on a clean clone of commit 9a84cb6, which characterises every table after two histories of its pin and runs the rest bench in each library configuration, run the same way as below (`env -i PATH=... PDK_ROOT=... PDK=... PYTHON_EXE=... HOME= taskset -c 0,1 bash .ci/run`), passed in 2526 s (42.1 minutes). `make all JOBS=6` of the full library ran on the machine's other six cores at the same time, and every step was slower than in the run of ebac0c8 below, the build and the device tables too, which this change does not touch.

| Step of .ci/run | ebac0c8 (s) | 9a84cb6 (s) |
|---|---:|---:|
| build (`make tool`) | 317 | 602 |
| unit tests (`make check`) | 62 | 157 |
| CI sample (`make ci`) | 556 | 1407 |
| of it the two hdll device tables | about 270 | 491 |
| tests of the sample's device tables (`make check-tables`) | 21 | 54 |
| sign-off of `ci_device_tables`, `ci_hd`, `ci_hdll` | 15 | 194 |
| sign-off of `ci_hdll_aged`, with the fault entries | 28 | 112 |
| whole run | 999 | 2526 |

Every cell with an inner net now runs its delay decks twice, so the characterisation of the sample's three library corners runs about twice as many ngspice decks. The rest bench took 86 s (`ci_hd`), 90 s (`ci_hdll`) and 53 s (`ci_hdll_aged`) of the sign-off, as its spec check printed. The full library's `make all JOBS=6` on a clean clone of 939a500 took 3510 s, against 2116 s with `JOBS=8` before the runs at rest (a04ac35).

### Run of ebac0c8

`.ci/run` on a clean clone of commit ebac0c8, run as a new user would run it, with nothing in the environment but PATH, PDK_ROOT, PDK, PYTHON_EXE and an empty HOME, and pinned to 2 cores (`env -i PATH=... PDK_ROOT=... PDK=... PYTHON_EXE=... HOME= taskset -c 0,1 bash .ci/run`), passed in 999 s (16.7 minutes). The same kind of run on commit 648cecb, made before the change, took 3905 s, 2707 s of it in the three fault entries of `signoff/ci_hdll_aged.toml`, because every patched and clean copy compiled all its objects again: signoff builds its copies with `LC_CTYPE=C.UTF-8`, the main build had run without a locale variable, and ccache hashes LANG, LC_ALL, LC_CTYPE and LC_MESSAGES. The Makefile now exports `CCACHE_SLOPPINESS=locale`, and `make check-one` prints the cache's hits of each copy's build.

The table above gives its steps.

The fault entries took 25.1 s together (the plan's budget is 90 s an entry). Each copy's build, as `make check-one` printed it in `build/signoff/ci_hdll_aged/faults/`:

| Copy | Compiler cache |
|---|---|
| `swapped_capture_emission`, patched | 82 hits, 1 miss |
| `gate_source_sign`, patched | 82 hits, 1 miss |
| `pfet_polarity`, patched | 82 hits, 1 miss |
| each of the three clean copies | 83 hits, 0 misses |

The one miss of a patched copy is the file that its patch changes. The two hdll device tables took 258 s and 271 s in this run, against 509 s and 525 s with the same decks on commit 9afa7ac, and the build 317 s against 517 s, so this run was faster throughout than the earlier ones for a cause outside the change, which was not measured (the host's other load is not recorded). Only the fault step's gain comes from the change.

### Earlier runs

`.ci/run` on a clean clone of commit 9afa7ac, with an empty HOME and pinned to 2 cores (`env HOME=EMPTY taskset -c 0,1 bash .ci/run`), passed in 1398 s (23.3 minutes) against the 35 minutes planned and the 60 minutes of the specification. The column before is the same kind of run on commit 0ad843f, which built and signed off the full library. The steps inside `make ci` are read from the times that `idle-stress devices` and the characterisation runs print.

| Step of .ci/run | Before (s) | Now (s) | What costs now |
|---|---:|---:|---|
| build (`make tool`) | 515 | 517 | a cold build of the program and the unit tests, 898 CPU-s |
| unit tests (`make check`) | 129 | 68 | 280 tests; `ModelLoad.*` makes eight runs with the whole model section for its comparison |
| device tables | 1077 | 566 | the two hdll types side by side, ngspice runs of 509 and 525 s |
| workloads to report | 779 | 179 | nearly all of it the characterisation of 2 cells in 3 library corners (hdll fresh and sleep, hd fresh), at 0.2 s a model load |
| sign-off without faults | 32 | 23 | four sample configurations, 3 to 7 s each |
| faults | 891 | 45 | three entries, 17 to 27 s each for a clean and a patched copy, two at a time |
| whole run | 3418 | 1398 | |

Before, setup, build and unit tests took 644 s together, 129 s of it the tests, and the characterisation 772 s.

With five sample cells (nand3_1, inv_8, xnor2_1, nand2_1 and buf_4) and the mapping step, the same kind of run on commit d0bdc2f passed in 1727 s (28.8 minutes): `make tool` 500 s, `make check` 81 s, `make ci` 1059 s and the four sign-off configurations 86 s.

Three changes give the difference. Every deck loads only the FET models of the kit (0.16 s a run against 9 s for the whole `tt` section, with results byte for byte equal in `ModelLoad.*`). The compiler cache lies in `build/ccache`, which signoff copies with the tree, so a fault's patched copy finds the main build's objects whatever HOME it runs with, and recompiles only the patched file before it links. CI builds the sample of `config/cells.toml` instead of the full library: the two hdll device tables and three library corners instead of four tables and six corners.

Before, each copy compiled every file at one job (`nproc` gives 1 there, because signoff sets `OMP_NUM_THREADS` to the cores of each entry). The old cache under `$HOME/.cache` served the copies whenever the main build had filled it under the same HOME: a repeat on commit 0ad843f here (`make setup`, `make tool`, then `signoff run signoff/hd_aged.toml --only faults`, all with one HOME) hit 429 of 432 compilations. Two ways left the copies without it: a first `make` on a fresh machine built without the launcher, because the Makefile looked ccache up before `make setup` had installed it, and a copy run under another HOME looked in another cache. Both are gone, and the cause of the miss in the CI run before was not found beyond that.

## Full run

`make all JOBS=8` on commit c52aa00, with the program already built, took 773 s (12.9 minutes) and 2637 CPU-s. The four device tables ran side by side, ngspice runs of 447 to 456 s, and the characterisation of 2 cells in 6 library corners took 738 CPU-s. `make signoff` then took 69 s, the fault entries of `signoff/hdll_aged.toml` 41 s of it.

## Device tables

`idle-stress devices` runs one single-threaded ngspice deck a device type at stress_125C_1v80. The budget is 10 minutes a type.

| Device type | `make all JOBS=8` (s) | CI, `taskset -c 0,1` (s) |
|---|---:|---:|
| nfet_01v8_w0.65_l0.15 | 447 | |
| nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28 | 450 | 525 |
| pfet_01v8_hvt_w1_l0.15 | 456 | |
| pfet_01v8_hvt_w1_l0.18_sa0.265_sb0.265_sd0.28 | 456 | 509 |

Reading the raw files and fitting the charges then takes about 20 s a type. The AC points take about five sixths of each run: 2809 gate and source levels, each an operating point and an AC solve of 225 device copies.

## Solver against ngspice

`idle-stress solver-bench --libraries sky130_fd_sc_hdll,sky130_fd_sc_hd --cells inv_8 --jobs 4` on this machine, vectors 1 to 100 of random with the fanout-of-four load, ngspice at a 0.5 ps maximum step. Each pair of times comes from that one run, the ngspice runs four at a time on 6 cores.

| Cell | Load | Solver | ngspice | Ratio |
|---|---:|---:|---:|---:|
| sky130_fd_sc_hdll__inv_8 | 72.07 fF | 0.6 s | 63.0 s | 105 |
| sky130_fd_sc_hd__inv_8 | 65.95 fF | 3.8 s | 292.3 s | 77 |

nand3_1 is not timed: its solver run stops where a stack node leaves the device tables' grid (see `spec:solver` on `signoff/pending`). The analog golden occupancy of one transistor is not built yet.

## CPU-seconds by part

| Part | CPU-s | Unit | Run |
|---|---:|---|---|
| cold build of the program and tests | 898 | once | `make tool JOBS=6` on 6fa064a |
| unit tests | 105 | once | `make check JOBS=8` on 1984c33 |
| device table | 450 to 525 | a type and condition | the two runs above |
| characterisation, hdll nand3_1 | 68 to 75 | a corner | `make all JOBS=8` on c52aa00 |
| characterisation, hdll inv_8 | 12 to 14 | a corner | the same |
| characterisation, hd nand3_1 | 85 to 97 | a corner | the same |
| characterisation, hd inv_8 | 61 to 83 | a corner | the same |
| sign-off of a library configuration | 6 to 7 | a configuration | CI on 9afa7ac |
| fault entry | 17 to 27 | an entry, clean and patched copy | CI on 9afa7ac |

A delay run costs 0.087 CPU-s a grid point and arc case on hdll nand3_1 (each point simulated twice, a coarse and a fine run), 0.042 on hdll inv_8 and 0.144 on hd inv_8, whose netlist draws 16 devices where hdll's has 2 with m=8. Those rates carry the estimate below.

## Estimate of CI with the solver bench, more cells and the fit

The estimate adds, to the CPU-seconds of today's CI (about 2550), the parts still to come, for the sample of today and for a sample of six cells that covers the arc kinds and mapping of the full eight-cell library (inv_8, nand3_1, nand2_1, buf_4, xnor2_1, o22ai_1). It is a calculation from the rates above, not a run.

| Part | Basis | 2 cells (CPU-s) | 6 cells (CPU-s) |
|---|---|---:|---:|
| characterisation, 3 library corners | measured for 2 cells; other cells at 0.087 CPU-s a point and case on 130 points, hd 1.3 times hdll | 314 | 1583 |
| solver bench | two 100-vector windows a cell of ngspice at 0.5 ps and 125 °C (85 s for hd nand3_1 at 10 fF, 198 s for hd inv_8 at 70 fF, 150 s taken for the others); the solver at 1/50 of it | 566 | 1800 |
| analog golden | the solver over a workload and 10 s of occupancy a transistor | 140 | 500 |
| fit | every hdll transistor shifted by 30 and 60 mV, every case on the kit's 7 by 7 grid | 341 | 2455 |
| unseen points | 20 shift vectors a cell, 5 points an arc case | 70 | 365 |

With the two cells of today, CI would grow from about 2550 to about 3650 CPU-s, about 31 minutes on 2 cores. With six cells it would need about 9000 CPU-s, about 75 minutes, past the 60 minute budget. The fit of o22ai_1 alone (8 transistors, 20 arc cases) is half of that growth, so a larger sample needs the fit's single-shift runs on a coarser grid, or the fit and solver bench on fewer cells of the sample than its characterisation.
