# Sizing of integrator1 by the tool

`hodac size cases/column.toml` sizes the first integrator of the column modulator from the device tables (`docs/devices.md`) and writes `build/size/column/params.toml` in the format of `design/integrator1/params.toml`, with a report (`sizing.md`) and the predictions per corner (`sizing.csv`). It reads the corners and the row limits from `signoff/integrator1.toml` and the files it includes, so the sizing and the sign-off read the same numbers. `hodac predict PARAMS` runs the same model on any params file. The topology is the hand design's (`docs/integrator1.md`): a folded cascode with an nmos input pair, the CMFB on half of the tail, and cascode bias stacks of a diode on a foot.

`design/integrator1/params.toml`, `sizing.md` and `sizing.csv` are that output (`make size`, 48 s on one core), committed as generated, and `tests/test_size_gate.py` fails when a fresh sizing differs from them. The figures below are from that run and the runs named with them. Attempts records how the model got there.

## Capacitors

`hodac/backend/coefficient.py` takes the case's `[target]` (feed-forward, N = 2, B = 3, OSR 32):

- Step 2 gives Cs1 = 15.05 fF, set by the smallest unit. It does not bind.
- The first-integrator coefficient a1 is bounded by the swing of the first state (2.71) and by the largest output step of one cycle, a1 max|u - v| times the reference, which must stay within the 0.3 V step of the settling row. max|u - v| is 0.517 of full scale, so the step binds at 1.45. a1 is rounded down to a ratio that the common-centroid array draws (Ci of 2 or 4 columns of 7 units), 0.5, so Ci is 14 units.
- The second integrator's gain and the feed-forward coefficients are re-realised with a1 = 0.5 (g2 = 4.48, c1' = 3.77, c2' = 0.409). The scaled loop gives the same output codes as the unscaled one on all 8704 samples, and its overload level is the same, 0.9575.
- The coefficient row sets the least unit: sigma^2 = (1 %um)^2 (1/As + 1/Ai), and a predicted 3 sigma of at most 0.42 % needs a 3.35 um square unit (0.415 %). The OTA search then tries 3.35, 4, 4.5 and 5 um, and 3.35 um gave the least current.
- The CMFB sense capacitor is the size of the gate it drives (tailc), so two thirds of the output common mode reach the CMFB node. The switched capacitor has half its area.

## OTA model

`hodac/backend/ota.py` looks every device up at its own current density, VDS and VSB. The node voltages come from the bias network: the two cascode bias stacks are solved at each corner (the foot's current at the stack's gate voltage must equal IBIAS), and then the sink drains, the folding nodes and the tail follow from the cascodes and the input pair. The branch currents are the mirror ratios from IBIAS.

| figure | model |
| --- | --- |
| DC gain | gm1 (Rup parallel Rdown), each side a cascode, gm ro (ro_src parallel ro_in) and gm ro ro_sink |
| loop gain | A0 beta at DC, beta = Ci / (Ci + Cs + Cp + Cin), Cin = cgg_total + cgd_total A_F, where A_F is the gain from the gate to the folding node with the output open |
| loop in a phase | T(s) = beta k gm1 (1 - s/z_in)(1 - s/z_cas) / (s C_L (1 + s/p_F)), with k = g_c / (g_c + gds_src + gds_in) the share of the pair's current that enters the cascode (g_c = gm + gmb of the pmos cascode), p_F = (g_c + gds_src + gds_in) / C_F, z_cas = g_c / cds of the cascode and z_in = gm1 / cdg_total of the pair. In phase 2 Cs hangs on the summing node through its switches |
| phase-2 load | next stage and adder, wiring, CMFB sense and switched, cdd_total of both cascodes, the drain capacitance of the off switches on the output (both sides of the two load gates and their reset gates, and the CMFB gate), Ci (1 - beta) |
| phase-1 load | as phase 2 without the next stage, the adder, the switched CMFB capacitor and the far side of the load gates, and beta without Cs and its top-plate node |
| settle time | slewing on the tail current until the error enters the pair's linear range, then ln(error / 0.3 mV) time constants of the phase-2 crossover |
| noise in band | 2 (sid_in + sid_src + sid_sink) / gm1^2 and the same of sfl, over fs/4096 to 312.5 kHz |
| sampled noise | the phase-2 thermal noise at the output, gm1 S / (4 beta C_L), folded by 1/OSR and referred to the input by 1/a1^2 |
| SNDR | a -3 dBFS tone against kT/C of both phases, the sampled OTA noise and the quantisation noise of Step 1 |

