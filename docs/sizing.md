# Sizing of integrator1 by the tool

`hodac size cases/column.toml` sizes the first integrator of the column modulator from the device tables (`docs/devices.md`) and writes `build/size/column/params.toml` in the format of `design/integrator1/params.toml`, with a report (`sizing.md`) and the predictions per corner (`sizing.csv`). It reads the corners and the row limits from `signoff/integrator1.toml` and the files it includes, so the sizing and the sign-off read the same numbers. `hodac predict PARAMS` runs the same model on any params file. The topology is the hand design's (`docs/integrator1.md`): a folded cascode with an nmos input pair, the CMFB on half of the tail, and cascode bias stacks of a diode on a foot.

The figures below are from the run of `hodac size cases/column.toml` at commit dc19744 (63 s on one core) and the schematic runs named with them.

## Capacitors

`hodac/backend/coefficient.py` takes the case's `[target]` (feed-forward, N = 2, B = 3, OSR 32):

- Step 2 gives Cs1 = 15.05 fF, set by the smallest unit. It does not bind.
- The first-integrator coefficient a1 is bounded by the swing of the first state (2.71) and by the largest output step of one cycle, a1 max|u - v| times the reference, which must stay within the 0.3 V step of the settling row. max|u - v| is 0.517 of full scale, so the step binds at 1.45. a1 is rounded down to a ratio that the common-centroid array draws (Ci of 2 or 4 columns of 7 units), 0.5, so Ci is 14 units.
- The second integrator's gain and the feed-forward coefficients are re-realised with a1 = 0.5 (g2 = 4.48, c1' = 3.77, c2' = 0.409). The scaled loop gives the same output codes as the unscaled one on all 8704 samples, and its overload level is the same, 0.9575.
- The coefficient row sets the least unit: sigma^2 = (1 %um)^2 (1/As + 1/Ai), and a predicted 3 sigma of at most 0.42 % needs a 3.35 um square unit (0.415 %). The OTA search then tries 3.35, 4, 4.5 and 5 um, and 4 um gave the least current, because the larger Ci raises the feedback factor at DC against the input pair's Miller capacitance.
- The CMFB sense capacitor is the size of the gate it drives (tailc), so two thirds of the output common mode reach the CMFB node. The switched capacitor has half its area.

## OTA model

`hodac/backend/ota.py` looks every device up at its own current density, VDS and VSB. The node voltages come from the bias network: the two cascode bias stacks are solved at each corner (the foot's current at the stack's gate voltage must equal IBIAS), and then the sink drains, the folding nodes and the tail follow from the cascodes and the input pair. The branch currents are the mirror ratios from IBIAS.

| figure | model |
| --- | --- |
| DC gain | gm1 (Rup parallel Rdown), each side a cascode, gm ro (ro_src parallel ro_in) and gm ro ro_sink |
| loop gain | A0 beta at DC, beta = Ci / (Ci + Cs + Cp + Cin), Cin = cgg_total + cgd_total A_F, where A_F is the gain from the gate to the folding node with the output open |
| loop in a phase | T(s) = beta gm1 (1 - s/z_in)(1 - s/z_cas) / (s C_L (1 + s/p_F)), with p_F = (gm + gmb) / C_F of the pmos cascode, z_cas = (gm + gmb) / cds of the cascode and z_in = gm1 / cdg_total of the pair. In phase 2 Cs hangs on the summing node through its switches |
| phase-2 load | next stage and adder, wiring, CMFB sense and switched, cdd_total of both cascodes, Ci (1 - beta) |
| phase-1 load | as phase 2 without the next stage, the adder and the switched CMFB capacitor, and beta without Cs |
| settle time | slewing on the tail current until the error enters the pair's linear range, then ln(error / 0.3 mV) time constants of the phase-2 crossover |
| noise in band | 2 (sid_in + sid_src + sid_sink) / gm1^2 and the same of sfl, over fs/4096 to 312.5 kHz |
| sampled noise | the phase-2 thermal noise at the output, gm1 S / (4 beta C_L), folded by 1/OSR and referred to the input by 1/a1^2 |
| SNDR | a -3 dBFS tone against kT/C of both phases, the sampled OTA noise and the quantisation noise of Step 1 |

