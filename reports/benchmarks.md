# Benchmarks

Each figure names the run that made it. The machine has 8 cores; CI gives the flow 2.

## Device tables

`idle-stress devices` runs one single-threaded ngspice deck a device type at stress_125C_1v80. The budget is 10 minutes a type. These times are the ngspice run of each type as the command prints it, from `build/cmake/idle-stress devices --jobs 4` with the library characterisation running on the other cores at the same time.

| Device type | ngspice run (s) |
|---|---:|
| nfet_01v8_w0.65_l0.15 | 428 |
| nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28 | 440 |
| pfet_01v8_hvt_w1_l0.15 | 455 |
| pfet_01v8_hvt_w1_l0.18_sa0.265_sb0.265_sd0.28 | 453 |

Reading the raw files and fitting the charges then takes about 15 s a type. The AC points take about five sixths of each run: 2809 gate and source levels, each an operating point and an AC solve of 225 device copies.

## CI

`.ci/run` on a clean clone of commit aded066, with an empty HOME and pinned to 2 cores (`taskset -c 0,1`), passed in 3010 s (50 min) against the 60 minute budget. The device tables took 906 s of it, as `idle-stress devices --jobs 2` printed: ngspice runs of 441, 438, 400 and 383 s, two at a time.