The cascode's zero was found with a common-gate AC run of a 30 um / 1 um pmos at 45 uA: its current gain has a pole at (gm + gmb) / C_source of 499 MHz and lags by 17.7 deg at 100 MHz and 49.5 deg at 300 MHz, which a right-half-plane zero at (gm + gmb) / |cds| = 864 MHz accounts for within a degree. The tables now hold cds for it. Each corner's cap_cmim is scaled as the kit's `cornerCAP.lib` scales it (1.1 at wcs, 0.9 at bcs).

## Choice

The search tries the input pair at L = 0.35 and 0.5 um and gm/ID = 14, 17 and 20, the pmos cascodes at 0.5, 0.75, 1 and 1.5 um, the nmos cascodes at 1, 1.5 and 2 um, four unit sides and pair currents of 20 uA to 100 uA in 5 uA steps. The other devices run at fixed densities (gm/ID 12 for the nmos tail and sinks, 12 for the pmos sources, 14 for both cascodes). A first pass holds the node voltages at the targets that the bias feet are sized for (sink drains 0.25 V, 0.25 V across the pmos sources). The candidates that pass it are predicted again with the bias network solved at every corner, in order of current, and the first that meets every row is chosen. Of 2630 sizings, 112 passed the first pass and the sixth of them the second.

| row | target of the sizing | reason |
| --- | --- | --- |
| loop gain at 1.2 V | 46.5 dB | the 45 dB row plus 1.5 dB, about the model's largest error on the hand sizing (1.1 %, 0.5 dB) three times over |
| settle time | 17.6 ns | 0.8 of the 22 ns row |
| supply current | 340 uA | the 350 uA row less 10 uA of switch and inverter current |
| phase margin, both phases | 45 deg | the rows; the model reads 2 to 10 deg under the schematic |
| SNDR | 63 dB | the 60 dB row plus 3 dB |
| headroom | 30 mV above VDSAT | every core device, outputs at VCMO +- 75 mV, at every corner and at ss, -20 C, 1.08 V |

The choice: the input pair at 30 uA a side, L = 0.35 um, gm/ID 20 at tt, pmos cascodes of 0.5 um, nmos cascodes of 1.5 um, a 3.35 um unit and Ci of 14 units, 180.3 uA in all.

| figure | tt (1.2 V, 27 C) | ss (1.08 V, 85 C) | ff (1.32 V, -20 C) | ss, -20 C, 1.08 V |
| --- | --- | --- | --- | --- |
| supply current (uA) | 180.3 | 180.3 | 180.3 | 180.3 |
| loop gain at 1.2 V (dB) | 49.99 | 49.20 | 50.47 | 51.08 |
| DC gain A0 at 1.2 V (dB) | 56.94 | 55.75 | 57.90 | 57.88 |
| gm1 (mS) | 0.603 | 0.515 | 0.699 | 0.687 |
| GBW with the phase-2 load (MHz) | 150 | 122 | 182 | 165 |
| phase-2 crossover (MHz), margin (deg) | 76, 78.6 | 63, 80.2 | 89, 77.2 | 86, 80.0 |
| phase-1 crossover (MHz), margin (deg) | 172, 62.0 | 145, 63.3 | 199, 60.8 | 193, 60.9 |
| slew rate (V/us) | 103 | 99 | 106 | 99 |
| settle time (ns) | 14.60 | 17.38 | 12.52 | 13.07 |
| settle time, input pair W halved (ns) | 16.99 | 20.14 | 14.61 | 15.30 |
| input-referred noise in band (uV rms) | 18.0 | 21.7 | 15.1 | 16.8 |
| sampled OTA noise at the modulator input (V^2) | 9.99e-9 | 1.15e-8 | 8.75e-9 | 7.83e-9 |
| SNDR at -3 dBFS (dB) | 64.0 | 63.6 | 64.4 | 64.7 |

The settle time with the input pair W halved stays under 22 ns at every corner, so the model predicts that the planted input-pair fault does not fail settling on this sizing (design review DR-8).

## Against the schematic

