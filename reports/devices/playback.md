# Device table playback at stress_125C_1v80

The table model of every device type is compared with direct ngspice runs at random bias points off the grid, every terminal between the rails. A tenth of the points lie within 50 mV of Vd = Vs on a device that is on. Each of the four terminal currents and nine capacitances is judged on its own. A current falls in the class that the magnitude of the ngspice value selects. Every capacitance falls in one class, whose error is the difference in fF scaled by 0.005 fF / max(0.3% of |C|, 0.005 fF), C being the ngspice value. Below 1.667 fF it is the plain difference, and above it an error of 0.3% reads as 0.005 fF. The tables give the worst error of every class, with the bias and both values where it occurred.

The model's capacitances are the gradient of its charges, which are fitted to ngspice's AC capacitances. Those are not exactly the gradient of any charge (PlaybackSpice.DrainChargeSlopesOfTheHdPfetCurlAroundAFace), so a capacitance error remains on the grid as well as between its levels.

The report was made by `idle-stress playback --assumed config/pdo_assumed.toml --tables build/devices/stress_125C_1v80 --devices build/netlists/devices.toml --libraries sky130_fd_sc_hdll,sky130_fd_sc_hd --points 1000 --seed 1 --config config/cells.toml --report reports/devices/playback.md`.

## nfet_01v8_w0.65_l0.15

1000 points, 100 of them near Vd = Vs. The table was made by `idle-stress devices --config config/cells.toml --assumed config/pdo_assumed.toml --devices build/netlists/devices.toml --out build/devices --types nfet_01v8_w0.65_l0.15`.

| Class | Worst | Bound | Point | Vg (V) | Vd (V) | Vs (V) | Value | Table | ngspice |
|---|---|---|---|---|---|---|---|---|---|
| Current above 1 uA | 0.005669 % | 0.3 % | 263 | 0.6221193 | 0.0138592 | 0.8259477 | Id | -1.00398e-06 A | -1.00404e-06 A |
| Current from 1 pA to 1 uA | 0.01088 % | 1 % | 633 | 0.5525742 | 1.4574928 | 0.0141326 | Is | -4.96129e-07 A | -4.96183e-07 A |
| Current below 1 pA | 1.466 fA | 10 fA | 937 | 1.0890511 | 0.0374544 | 0.0110507 | Ib | -9.48425e-15 A | -8.01788e-15 A |
| Capacitance, scaled to 0.005 fF or 0.3% | 0.004614 fF | 0.005 fF | 918 | 1.7554966 | 0.050804 | 0.100608 | C(s, s) | 0.65782 fF | 0.662434 fF |

## nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28

1000 points, 100 of them near Vd = Vs. The table was made by `idle-stress devices --config config/cells.toml --assumed config/pdo_assumed.toml --devices build/netlists/devices.toml --out build/devices --types nfet_01v8_w0.65_l0.15_sa0.265_sb0.265_sd0.28`.

| Class | Worst | Bound | Point | Vg (V) | Vd (V) | Vs (V) | Value | Table | ngspice |
|---|---|---|---|---|---|---|---|---|---|
| Current above 1 uA | 0.004486 % | 0.3 % | 570 | 0.7004373 | 0.0053908 | 0.7549966 | Is | 2.05108e-06 A | 2.05117e-06 A |
| Current from 1 pA to 1 uA | 0.01146 % | 1 % | 633 | 0.5525742 | 1.4574928 | 0.0141326 | Is | -2.6661e-07 A | -2.66641e-07 A |
| Current below 1 pA | 1.463 fA | 10 fA | 937 | 1.0890511 | 0.0374544 | 0.0110507 | Ib | -9.4747e-15 A | -8.01197e-15 A |
| Capacitance, scaled to 0.005 fF or 0.3% | 0.004436 fF | 0.005 fF | 918 | 1.7554966 | 0.050804 | 0.100608 | C(s, s) | 0.660128 fF | 0.664563 fF |

## pfet_01v8_hvt_w1_l0.15

1000 points, 100 of them near Vd = Vs. The table was made by `idle-stress devices --config config/cells.toml --assumed config/pdo_assumed.toml --devices build/netlists/devices.toml --out build/devices --types pfet_01v8_hvt_w1_l0.15`.

| Class | Worst | Bound | Point | Vg (V) | Vd (V) | Vs (V) | Value | Table | ngspice |
|---|---|---|---|---|---|---|---|---|---|
| Current above 1 uA | 0.0009226 % | 0.3 % | 926 | 0.0196302 | 1.6870479 | 1.7056683 | Is | 4.0631e-06 A | 4.06306e-06 A |
| Current from 1 pA to 1 uA | 0.006693 % | 1 % | 850 | 1.0757996 | 1.5031516 | 1.51086 | Id | -2.35088e-09 A | -2.35103e-09 A |
| Current below 1 pA | 1.315 fA | 10 fA | 897 | 0.6930946 | 1.7897989 | 1.7167216 | Ib | 1.23201e-14 A | 1.10051e-14 A |
| Capacitance, scaled to 0.005 fF or 0.3% | 0.008596 fF | 0.005 fF | 912 | 0.0556626 | 1.7669364 | 1.7532294 | C(s, d) | 0.0361065 fF | 0.0275107 fF |

## pfet_01v8_hvt_w1_l0.18_sa0.265_sb0.265_sd0.28

1000 points, 100 of them near Vd = Vs. The table was made by `idle-stress devices --config config/cells.toml --assumed config/pdo_assumed.toml --devices build/netlists/devices.toml --out build/devices --types pfet_01v8_hvt_w1_l0.18_sa0.265_sb0.265_sd0.28`.

| Class | Worst | Bound | Point | Vg (V) | Vd (V) | Vs (V) | Value | Table | ngspice |
|---|---|---|---|---|---|---|---|---|---|
| Current above 1 uA | 0.0009221 % | 0.3 % | 926 | 0.0196302 | 1.6870479 | 1.7056683 | Is | 3.66137e-06 A | 3.66133e-06 A |
| Current from 1 pA to 1 uA | 0.006282 % | 1 % | 850 | 1.0757996 | 1.5031516 | 1.51086 | Is | 3.28077e-09 A | 3.28097e-09 A |
| Current below 1 pA | 1.363 fA | 10 fA | 897 | 0.6930946 | 1.7897989 | 1.7167216 | Ib | 1.23268e-14 A | 1.09635e-14 A |
| Capacitance, scaled to 0.005 fF or 0.3% | 0.01331 fF | 0.005 fF | 308 | 0.0220373 | 1.7993428 | 1.1648396 | C(s, d) | 0.446541 fF | 0.433227 fF |
