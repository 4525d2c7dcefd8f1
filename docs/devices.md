# Devices: sg13_lv_nmos and sg13_lv_pmos

The gm/ID back end sizes integrator1 from tables of the two 1.2 V core devices of IHP SG13G2. The tables hold one finger of 5 um width at every point of a grid in length, VGS, VDS and VSB, at the three process corners of the kit's `cornerMOSlv.lib` and at the three temperatures of the specification range.

## Tables

| axis | values |
| --- | --- |
| corner | tt, ss, ff (`mos_tt`, `mos_ss`, `mos_ff`) |
| temperature | -20 C, 27 C, 85 C |
| L | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 4 um |
| \|VSB\| | 0, 0.2 and 0.4 V |
| \|VGS\|, \|VDS\| | 0 to 1.2 V in 25 mV |

Each point holds the figures that the PSP 103 model reports at its operating point: ID, gm, gds, gmb, the intrinsic capacitances cgg, cgd, cdg, cdd, css and cds (drain charge per source volt, which puts a right-half-plane zero in a cascode, `docs/sizing.md`), the gate overlaps cgsol and cgdol, the source and drain junctions cjs and cjd, VTH, VDSAT, the thermal drain-current noise density sid and the flicker density sfl at 1 Hz. PSP gives the pmos figures as magnitudes, so the two devices share one sign convention. Note that PSP's cgg is the intrinsic gate capacitance alone. The overlaps are not in it, and they are most of the gate capacitance of a short device (at L = 0.13 um and VGS = 0.55 V, cgg is 1.69 fF of the 7.85 fF that the AC gate current gives). The lookup adds ID/W, gm/ID, gm/gds, the capacitances of the table below and fT.

| figure | holds | the sizing takes it for |
| --- | --- | --- |
| cgg_total | cgg + cgsol + cgdol, the whole gate capacitance with the drain held | the input pair's load on the summing node, and fT |
| cdd_total | cdd + cgdol + cjd, the whole drain capacitance with the gate held | the folding node (input pair and its current source) and the output node (both cascodes) |
| css_total | css + cgsol + cjs, the whole source capacitance | the folding node (source of the cascode) |
| cgd_total | cgd + cgdol, gate charge per drain volt | the Miller capacitance from a gate to its drain |
| cdg_total | cdg + cgdol, drain charge per gate volt | fT |

fT is the frequency of unity current gain with the gate driven and the drain held, fT = gm / (2 pi sqrt(cgg_total^2 - cdg_total^2)). The drive reaches the drain through cdg_total as well as through gm, so this is 7 to 12 % above gm / (2 pi cgg_total). The tables of the first release took fT = gm / (2 pi cgg) from the intrinsic cgg, which put fT 1.4 times too high at L = 0.5 um and gm/ID = 15, and 12 times too high at L = 0.13 um in weak inversion.

`hodac characterise` (or `make tables`, which `make build` runs) writes one deck per corner into `build/devices/run_CORNER/` and runs the three corners in parallel, one ngspice thread each. A deck loads the models once and walks length (`alterparam` and `reset`), temperature (`option temp`) and VSB (`alter`) in control loops, with a nested `dc` sweep of VDS and VGS for each device at every step. Note that `reset` returns the circuit to its netlist temperature, so the temperature is set after it and the length loop is the outer one. An earlier deck with the loops the other way round gave the same table at all three temperatures, and `test_threshold_falls_and_weak_inversion_slope_stays_as_temperature_rises` now fails on such a table. spicelib reads the binary raw files, and each corner is held as one pandas table and written to `build/devices/CORNER.pkl` once all corners have run, so a failed run leaves no table half written. `tests/cases/devices/tt_extract.csv` is a small extract of the tt table (27 C, L of 0.5 and 1 um, VSB of 0 and 0.2 V, VDS of 0.3 to 0.9 V in 0.1 V) made by `python -m hodac.backend.characterise --extract`, for the lookup tests.

The run of `.venv/bin/hodac characterise` on this machine (8 cores, shared with a test run) took 27.9 s for the three corners, 1,426,194 points or about 51,000 points per second. A corner holds 475,398 points and takes 52 MB.

## Lookup

`hodac.backend.devices` looks up every figure of a device at a corner, one of the table's temperatures, L, VDS and VSB, against VGS, gm/ID or ID/W. The interpolation is local, a cubic in log L and in VDS, a quadratic in VSB and linear in VGS, and each figure is interpolated in its logarithm wherever it is positive at every grid point used, because ID in weak inversion is exponential in VGS. Linear steps in VGS keep gm/ID monotonic between grid points, which the search for a gm/ID relies on. A point outside the grid fails with the axis and its range.

gm/ID against VGS peaks in weak inversion and falls in strong inversion, and at low VGS leakage can pull it down again, so one gm/ID can be met at two VGS. The lookup returns the VGS on the branch above the peak. ID/W is solved above the least ID of the curve, because the pmos gm turns negative at |VGS| of 0.1 V and below. A gm/ID above the peak or below its value at 1.2 V fails with the reachable range.

## Characteristics

![nmos](devices-nmos.png)

![pmos](devices-pmos.png)

The plots are drawn by `docs/devices_plots.py` from `build/devices`, each corner at its sign-off temperature, with |VDS| = 0.6 V and VSB = 0.

The facts the sizing leans on, read from the tables of the run above:

- Weak inversion. The peak of gm/ID at L = 1 um, |VDS| = 0.6 V gives a slope factor n of 1.21 to 1.25 for both devices at every corner and temperature. The peak is 37.1 to 38.0 /V at -20 C, 31.4 to 31.9 /V at 27 C and 25.9 to 26.6 /V at 85 C.
- Intrinsic gain of the nmos at ss and 85 C, gm/ID = 15, VSB = 0:

| L (um) | 0.5 | 0.75 | 1 | 1.5 | 2 |
| --- | --- | --- | --- | --- | --- |
| gm/gds at VDS = 0.6 V | 23.8 | 27.0 | 29.6 | 33.6 | 36.7 |
| gm/gds at VDS = 0.3 V | 17.2 | 19.7 | 21.6 | 24.4 | 26.7 |

- Headroom. At ss, -20 C, ID/W = 0.3 uA/um, |VDS| = 0.54 V (half of 1.08 V) and VSB = 0, the pmos needs |VGS| of 0.459 V at L = 0.5 um and 0.479 V at 1 um, the nmos 0.318 V and 0.305 V. At ss and 85 C the pmos needs 0.394 V and 0.423 V. A pmos input pair therefore does not fit at ss and 1.08 V, as the design review found.
- The nmos at L = 0.5 um, gm/ID = 15, VDS = 0.6 V and VSB = 0, each corner at its sign-off temperature:

| corner | VGS (V) | ID/W (uA/um) | cgg_total (fF) | fT (GHz) | fT from the intrinsic cgg (GHz) | gm/gds |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C | 0.342 | 3.25 | 17.8 | 2.34 | 3.30 | 26.5 |
| ss, 85 C | 0.323 | 1.93 | 15.6 | 1.58 | 2.36 | 23.8 |
| ff, -20 C | 0.345 | 4.93 | 19.9 | 3.20 | 4.32 | 29.0 |

## Checks

`test_table_against_a_direct_operating_point` runs each device at each corner at one point off the grid on every axis (L = 0.6 um, |VGS| = 0.5125 V, |VDS| = 0.6125 V, |VSB| = 0.1 V, the corner's sign-off temperature) as a direct ngspice operating point, and as a `.noise` run whose output is the drain current. Every figure of the lookup must lie within 3 % of the operating point, and the noise density at 1 Hz and 100 MHz within 3 % of sfl/f + sid. A run of the test's own decks on this machine, after cdg, css, cgsol and cjs were added to the tables, gave these largest errors:

| corner | nmos, worst figure | pmos, worst figure | noise, nmos and pmos |
| --- | --- | --- | --- |
| tt | sfl -0.17 % | cgd +1.03 % | +0.41 %, +0.50 % |
| ss | sfl -0.16 % | cgd +1.17 % | +0.31 %, +0.46 % |
| ff | sfl -0.17 % | cgd +0.87 % | +0.55 %, +0.44 % |

`tests/test_h21.py` is a second simulation of the capacitances and fT. For each device at tt, 27 C, |VDS| = 0.6 V and VSB = 0, at L = 0.13 um (|VGS| = 0.55 V) and L = 0.5 um (|VGS| = 0.46 V, between grid points), an AC bench drives the gate and reads the frequency where |id/ig| = 1, then drives gate, drain and source in turn at 1 MHz and reads each terminal's capacitance from the imaginary part of its current. The lookup must agree within 3 %. A run on this machine gave:

| device, L, \|VGS\| | fT lookup (GHz) | h21 unity (GHz) | cgg_total | cdd_total | css_total |
| --- | --- | --- | --- | --- | --- |
| nmos, 0.13 um, 0.55 V | 19.77 | 19.78 | 0.00 % | -1.12 % | +1.33 % |
| nmos, 0.5 um, 0.46 V | 4.659 | 4.666 | -0.05 % | -0.20 % | +0.30 % |
| pmos, 0.13 um, 0.55 V | 11.43 | 11.42 | -0.03 % | -0.03 % | +0.03 % |
| pmos, 0.5 um, 0.46 V | 0.649 | 0.650 | -0.20 % | 0.00 % | -0.18 % |

On the tables of the first release the same test read fT at 4.1, 1.28, 3.3 and 1.23 times the h21 unity frequency of these four points, and 12.2 times at nmos L = 0.13 um and VGS = 0.35 V, which a fifth case keeps as a check that the intrinsic figure is not returned.

`test_input_pair_gm_against_make_char` runs the open-loop deck of `make char` at tt and at ss, 85 C (both at 1.2 V), and looks up the input pair (L = 0.5 um) at its own drain current per width, VDS and VSB. Scaled from the 5 um finger to the pair's 24 um, the lookup gives gm1 within 0.26 % at tt (0.8594 mS at 50.1 uA, VDS 0.551 V, VSB 0.340 V) and 0.23 % at ss (0.7128 mS at 48.5 uA). The limit is 5 %. `test_weak_inversion_gm_over_id_lies_between_its_bounds` holds the peak of gm/ID between 1/(1.6 UT) and 1/UT at every corner and temperature.

## Limits

- The interpolation is least accurate where the devices change fastest. A comparison with ngspice at points midway between grid points on all four axes, at tt, ss and ff, made while the lookup was written (its scripts were not kept), gave errors of up to 4.7 % in ID and 4.9 % in gm at L near 0.15 um, and up to 8.7 % in gds at long L with |VDS| near 1.2 V. Above L = 0.2 um and |VGS| = 0.2 V the worst were 3.1 % in ID and 3.7 % in gm, with medians under 1 %. A sizing at L below 0.18 um should check its point with a direct operating point.
- The intrinsic cgd and cdd are tens of attofarads in saturation and change sign in parts of the grid. The gate-drain capacitance that matters is cgd_total, which the overlap dominates.
- At VDS = 0 the drain current is zero, so gm/ID is not defined there and a lookup by gm/ID fails.
- The width is one finger of 5 um. Scaling by W ignores the edge effects of narrower fingers, which the input-pair check (4 um fingers) shows to be small.