`tests/test_size_gate.py` runs `hodac size` and then `hodac.backend.otabench` on the sized schematic with the extracted wiring at tt: the stability bench for the crossovers and an open-loop `.noise` run for the noise in band. Each must lie within 25 % of the prediction. The same bench was run at ss and ff (`python -m hodac.backend.otabench PARAMS --corner CORNER`). These runs, and the settling runs below, were made in attempt 2, with the wiring of the hand layout in `[load]` (98, 55 and 50 fF); the predictions beside them are of that run:

| figure | tt, predicted | tt, schematic | ss, predicted | ss, schematic | ff, predicted | ff, schematic |
| --- | --- | --- | --- | --- | --- | --- |
| phase-2 crossover (MHz) | 83 | 88.8 | 69 | 73.9 | 98 | 108.2 |
| phase-1 crossover (MHz) | 193 | 211.5 | 163 | 171.0 | 224 | 255.8 |
| phase-2 margin (deg) | 77.5 | 83.6 | 79.1 | 89.8 | 75.9 | 79.5 |
| phase-1 margin (deg) | 58.6 | 61.7 | 60.1 | 64.5 | 57.2 | 59.0 |
| noise in band (V^2) | 3.25e-10 | 3.21e-10 | 4.72e-10 | 4.73e-10 | 2.28e-10 | 2.23e-10 |
| gm1 (mS) | 0.603 | 0.650 | 0.515 | 0.526 | 0.699 | 0.799 |

The noise agrees within 2.5 % (flicker is most of it) and the crossovers within 15 %. The model's phase margins read 2 to 11 deg low, on the safe side. The pair carries more than its 30 uA, because the CMFB half of the tail takes what the mirrors leave, which the model does not follow, most at ff (14 % more gm).

The settling bench on the same schematic (`signoff sim` of the settling deck with a temporary configuration pointing at the sized netlist, not kept):

| corner | predicted (ns) | schematic (ns) | output CM under clocking (mV) |
| --- | --- | --- | --- |
| tt | 13.31 | 12.36 | +4.2 |
| ss | 15.87 | 17.83 | +0.4 |
| ff | 11.39 | 8.97 | +6.4 |

At ff the hold phase before the step is quiet: the step reads 0.2994 V from -0.148 V, so the phase-1 ringing of the hand design's 1.5 um cascodes is absent.

## Attempts

1. The first model had neither the current division at the folding node nor the switches' drain capacitance. It chose a pair of 25 uA at gm/ID 17 (160.3 uA in all, 4 um unit) and predicted 14.70, 17.34 and 12.62 ns. The schematic settled in 16.80, 23.43 and 12.40 ns, missing the row at ss, and its stability bench read crossovers 8 to 13 % under the model at every corner. An AC run of the phase-2 loop at ss (the stability deck with the output voltages written out) gave a feedback factor of 0.593 against 0.588 and an output capacitance, at the simulated gm1 of 0.376 mS, of 612 fF against 534 fF. A pmos source current of 1.25 times the pair's, tried so that a fully steered pair leaves the cascode conducting, gave the same 23.4 ns, so slew recovery was not the cause. The missing part is that about 9 % of the pair's current stays in the folding node (gds of the pmos source and of the short pair against gm + gmb of the cascode), and 4 % is the off switches on the outputs.
2. With both terms the model chose the sizing above (30 uA, gm/ID 20, 3.35 um unit), and the schematic meets the settling row at every corner (table above). The layout generator drew it, and the sign-off run at 9862834 met every built row (below). Its settle time at ss was 25.4 % over the prediction of 15.87 ns, and the extraction (`python -m hodac.backend.wiring NETLIST --extraction`) gave 128 fF on each output (98.3 fF and 118.5 fF, with 19.8 fF between them, counted twice), 54.5 fF on each summing node and 48 fF on each folding node, against the 98, 55 and 50 fF of the hand layout in `[load]`.
3. With the extracted wiring in the case's `[load]` the sizing chose the same devices and capacitors, so the drawn block and its sign-off figures stand, and the predictions moved to the table below, all within 25 %.

## Sign-off of the tool's sizing

`make build` and `signoff run signoff/integrator1.toml` of 2026-12-24 (03:47 to 03:58, on the tree committed as 298ef47): DRC, LVS and extraction pass, the four planted faults are caught, and every row with a bench is met at tt, ss and ff on the RC-extracted netlist. `python docs/sizing_table.py` against its `values.csv`:

| row | corner | predicted | measured | error |
| --- | --- | --- | --- | --- |
| loop_gain | tt | 49.99 | 49.8827 | +0.2 % |
| loop_gain | ss | 49.2 | 48.8228 | +0.8 % |
| loop_gain | ff | 50.47 | 50.5471 | -0.2 % |
| settling | tt | 14.6 | 13.6403 | +7.0 % |
| settling | ss | 17.38 | 18.6865 | -7.0 % |
| settling | ff | 12.52 | 10.2647 | +22.0 % |
| ota_current | tt | 180.3 | 191.781 | -6.0 % |
| ota_current | ss | 180.3 | 183.602 | -1.8 % |
| ota_current | ff | 180.3 | 201.687 | -10.6 % |
| phase_margin_2 | tt | 78.6 | 83.301 | -5.6 % |
| phase_margin_2 | ss | 80.2 | 88.0217 | -8.9 % |
| phase_margin_2 | ff | 77.2 | 79.9766 | -3.5 % |
| phase_margin_1 | tt | 62 | 62.3811 | -0.6 % |
| phase_margin_1 | ss | 63.3 | 65.2255 | -3.0 % |
| phase_margin_1 | ff | 60.8 | 59.7362 | +1.8 % |

The rows the model does not predict read: common-mode phase margins 87.7 to 90.8 deg, the input common mode +0.85, +0.48 and +1.26 mV at the PH2E fall and -2.48, -2.09 and -2.01 mV in phase 1, the output common mode +2.49, -4.65 and +7.29 mV held and +0.67, -10.38 and +8.65 mV clocked, a largest clock coupling difference of 0.284 fF, and a block 46.01 um wide (13283 um^2). Every settle time is within 25 % of its prediction, and ss, the closest row, reads 18.69 ns against 22 ns.

The CMFB switches are transmission gates of 1 um nmos and 2 um pmos, but for the four on the outputs, which are 2 um and 4 um, and the next stage's switches that the benches draw as the load are 4 um and 8 um (`SWITCHES` in `hodac/backend/size.py`; `docs/integrator1.md`, Settling). The phase-2 load of the model counts the drain capacitance of both. An nmos alone does not serve at ss, -20 C and 1.08 V, where a 0.5 um one passes VCR and CMFB (about 0.45 V) at 40 kohm and VCMO at 660 kohm (DC operating points of one device with 1 mV across it, 2026-12-23, not kept; docs/integrator1.md, OTA).

The loopgain bench needed one change for this sizing: ngspice found no operating point by gmin or source stepping at tt (it fell back to a transient operating point, which the bench refuses), until the CMFB gates were hung on their net through the 0 V source that the stability bench's common-mode probe uses. The circuit is the same, and the tt loop gain then read 49.89 dB against 49.99 dB predicted.

| stage | time on this machine |
| --- | --- |
| `make size` | 48 s to 74 s |
| `make emit` | under 1 s |
| `make layout` (Magic) | about 2 s |
| `signoff run`, spec | 388 s |
| `signoff run`, faults | 143 s |
| `signoff run`, whole | about 9.5 min |

## The hand sizing through the model

`hodac predict design/integrator1/params.toml` beside the sign-off figures of the extracted hand sizing (the sign-off run of `docs/integrator1.md`):

| figure | tt, model | tt, sign-off | error | ss, model | ss, sign-off | error | ff, model | ff, sign-off | error |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| loop gain (dB) | 48.25 | 48.57 | -0.7 % | 45.61 | 46.14 | -1.1 % | 49.55 | 49.95 | -0.8 % |
| settle time (ns) | 10.96 | 9.21 | +19.0 % | 13.87 | 17.33 | -20.0 % | 9.33 | 7.62 | +22.4 % |
| supply current (uA) | 240.0 | 246.7 | -2.7 % | 240.0 | 235.2 | +2.0 % | 240.0 | 257.8 | -6.9 % |
| phase-2 margin (deg) | 65.7 | 75.6 | -13 % | 68.5 | 84.4 | -19 % | 62.5 | 68.9 | -9 % |
| phase-1 margin (deg) | 36.9 | 40.1 | -8 % | 40.3 | 47.8 | -16 % | 34.3 | 35.5 | -3 % |