The cascode's zero was found with a common-gate AC run of a 30 um / 1 um pmos at 45 uA: its current gain has a pole at (gm + gmb) / C_source of 499 MHz and lags by 17.7 deg at 100 MHz and 49.5 deg at 300 MHz, which a right-half-plane zero at (gm + gmb) / |cds| = 864 MHz accounts for within a degree. The tables now hold cds for it. Each corner's cap_cmim is scaled as the kit's `cornerCAP.lib` scales it (1.1 at wcs, 0.9 at bcs).

## Choice

The search tries the input pair at L = 0.35 and 0.5 um and gm/ID = 14, 17 and 20, the pmos cascodes at 0.5, 0.75, 1 and 1.5 um, the nmos cascodes at 1, 1.5 and 2 um, four unit sides and pair currents of 20 uA to 100 uA in 5 uA steps. The other devices run at fixed densities (gm/ID 12 for the nmos tail and sinks, 12 for the pmos sources, 14 for both cascodes). A first pass holds the node voltages at the targets that the bias feet are sized for (sink drains 0.25 V, 0.25 V across the pmos sources); the candidates that pass it are predicted again with the bias network solved at every corner, in order of current, and the first that meets every row is chosen. Of 2905 sizings, 61 passed the first pass.

| row | target of the sizing | reason |
| --- | --- | --- |
| loop gain at 1.2 V | 46.5 dB | the 45 dB row plus 1.5 dB, twice the model's largest error on the hand sizing |
| settle time | 17.6 ns | 0.8 of the 22 ns row |
| supply current | 340 uA | the 350 uA row less 10 uA of switch and inverter current |
| phase margin, both phases | 45 deg | the rows; the model reads 7 to 13 deg under the schematic |
| SNDR | 63 dB | the 60 dB row plus 3 dB |
| headroom | 30 mV above VDSAT | every core device, outputs at VCMO +- 75 mV, at every corner and at ss, -20 C, 1.08 V |

The choice: the input pair at 25 uA a side, L = 0.35 um, gm/ID 17 at tt, pmos cascodes of 0.5 um, nmos cascodes of 1.5 um, a 4 um unit and Ci of 14 units, 160.3 uA in all.

| figure | tt (1.2 V, 27 C) | ss (1.08 V, 85 C) | ff (1.32 V, -20 C) | ss, -20 C, 1.08 V |
| --- | --- | --- | --- | --- |
| supply current (uA) | 160.3 | 160.3 | 160.3 | 160.3 |
| loop gain at 1.2 V (dB) | 50.68 | 49.74 | 51.34 | 51.56 |
| DC gain A0 at 1.2 V (dB) | 55.91 | 54.79 | 56.82 | 56.69 |
| gm1 (mS) | 0.427 | 0.367 | 0.492 | 0.483 |
| GBW with the phase-2 load (MHz) | 132 | 109 | 159 | 144 |
| phase-2 crossover (MHz), margin (deg) | 76, 78.5 | 64, 80.3 | 89, 76.7 | 85, 80.8 |
| phase-1 crossover (MHz), margin (deg) | 194, 56.6 | 165, 57.6 | 223, 55.5 | 215, 55.7 |
| slew rate (V/us) | 98 | 94 | 102 | 94 |
| settle time (ns) | 14.70 | 17.34 | 12.62 | 13.28 |
| settle time, input pair W halved (ns) | 17.85 | 21.12 | 15.34 | 16.24 |
| input-referred noise in band (uV rms) | 25.8 | 30.7 | 21.7 | 24.0 |
| sampled OTA noise at the modulator input (V^2) | 1.15e-8 | 1.33e-8 | 1.01e-8 | 9.08e-9 |
| SNDR at -3 dBFS (dB) | 64.0 | 63.6 | 64.4 | 64.8 |

The settle time with the input pair W halved stays under 22 ns at every corner, so the model predicts that the planted input-pair fault does not fail settling on this sizing (design review DR-8).

## Against the schematic