Every figure lies within 25 %. The settle time errs both ways: the model has no term for a pmos cascode pushed out of saturation during the step, which the hand sizing's are at ss and 1.08 V (119 mV under VDSAT at the output's upper end), and at tt and ff it counts the whole step as linear settling after the slew. The model refuses the hand sizing for its phase-1 margin at every corner, its loop gain at ss (45.61 dB against the 46.5 dB target) and the headroom of its pmos cascodes at ss, and `test_longer_pmos_cascodes_are_refused_for_their_phase_1_margin` refuses the 1.5 um cascode variant of `docs/integrator1.md`.

## Against the hand sizing

| device | hand W / L (um), fingers | hand current (uA) | tool W / L (um), fingers | tool current (uA) |
| --- | --- | --- | --- | --- |
| in | 24 / 0.5, 6 | 45 | 18.1 / 0.35, 4 | 30 |
| tail | 30 / 4, 6 | 45 | 34.1 / 4, 7 | 30 |
| tailc | 12 / 1, 3 | 45 | 8.1 / 1, 2 | 30 |
| psrc | 72 / 1, 12 | 90 | 72.6 / 1, 15 | 60 |
| pcas | 30 / 1, 6 | 45 | 28.3 / 0.5, 6 | 30 |
| ncas | 24 / 1, 6 | 45 | 20.1 / 1.5, 5 | 30 |
| nsink | 30 / 4, 6 | 45 | 34 / 4, 7 | 30 |
| bn | 10 / 4, 2 | 15 | 17 / 4, 4 | 15 |
| bp | 12 / 1, 2 | 15 | 18.1 / 1, 4 | 15 |
| bnc | 8 / 1, 2 | 15 | 10 / 1.5, 2 | 15 |
| bnc_foot | 1.5 / 2, 1 | 15 | 1.7 / 2, 1 | 15 |
| bpc | 3 / 1, 1 | 15 | 14.2 / 0.5, 3 | 15 |
| bpc_foot | 2 / 1, 1 | 15 | 3.1 / 1, 1 | 15 |
| bcr | 3.7 / 1, 1 | 15 | 4 / 1, 1 | 15 |

The unit is 3.35 um against 4 um, and the CMFB capacitors are 6.35 um and 4.5 um against 6 um and 4 um. The supply current is 180 uA against 240 uA.

- The input pair carries 30 uA instead of 45 uA, at gm/ID 20 instead of 18, in three quarters of the width at 0.35 um. It has about half the hand pair's gate area, so its Miller capacitance at DC is 122 fF against 205 fF, which gives back the loop gain that the lower current and the smaller unit cost. Its offset will be about 1.4 times the hand pair's, in proportion to one over the square root of the gate area, which the coefficient and SNDR rows do not see.
- The pmos cascodes are 0.5 um instead of 1 um. This moves the folding-node pole from 264 MHz to 414 MHz and the cascode's zero from 0.86 GHz to 2.4 GHz, which is where the phase-1 margin comes from. They run at gm/ID 14 instead of 9, and the pmos sources at 12 instead of 10, so that both fit between 1.08 V and the output's upper end at ss.
- The nmos cascodes are 1.5 um instead of 1 um, for the gain that the shorter pmos cascodes give up.
- The bias diodes are the main devices scaled to 15 uA at the same length, so they are wider than the hand design's where the main devices carry less current. The pmos cascode diode (bpc) is 14.2 um against 3 um, because the hand design ran it at five times its cascode's density to set the source drop, where the tool sizes the foot for it instead.

## Limits

- The settle time is a single-pole estimate after the slew. On the extracted tool sizing it reads 2 % to 22 % away, short at ss, and 19 % to 22 % on the extracted hand sizing.
- The CMFB switches enter the model only as capacitance on the outputs. Their resistance, which sets how fast the switched capacitors follow the step at ss, -20 C and 1.08 V, is not in the settle time, so `make crossings` is what holds the settling row there.
- The phase margins are 2 to 16 deg pessimistic, so the sizing buys more phase-1 margin than it needs.
- The bias network is solved with the main branches at their mirror currents. The CMFB's share of the tail is what the mirrors leave, and at ff the schematic's pair carries 14 % more gm than the model gives.
- The wiring terms (`output_wiring`, `summing_wiring`, `folding_wiring`) come from the extraction of the tool's drawn sizing. `python -m hodac.backend.wiring NETLIST --extraction` reads them from an extracted netlist, counting a capacitor between the two nets of a pair twice. A sizing that changes the layout much should be extracted and fed back again.