`tests/test_size_gate.py` runs `hodac size` and then `hodac.backend.otabench` on the sized schematic with the extracted wiring at tt: the stability bench for the crossovers and an open-loop `.noise` run for the noise in band. Each must lie within 25 % of the prediction. The same bench was also run at ss and ff:

| figure | tt, predicted | tt, schematic | ss, predicted | ss, schematic | ff, predicted | ff, schematic |
| --- | --- | --- | --- | --- | --- | --- |
| phase-2 crossover (MHz) | 76 | 69.7 | 64 | 56.9 | 89 | 85.5 |
| phase-1 crossover (MHz) | 194 | 188.8 | 165 | 152.8 | 223 | 228.7 |
| phase-2 margin (deg) | 78.5 | 86.2 | 80.3 | 91.6 | 76.7 | 82.2 |
| phase-1 margin (deg) | 56.6 | 63.3 | 57.6 | 66.1 | 55.5 | 60.7 |
| noise in band (V^2) | 6.64e-10 | 6.61e-10 | | | | |
| gm1 (mS) | 0.427 | 0.461 | 0.367 | 0.376 | 0.492 | 0.562 |

The noise agrees within 0.4 % (flicker is 89 % of it) and the crossovers within 13 %. The phase margins read 5 to 11 deg low in the model, which errs on the safe side. At ff the input pair carries more than its 25 uA, because the CMFB half of the tail takes what the mirrors leave, which the model does not follow.

The settling bench on the same schematic (`signoff sim` of the settling deck with a temporary configuration pointing at the sized netlist, not kept):

| corner | predicted (ns) | schematic (ns) | output CM under clocking (mV) |
| --- | --- | --- | --- |
| tt | 14.70 | 16.80 | +12.5 |
| ss | 17.34 | 23.43 | +9.9 |
| ff | 12.62 | 12.40 | +13.1 |

At ff the hold phase before the step is quiet: the step reads 0.2994 V from -0.148 V, so the phase-1 ringing of the hand design's 1.5 um cascodes is absent. At ss the schematic misses the 22 ns row. Its waveform settles on a single time constant of 3.1 ns after the first 4 ns, against 2.45 ns from the predicted crossover and 2.8 ns from the schematic's own crossover, and the output first moves 24 mV the wrong way at the PH2 edge. A pmos source current of 1.25 times the pair's (so that a fully steered pair leaves the cascode conducting) gave the same 23.4 ns, so slew recovery is not the cause. The missing term is not found yet: the model's settle time is 26 % short at ss, and the sizing goes to layout (the next release step) with that known.

## The hand sizing through the model

`hodac predict design/integrator1/params.toml` beside the sign-off figures of the extracted hand sizing (the sign-off run of `docs/integrator1.md`):

| figure | tt, model | tt, sign-off | error | ss, model | ss, sign-off | error | ff, model | ff, sign-off | error |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| loop gain (dB) | 48.25 | 48.57 | -0.7 % | 45.35 | 46.14 | -1.7 % | 49.88 | 49.95 | -0.1 % |
| settle time (ns) | 9.56 | 9.21 | +3.8 % | 11.69 | 17.33 | -32.5 % | 8.36 | 7.62 | +9.7 % |
| supply current (uA) | 240.0 | 246.7 | -2.7 % | 240.0 | 235.2 | +2.0 % | 240.0 | 257.8 | -6.9 % |
| phase-2 margin (deg) | 60.3 | 75.6 | -20 % | 61.7 | 84.4 | -27 % | 57.7 | 68.9 | -16 % |
| phase-1 margin (deg) | 30.3 | 40.1 | -24 % | 32.7 | 47.8 | -32 % | 28.0 | 35.5 | -21 % |

Three figures miss by more than 25 %:

- The settle time at ss. The model also predicts the hand sizing's pmos cascodes 44 mV under VDSAT at ss and 1.08 V, so the model knows the stack is out of saturation there, but it has no term for a cascode in triode during the step, and the same unexplained ss slowing seen on the tool's schematic above adds to it.
- The phase margins at ss. The model has no phase lead in phase 2 beyond the sampling path, and its phase-1 loop is one pole and two zeros. Against the schematic with the same wiring (`otabench` at tt: 73.0 deg and 39.2 deg) it reads 12.7 deg and 8.9 deg low. The model refuses what the sign-off refuses (the hand sizing's phase-1 margin misses 45 deg at every corner in both), and it refuses more.

The model refuses the hand sizing for its phase-1 margin at every corner, its loop gain at ss (45.35 dB against the 46.5 dB target) and the headroom of its pmos cascodes at ss, and `test_longer_pmos_cascodes_are_refused_for_their_phase_1_margin` refuses the 1.5 um cascode variant of `docs/integrator1.md`.

## Against the hand sizing

| device | hand W / L (um), fingers | hand current (uA) | tool W / L (um), fingers | tool current (uA) |
| --- | --- | --- | --- | --- |
| in | 24 / 0.5, 6 | 45 | 8.9 / 0.35, 2 | 25 |
| tail | 30 / 4, 6 | 45 | 28.5 / 4, 6 | 25 |
| tailc | 12 / 1, 3 | 45 | 6.7 / 1, 2 | 25 |
| psrc | 72 / 1, 12 | 90 | 60.5 / 1, 13 | 50 |
| pcas | 30 / 1, 6 | 45 | 23.6 / 0.5, 5 | 25 |
| ncas | 24 / 1, 6 | 45 | 16.7 / 1.5, 4 | 25 |
| nsink | 30 / 4, 6 | 45 | 28.5 / 4, 6 | 25 |
| bn | 10 / 4, 2 | 15 | 17.1 / 4, 4 | 15 |
| bp | 12 / 1, 2 | 15 | 18.1 / 1, 4 | 15 |
| bnc | 8 / 1, 2 | 15 | 10 / 1.5, 2 | 15 |
| bnc_foot | 1.5 / 2, 1 | 15 | 1.7 / 2, 1 | 15 |
| bpc | 3 / 1, 1 | 15 | 14.2 / 0.5, 3 | 15 |
| bpc_foot | 2 / 1, 1 | 15 | 3.1 / 1, 1 | 15 |
| bcr | 3.7 / 1, 1 | 15 | 4 / 1, 1 | 15 |

The unit is 4 um in both, and the CMFB capacitors are 5.75 um and 4.1 um against 6 um and 4 um. The supply current is 160 uA against 240 uA.

- The input pair carries 25 uA instead of 45 uA at the same gm/ID, in a third of the width at 0.35 um. It has a fifth of the hand pair's gate area, so its Miller capacitance at DC is 58 fF against 205 fF, which gives back the loop gain that the lower current costs. Its offset will be about twice the hand pair's, in proportion to one over the square root of the gate area, which the coefficient and SNDR rows do not see.
- The pmos cascodes are 0.5 um instead of 1 um. This moves the folding-node pole from 264 MHz to 373 MHz and the cascode's zero from 0.86 GHz to 2.4 GHz, which is where the phase-1 margin comes from. They run at gm/ID 14 instead of 9, and the pmos sources at 12 instead of 10, so that both fit between 1.08 V and the output's upper end at ss.
- The nmos cascodes are 1.5 um instead of 1 um, for the gain that the shorter pmos cascodes give up.
- The bias diodes are the main devices scaled to 15 uA at the same length, so they are wider than the hand design's where the main devices carry less current. The pmos cascode diode (bpc) is 14.2 um against 3 um, because the hand design ran it at five times its cascode's density to set the source drop, where the tool sizes the foot for it instead.

## Limits

- The model's settle time is 26 % short at ss on the tool's schematic and 32 % short on the extracted hand sizing, and the cause is not found.
- The phase margins are 5 to 13 deg pessimistic, so the sizing buys more phase-1 margin than it needs.
- The bias network is solved with the main branches at their mirror currents. The CMFB's share of the tail is what the mirrors leave, and at ff the schematic's pair carries 14 % more gm than the model gives.
- The wiring terms (`output_wiring`, `summing_wiring`, `folding_wiring`) come from the extraction of the hand layout.
