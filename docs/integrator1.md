# integrator1, first cut

integrator1 is the first integrator of the column modulator: second order, feed-forward (CIFF), a 3-bit quantiser with 7 DAC unit elements, fs = 20 MHz and OSR = 32, so the band is 312.5 kHz. It is fully differential with bottom-plate sampling, and the DAC is merged into the sampling capacitor. The OTA is a folded cascode with an nmos input pair and a switched-capacitor CMFB. This note gives the hand sizing of the first cut and its sign-off figures. `hodac size cases/column.toml` has since replaced it in `design/integrator1/params.toml`, which `hodac emit` writes into the schematics and the bench decks and the layout script reads through `build/integrator1/params.tcl` (`docs/sizing.md`). The hand sizing is kept in `design/integrator1/first_cut.toml`, and the figures below are of it unless a section says otherwise.

## Operation

In phase 1 each of the 7 unit capacitors of a side samples INP (or INN) on its bottom plate while its top plate is held at VCMI. PH1E opens the top-plate switch before PH1 opens the input switch, so the charge that is kept does not depend on the signal. In phase 2 the top plates join the OTA input through the PH2E gate and the bottom plate of unit k goes to REFP or REFN. A unit's bottom plate reaches a reference through two switches in series, one gated by the phase and one selecting the reference by D[k], so no logic gate sits in the reference path. The positive side selects with the inverse of D[k] and the negative side with D[k], so a high bit puts REFP on the positive side and REFN on the negative side. Each side's charge moves onto its Ci, 14 units, which gives Cs/Ci = 0.5 exactly in units.

The output moves by

    dVout = (Cs/Ci) * (Vin,diff - (REFP - REFN) * (2k - 7) / 7)

differentially in a cycle with k bits high. REFP and REFN are centred on the column common mode VCM, so the phase-2 input common mode of the OTA equals VCMI whatever the input common mode and the supply (DR-4). VCMI and VCMO are separate ports.

The OTA's VOP drives OUTN and its VON drives OUTP, so OUTP rises with INP.

## Ports

| port | direction | nominal | function |
| --- | --- | --- | --- |
| VDD, VSS | supply | 1.2 V, 0 V | core supply and ground |
| INP, INN | input | VCM = 0.6 V | differential column signal |
| OUTP, OUTN | output | VCMO | integrator outputs |
| REFP, REFN | input | 0.8 V, 0.4 V | DAC references, centred on VCM |
| VCMI | input | 0.7 V | OTA input common mode, on the top plates in phase 1 |
| VCMO | input | 0.55 V | output common-mode reference of the CMFB |
| IBIAS | input | 15 uA into the block | bias current from the column bias line |
| D0 to D6 | input | logic | DWA thermometer code, valid before PH2 rises |
| PH1, PH1E, PH2, PH2E | input | logic | non-overlapping phases, the early ones fall first |
| PH1B, PH1EB, PH2B, PH2EB | input | logic | complements |

The bus D[6:0] of the plan is written D0 to D6.

## Capacitors

The unit is a 4 um x 4 um cap_cmim, 16 um^2. The kit's model gives 1.5 fF/um^2 over the area and 40 aF/um of edge, so a unit is 24.6 fF. Cs is 7 units (172.5 fF) and Ci is 14 units (345 fF) on each side.

The coefficient row sets the smallest unit, and the loop gain (Sizing history below) made it larger. The kit's cap_cmim mismatch is 1 % um over the square root of the area, so the coefficient of one side has

    sigma^2 = (1 %)^2 * (1/As + 1/Ai) = (1 %)^2 * (1/112 + 1/224)

with the areas in um^2, which gives sigma = 0.116 % and a predicted 3 sigma of 0.35 %. The target is 0.42 %, below the 0.5 % limit, because a standard deviation from 40 samples exceeds the true one about half the time (DR-7). A 3.35 um unit, the least on the 0.05 um grid, meets it (`hodac size`, docs/sizing.md).

Sampling noise with both phases counted is 4kT/(OSR * Cs) differential in band (second review, case 2), 3.0e-9 V^2 or 55 uV rms at 300 K. The full scale is +-0.4 V differential, and a tone at -3 dBFS has 0.04 V^2, so the kT/C limit on SNR is 71.3 dB. The OTA noise takes a few dB of that, so the 60 dB row has room and the 66 dB stretch row has little.

The CMFB uses two sense capacitors of 6 um x 6 um (54 fF) from the outputs to the control node CMFB and two switched capacitors of 4 um x 4 um (24 fF).

## OTA

The OTA is a folded cascode with an nmos input pair, because a pmos pair does not fit at ss and 1.08 V (its |VGS| is about 0.49 V cold, DR-10). The currents are 90 uA in the tail, 90 uA in each pmos source and 45 uA in each folded branch. The CMFB acts on half of the tail (M0C, 12 um / 1 um), not on the output sinks, so the control node sees 12 um^2 of gate instead of the 240 um^2 of the sinks, and the ro of the controlled device does not load the outputs. VCR is a replica of M0C, and the switched capacitors refresh the voltage between VCR and VCMO onto the sense capacitors, so the output common mode lands on VCMO up to the replica's error, which is the gate voltage that M0C needs less VCR. Every CMFB switch is a transmission gate. An nmos alone barely conducts at ss, -20 C and 1.08 V on these nodes (VCMO, VCR and CMFB at 0.45 V to 0.55 V), so the switched capacitors no longer refreshed VCMO, the output common mode drifted upward by 2 to 4 mV a cycle, and they hung on the outputs and the CMFB net through tens to hundreds of kohm, which left a tail with a time constant of about 6 ns on the settling step (the settling deck of `make crossings` on the extracted layout with nmos-only switches, run of 2026-12-23 with its waveform written out, not kept).

| device | role | W / L (um) | fingers | current |
| --- | --- | --- | --- | --- |
| M1, M2 | input pair | 24 / 0.5 | 6 | 45 uA each |
| M0 | tail, fixed part | 30 / 4 | 6 | 45 uA |
| M0C | tail, CMFB part | 12 / 1 | 3 | 45 uA |
| M3, M4 | pmos sources | 72 / 1 | 12 | 90 uA |
| M5, M6 | pmos cascodes | 30 / 1 | 6 | 45 uA |
| M7, M8 | nmos cascodes | 24 / 1 | 6 | 45 uA |
| M9, M10 | nmos sinks | 30 / 4 | 6 | 45 uA |

The bias network takes IBIAS into a diode (MB1, 10 um / 4 um) that sets the gate of the tail and of the sinks, and mirrors 15 uA into three pmos branches. The cascode gates come from stacked diodes (MB5 on MB6 for the nmos cascodes, MB8 on MB9 for the pmos cascodes), whose foot devices set the drain voltage of the current sources. The foot of the nmos stack (1.5 um / 2 um) was chosen from a sweep of its width at tt, ss and ff during sizing, single ngspice operating points that were not kept. A wider foot starves the sinks of drain voltage, and a narrower one the cascodes.

### Sizing history

The first sizing ran the OTA at 60 uA with 3.5 um unit capacitors and a CMFB share of a quarter of the tail. Four runs changed it:

- Its output common mode sat 32 mV above VCMO at every corner on the schematic. The mirrors put each pmos source and sink at another drain voltage than its diode, so M0C carries whatever current the balance leaves, not its nominal share. Doubling M0C's share halved the gate-voltage error for the same current error, and the replica (MB11) was trimmed.
- On the first extracted layout it settled in 21.87 ns at ss against the 22 ns row. A waveform of that run showed about 2 ns of slewing and then a single time constant of 2.9 ns, so the effective load was about 670 fF against the 370 fF of the first estimate. The extraction put 97 fF of wiring on each output and 51 fF on each summing node.
- We raised every OTA current by 1.5 times at the same current densities, and lengthened the pmos cascodes to 1.5 um. The variants were compared with `signoff sim` of the settling and loopgain benches at ss on schematic netlists of each (not kept). On the schematic at ss the 1.5 times current alone took the settle time from 15.6 ns to 12.0 ns and cost 0.7 dB of loop gain, through the larger Miller capacitance of the wider input pair. The longer cascodes took it further to 9.0 ns and gave back 1.1 dB. A 2 um nmos cascode instead gave 0.7 dB but cost 1.3 ns, and a 0.7 um input pair cost both. Larger unit capacitors (4.5 um) gave 1 dB of loop gain but cost 3 ns of settling.
- The 1.5 um cascodes lowered the folding-node pole, and the loop rang in phase 1, when the OTA holds its output with only Ci in the feedback and the next stage disconnected, so its feedback factor is higher and its load lighter than in phase 2. On the schematic the ringing left the output 0.17 V off at the start of the step at tt and 0.11 V off at ff, which the settling bench did not notice because it only printed the step it reached. The bench now gives no settle time when the step misses 0.3 V by more than 15 mV. Back at 1 um the hold phase is quiet at every corner, 1.2 um still rang at ff, and the loop gain that 1.5 um had bought came back from 4 um unit capacitors (0.6 dB on the schematic at ss, for 1.4 ns of settling).

The 1.5 times sizing needed the OTA script to route other sizes than the first one. Its router now brings every capacitor plate to a metal3 bar, and it was checked clean at the first sizing, the 1.5 times sizing and the latter with smaller CMFB capacitors, and the sign-off run checks the final one. A 2 um nmos cascode of 48 um did not route then. It routes clean since the OTA's rows are packed from the device sizes (Layout).

### Gain

The folded-cascode gain is gm1 * (Rup || Rdown). The design review's runs give nmos gm/gds of only 18 to 27 at ss and 85 C for L of 0.5 um to 2 um, while the kit's pmos devices reach several times that, so the nmos devices and the input pair's ro set the gain. An open-loop ac run of the OTA from the schematic netlist, with the CMFB replaced by a DC model (`make char`, deck `design/integrator1/char/ota_openloop.sp`), gave:

| corner | VDD | A0 | gm1 | gm1/ID1 |
| --- | --- | --- | --- | --- |
| tt, 27 C | 1.2 V | 55.7 dB | 0.86 mS | 17.2 |
| ss, 85 C | 1.2 V | 53.0 dB | 0.71 mS | 14.7 |
| ss, 85 C | 1.08 V | 45.7 dB | 0.69 mS | 14.9 |
| ss, -20 C | 1.08 V | 53.7 dB | 0.91 mS | 20.3 |
| ff, -20 C | 1.32 V | 59.7 dB | 1.06 mS | 19.4 |

The loop-gain row is judged at 1.2 V. In the integrating phase the feedback factor at DC is

    beta = Ci / (Ci + Cs + Cp + Cin)

where Cp is the wiring and switch capacitance of the summing node (54 fF in the extraction) and Cin is the input pair's capacitance at DC. Cin is not the 49 fF of gate capacitance of the operating point: the gate-drain overlap of M1 sees the full DC gain of about 10 from the gate to the folding node, so the Miller effect makes it several times larger. The loopgain bench reads 46.14 dB at ss on the extracted netlist against A0 = 53.0 dB from `make char`, so beta is 0.45, and Cin is about 190 fF, eighteen times the gate-drain overlap of the 24 um pair (about 10.6 fF, scaled from the 7.1 fF that an operating point of the 16 um pair of the first sizing gave). At 1.08 V and 85 C the pmos stack runs short of headroom and the gain falls to 45.7 dB, which does not bind a row but does set the static leak of the integrator at that corner.

### Settling

The effective load in phase 2 is the next stage's sampling capacitor (100 fF) and the adder capacitor (50 fF) with 10 fF of wiring, which the benches attach as real switched capacitors (second review, case 1), the CMFB sense and switched capacitors (78 fF), Ci in series with Cs, Cp and Cin, the drain junctions and the extracted wiring of the output (about 97 fF). The hand estimate of the first sizing (370 fF) left the wiring out and came to half the 670 fF that the waveform showed. With that load the closed-loop time constant at tt is

    tau = CL,eff / (beta * gm1) = 670 fF / (0.5 * 0.86 mS) = 1.6 ns

with beta near 0.5 at the crossing frequency, where the Miller gain is small. 0.1 % takes 6.9 tau = 11 ns, plus the slewing, against 9.2 ns from the settling bench at tt (Results below), so the estimate is pessimistic by about a fifth but not by a factor of two.

The first differential error at the OTA input is about beta times the 0.3 V output step, beyond the input pair's linear range, so the output first slews on the 90 uA tail.

#### Steps that end near the common mode

The settling bench's sign-off step runs from -0.15 V to +0.15 V, so its outputs end 75 mV either side of the output common mode. A 0.3 V step that ends at 0 V leaves both outputs at the common mode (0.537 V to 0.544 V at ss, -20 C and 1.08 V in the settling runs of `make crossings` behind `docs/crossings.md`), where both devices of a transmission gate that passes it are near threshold: the nmos has about 0.54 V of VGS with 0.54 V of source-bulk voltage, and the pmos the same VSG and bulk-source voltage. Two sets of such gates hang on the outputs in phase 2, the CMFB gates that join the switched capacitors to the outputs (MS3, MS4, MS8, MS9) and the next stage's and the adder's sampling gates. Through their resistance the switched capacitors and the load settle after the OTA's own loop, and the differential output carries that tail. With those gates at the size of the other CMFB gates (1 um / 2 um) and of the top-plate gates (2 um / 4 um), the extracted block settled a step from +0.3 V to 0 V in 24.55 ns and one from -0.3 V to 0 V in 25.18 ns at that corner, against 22 ns (`signoff sim` at ss_cold_1v08 of the crossings configuration with the step parameters of commit 298ef47, on the layout of commit b2a4d82, 2026-12-24).

The CMFB gates on the outputs (`sw_cmo`) are therefore 2 um / 4 um, and **the next stage and the adder must each sample integrator1's outputs through transmission gates of at least 4 um nmos and 8 um pmos, 0.13 um long** (`sw_load` in `design/integrator1/params.toml`). The benches keep that load: `common.inc` draws it for the deck benches, and the loopgain and stability benches read the same sizes. The other CMFB gates stay at 1 um / 2 um, because their charge injection lands on the CMFB net, which sets the output common mode: with every CMFB gate at 2 um / 4 um the clocked output common mode moved down by 8 to 12 mV, to -21.8 mV at ff, 85 C, 1.08 V (a scratch copy of this tree, `signoff sim` of the settling bench of the crossings configuration, not kept), while the gates on the outputs alone left it within -12.4 mV to +11.6 mV (`docs/crossings.md`).

The settling bench (`design/integrator1/benches/settling.sp`) holds a state v_hold (-0.15 V unless set) for 15 cycles and steps 0.3 V to v_end, and `make crossings` also runs it at ss, -20 C and 1.08 V from held states of +0.3, +0.15, 0 and -0.3 V, up and down (`docs/crossings.md`, rows `settling_to_zero`, `settling_from_zero` and `settling_down`). With these gates the steps to 0 V settle in 19.82 ns from +0.3 V and 20.23 ns from -0.3 V, the steps from 0 V in 17.28 ns and 16.77 ns, the step from +0.15 V in 17.65 ns and the sign-off step in 17.86 ns, all inside 22 ns.

### Stability

The stability bench (`hodac/backend/stability.py`, a command bench beside loopgain) breaks the differential loop at the input-pair gates and the common-mode loop at the gates on the CMFB net, and injects a voltage and a current at each break as the loopgain bench does. It sweeps 10 kHz to 10 GHz at 40 points a decade in both clock phases: phase 2 with the next-stage load switched in, and phase 1 with PH1 and PH1E high, Ci alone in the feedback and the load behind the open PH2 gates. It prints the phase margin, the unity-gain frequency and the gain margin of each loop in each phase, and four rows of `signoff/integrator1.toml` hold each phase margin at 45 degrees or more.

The sign-off run of the stability bench on the extracted netlist (`signoff run signoff/integrator1.toml --only spec` at commit ef19e9c) gave:

| loop, phase | tt (1.2 V, 27 C) | ss (1.08 V, 85 C) | ff (1.32 V, -20 C) |
| --- | --- | --- | --- |
| differential, phase 2 | 75.6 deg, 103 MHz, 18.1 dB | 84.4 deg, 86 MHz, 16.8 dB | 68.9 deg, 124 MHz, 18.4 dB |
| differential, phase 1 | 40.1 deg, 231 MHz, 9.3 dB | 47.8 deg, 181 MHz, 11.1 dB | 35.5 deg, 275 MHz, 8.1 dB |
| common mode, phase 2 | 82.5 deg, 39 MHz, 28.9 dB | 86.7 deg, 29 MHz, 29.2 dB | 80.7 deg, 47 MHz, 28.7 dB |
| common mode, phase 1 | 81.3 deg, 74 MHz, 28.7 dB | 89.6 deg, 53 MHz, 29.1 dB | 79.0 deg, 89 MHz, 28.1 dB |

Each cell gives the phase margin, the unity-gain frequency and the gain margin.

Phase 1 is the weak phase. There the feedback factor is about 0.77 against 0.5 in phase 2 and the next-stage load is gone, so the crossover is about twice as high and meets the folding-node pole. The hand sizing reads 40.1 degrees there at tt on the extracted netlist, so the phase-1 row stands in `signoff/pending` until a sizing meets it.

The schematic lacks the wiring that the extraction puts on the outputs (93.8 fF and 103.0 fF), the summing nodes (53.6 fF and 55.8 fF) and the folding nodes (52.2 fF and 48.7 fF), and the output wiring steadies phase 1. `make netlists` therefore also writes `build/integrator1/integrator1_wired.spice`, the schematic with 98 fF on each output, 55 fF on each summing node and 50 fF on each folding node (`output_wiring`, `summing_wiring` and `folding_wiring` of `[load]`), for schematic runs of the benches. The stability bench on each netlist, with the sign-off corner's models, temperature and supply:

| netlist | tt, phase 2 | tt, phase 1 | ff, phase 2 | ff, phase 1 |
| --- | --- | --- | --- | --- |
| schematic | 73.2 deg, 150 MHz | 17.7 deg, 422 MHz | 64.2 deg, 179 MHz | 11.2 deg, 510 MHz |
| schematic with the output and summing wiring | 75.9 deg, 109 MHz | 42.5 deg, 246 MHz | 69.5 deg, 132 MHz | 37.7 deg, 295 MHz |
| schematic with the folding wiring as well | 73.0 deg, 107 MHz | 39.2 deg, 234 MHz | | |
| extracted (sign-off run) | 75.6 deg, 103 MHz | 40.1 deg, 231 MHz | | |

The schematic runs are `python -m hodac.backend.stability --netlist NETLIST --header HEADER` with the sign-off header of each corner. With the output and summing wiring the schematic lies within 2.4 degrees of the extracted block in phase 1, where without it the schematic nearly oscillates, and with the folding wiring as well within 2.6 degrees in both phases (`python -m hodac.backend.otabench design/integrator1/params.toml --corner tt`).

The phase-1 figure was compared once with the ringing of the settling bench's own waveform. The sign-off settling deck at ff (1.32 V, -20 C) was run on the extracted netlist with its differential output written out, and `python -m hodac.backend.ringing vod.txt 400.5` fits the ringing from 0.5 ns to 10 ns after the PH1 edge at 400.5 ns as a damped sinusoid (zeta 0.329, 330 MHz, 0.03 mV rms residual on a 24 mV envelope). The two-pole loop with those closed-loop poles has a phase margin of 36.25 degrees, against 35.54 degrees from the stability bench at the same corner and supply, 0.71 degrees apart. At tt the fit gives 42.50 degrees against 40.14 degrees. Other fit windows move the fitted figure by under 0.7 degrees. The crossovers differ more (314 MHz against 275 MHz at ff), because the real loop has more than two poles, while the closed-loop peaks of the bench's own loop and of the fit lie within 2 % (316 MHz and 309 MHz).

### Drift

On the extracted netlist the integrator's state climbs at every clock period even with a balanced input. `docs/drift.py` runs 12 clock periods of the extracted block from the sign-off settling deck with code 4 and an input of 57.14 mV, so that the ideal step is zero, and reads OUTP - OUTN at the end of each phase 2, then repeats the run with the netlist edited to remove one cause at a time (`python docs/drift.py run --decks DECKS --cycles 12 --corner CORNER --edit EDIT`):

| mV of output a period | tt, 1.2 V | ss, 1.08 V | ff, 1.32 V |
| --- | --- | --- | --- |
| as extracted | 1.337 | 1.192 | 1.439 |
| OTA offset cancelled (`--edit offset=`) | 0.864 | 0.776 | 0.969 |
| offset cancelled and the bottom-plate strays to TP and XP removed | 0.109 | 0.112 | 0.130 |
| the PH1 coupling to XP removed (`--edit no-ph1-xp`) | 1.363 | 1.236 | 1.486 |

Two causes make up nine tenths of it:

- The extracted OTA has an input offset of 0.86 mV (0.898 mV between the input-pair gates in the DC loopgain deck, `python docs/drift.py offset`). It comes from the resistance of the extracted wiring, mostly in the tail (0.48 mV), the VBP gate line (0.23 mV) and IBIAS (0.19 mV), and goes to 0.1 uV with every wiring resistor set to 1 mohm. It moves the state by (Cs + stray)/Ci times the offset, 0.42 mV to 0.47 mV a period, and acts as a constant input offset of about 1 mV.
- The bottom plates of the seven DAC units couple unequally to TP and XP: 0.46 fF for unit 0, 0.59 fF to 0.62 fF for units 1 to 5 and 1.07 fF for unit 6, the same on the minus side (`python docs/drift.py weights`). Unit 6 is about 1.7 % heavy and unit 0 0.8 % light. This part depends on the code (0.97, 1.10, 1.34 and 1.50 mV at tt for codes 1, 2, 4 and 6, each the offset part plus the predicted unit term within 0.05 mV) and not on the input level (1.338 mV for the mean of steps at +-40 mV against 1.340 mV balanced). It is DAC element mismatch, which DWA should shape to first order, so it is not an offset. That is inferred, not simulated, because the sndr bench is not built.

The PH1 coupling causes the dip of 11.6 mV at tt (9.5 mV at ss, 14.1 mV at ff) through phase 1 and nothing of the climb: removing its 3.15 fF takes the dip to 1.2 mV and raises the step by 0.03 mV to 0.05 mV. A clock period of 100 ns instead of 50 ns gives 1.344 mV against 1.345 mV, so no leak takes part, and ideal DAC switches leave the step at 1.343 mV. Started from -150 mV of state, as the settling bench starts, the finite gain adds a state-dependent part and the step reads 1.50 mV to 1.94 mV, which is the 1.3 mV to 2.5 mV seen before. The schematic gives 0.13 mV at tt from that state and exactly 0 from a zero state.

The same runs show two more weak spots. Under clocking the output common mode settles 25.5 mV (tt), 10.6 mV (ss) and 36.6 mV (ff) above VCMO at the end of phase 2, against +3 mV on the schematic, while the output_cm row, read at DC by the loopgain bench, gives +1.7, -7.3 and +6.3 mV, so a clocked reading would miss the 20 mV bound at tt and ff. The settling bench now prints that figure at the PH2E fall of its last clocked cycle (`ocm_clocked_mv`), where the next stage samples, and the row `output_cm_clocked` holds it within 20 mV of VCMO. On the extracted hand sizing it reads 25.6 mV at tt, 14.7 mV at ss and 36.6 mV at ff (`signoff sim signoff/integrator1.toml settling` at each corner, commit a336d5c with the bench change), so the row stands in `signoff/pending`. And the extracted stray from XP to OUTP is 10.8 fF against 14.1 fF from XN to OUTN, so Ci differs by about 0.9 % between the two sides.

### Current

The supply carries the two pmos sources (180 uA), the three pmos bias branches (45 uA) and the pmos cascode bias branch (15 uA), 240 uA in all. The switches and the D inverters draw only dynamic current, and IBIAS comes from its own source. The current bench reads 246.7 uA at tt.

### Headroom

From `make char`:

| corner | VDD | tail | sink drain | folding node | output CM |
| --- | --- | --- | --- | --- | --- |
| tt, 27 C | 1.2 V | 0.34 V | 0.25 V | 0.89 V | 0.55 V |
| ss, 85 C | 1.08 V | 0.33 V | 0.29 V | 0.78 V | 0.55 V |
| ss, -20 C | 1.08 V | 0.28 V | 0.21 V | 0.81 V | 0.55 V |
| ff, -20 C | 1.32 V | 0.36 V | 0.22 V | 1.02 V | 0.55 V |

VCMI = 0.7 V leaves the tail at least 0.27 V at ss and -20 C, where the input pair's VGS is largest. VCMO = 0.55 V was placed between the nmos and pmos stacks: at 0.5 V the nmos cascodes leave saturation at 85 C, and at 0.6 V the pmos cascodes do at 1.08 V.

The replica's error (the gate voltage that M0C needs less VCR) is -1.6 mV to +10.0 mV over the five points of `make char`, largest at ff. The extraction moves the output common mode down by a few mV more (Results below).

## Switches

| switches | kind | nmos W | pmos W |
| --- | --- | --- | --- |
| input, one per unit | transmission gate on PH1 | 1 um | 2 um |
| reference, two in series per path | pmos to REFP, nmos to REFN | 1 um | 2 um |
| top plate to VCMI and to the OTA input | transmission gate on PH1E, PH2E | 2 um | 4 um |
| CMFB, to VCMO, VCR and the CMFB net | transmission gate on PH1 or PH2 | 0.5 um (tool's sizing 1 um) | 1 um (tool's sizing 2 um) |
| CMFB, to the outputs (MS3, MS4, MS8, MS9) | transmission gate on PH2 | 0.5 um (tool's sizing 2 um) | 1 um (tool's sizing 4 um) |
| D inverter | | 0.5 um | 1 um |
| next stage and adder, on each output (the benches' load, not drawn here) | transmission gate on PH2, reset to VCMO on PH1 | 2 um (tool's sizing 4 um) | 4 um (tool's sizing 8 um) |

All are 0.13 um long. The top-plate nodes sit at 0.7 V, where an nmos switch alone is nearly off at ss and -20 C, so they are transmission gates. REFP (0.8 V) and REFN (0.4 V) are each passed by the device type that stays on at that level.

## Layout

`make layout` runs `design/integrator1/layout.tcl` in Magic, which sources the parameter file and the scripts beside it and writes `build/integrator1/integrator1.gds`. Every device comes from Magic's sg13g2 generators, and no kit cell is used. At the hand sizing (`first_cut.toml`) the block is 44.35 um wide and 289.14 um tall. The capacitor array sets the width, and the 40 um stretch row is missed by 4.35 um. From the bottom up the block holds the supply rails, the 7 DAC slices (each 30.3 um x 6.42 um on a 7.0 um pitch), the capacitor array (43.7 um x 56.0 um), the metal3 bars that join the summing nodes and the outputs, the two top-plate switch cells and the OTA (37.9 um x 166.9 um).

| script | draws |
| --- | --- |
| `layout.tcl` | floorplan, routing between cells, ports, GDS |
| `layout_base.tcl` | drawing helpers and device placement through `magic::gencell` |
| `layout_ota.tcl` | the OTA with its bias and CMFB (`ota`) |
| `layout_dac.tcl` | `dac_unit` and `dac_slice` |
| `layout_array.tcl` | the capacitor array |
| `layout_switch.tcl` | one side's top-plate gates (MT1 to MT4), placed twice |

The capacitor array has 8 columns of 9 units, `VSS XP TP XP | XN TN XN VSS` from left to right. On each side Cs and Ci share a centroid, and the N half mirrors the P half. The outer columns and the bottom row are dummies with both plates on VSS. Each unit of the top row has both plates on its column's net and carries the column's top plate down to metal5, so it is a shorted dummy that adds its plate parasitic to that node. LVS drops every shorted dummy. Each sampling unit's bottom plate runs on its own metal4 track to its slice. The two sides meet in one place only, which holds the XP-XN coupling to 5.1 fF.

The array script draws Ci = k Cs for any even k, with k integrating columns a side split evenly around the sampling column. At k = 4 the columns are `VSS XP XP TP XP XP | XN XN TN XN XN VSS` and the array is 65.7 um wide, and the OTA widens with it, so the block is 66.35 um wide. Any other ratio stops the layout with an error that names it.

The clock lines to the OTA run under the VSS dummy column, with a metal4 VSS line between them and the input and reference buses.

The top-plate switch controls (PH1E, PH2E, PH1EB, PH2EB) and VCMI run on metal3 from the P-side switch to the right edge, 1.9 um above the XN bar, which is the top one of the four. Without a shield PH2E coupled 0.69 fF to XN and 0.09 fF to XP, and its rising edge added about 2.6 mV to the differential step that the settling bench reads (0.2998 V against 0.2972 V at tt). A VSS line on metal3 now runs between the bars and the switch controls, tied to the switches' VSS rail at its left end. It adds 1.3 fF to XN. The extracted coupling of each clock line to XP and XN, from the RC extraction of the sign-off run (`python -m hodac.backend.coupling NETLIST`, which is also the `coupling` bench of the row `clock_coupling`):

| clock | 81.27 um block (68bb42d) | tool sizing, no shield (2e39896) | with the shield | 2 um / 4 um CMFB gates on the outputs (this layout) |
| --- | --- | --- | --- | --- |
| PH1 | 3.146, 0.014 fF | 0.101, 0.094 fF | 0.101, 0.094 fF | 0.367, 0.083 fF |
| PH1B | 0, 0 | 0, 0 | 0, 0 | 0.002, 0 fF |
| PH1E | 0.088, 0.093 fF | 0.052, 0.092 fF | 0.052, 0.092 fF | 0.052, 0.092 fF |
| PH1EB | 0.074, 0.067 fF | 0.034, 0.065 fF | 0.034, 0.065 fF | 0.034, 0.065 fF |
| PH2 | 0.073, 0.034 fF | 0.088, 0.130 fF | 0.088, 0.130 fF | 0.116, 0.150 fF |
| PH2B | 0.002, 0 fF | 0.003, 0 fF | 0.003, 0 fF | 0.003, 0 fF |
| PH2E | 0.128, 0.497 fF | 0.086, 0.686 fF | 0.082, 0.133 fF | 0.082, 0.133 fF |
| PH2EB | 0.119, 0.110 fF | 0.073, 0.107 fF | 0.073, 0.107 fF | 0.073, 0.107 fF |
| largest difference | 3.132 fF (PH1) | 0.600 fF (PH2E) | 0.051 fF (PH2E) | 0.284 fF (PH1) |

The first column comes from `signoff run --only pex` on a checkout of 68bb42d, the second from `signoff sim ... settling --corner tt` at 2e39896, the third from `signoff run` on the shielded layout with 1 um / 2 um CMFB gates on the outputs and the fourth from `signoff run signoff/integrator1.toml` on this layout (2026-12-24). With the wider CMFB gates on the outputs PH1 couples 0.367 fF to XP against 0.101 fF before; where in the layout that coupling lies was not traced. The row holds the largest difference to 0.5 fF, and the planted fault `clock_shield` (the shield left out) must fail it. One reading was checked by a second computation, a sum of the PH2E to XN capacitors of the extracted netlist with awk (4 x 0.1714 fF = 0.686 fF), and `tests/test_coupling.py` compares the script with the charge that ngspice moves through a held XN when PH2E steps by 1 V.

Two asymmetries larger than the clock couplings remain in the extraction of the tool's sizing. OUTN couples 16.5 fF to XN and OUTP 8.4 fF to XP, so the two halves of Ci differ by about 3 %, and OUTN couples 9.2 fF to the CMFB net against 1.9 fF from OUTP, so the common-mode sense leans towards OUTN. Neither is fixed in this layout.

The generators needed some care:

- The width of `magic::gencell` is per finger.
- At full coverage the source and drain via strips end 0.15 um from the gate contact's metal2 (rule M2.b), so the OTA script shortens them, and the 0.5 um switches get their own pads.
- With several fingers and separate gates, the gate pads of neighbouring fingers stand 0.08 um apart (metal1 needs 0.18 um), so the slices and top-plate switches use one-finger devices.
- Magic drops an instance placed exactly on an identical one, so the OTA script checks that every instance survives placement, and before it places the OTA again at a larger width it moves every instance back to its own spot in the staging column. The CMFB switches are identical cells, and one moved onto the spot that another still held from the last placement was lost.
- `upsidedown` turns a cell over from where it stands, so a placement that is drawn again keeps a note of the pmos devices it has turned.
- Magic's own rules keep via4 0.81 um from a MIM (its MIM.i), which the kit's KLayout deck does not check. The array keeps it, at 3.6 um of height.
- A 0.2 um via whose centre falls between two points of the 5 nm grid loses 5 nm when its edges are snapped one by one. Magic writes no cut to GDS for a via that small, but its own database still holds the via, so only an extraction of the GDS shows the open. The helpers snap a via's centre before they draw it, and the OTA script snaps its strap rows, gate stubs and capacitor tabs. At the tool's sizing of `cases/column.toml` (tailc 8.1 um in two fingers, so the drain strap stood 1.0125 um above the channel) this had left both drains of M0C off TAIL.
- In batch mode (`-dnull`) `magic::gencell` needs a box to be set first, and `port NAME make` hung at full load, so the scripts make ports with `select area label` and `port make`.

### OTA

The OTA is drawn as wide as the array right of the slice buses (38.2 um), and its rows are packed from the sizes of the generated devices. The groups below are taken in order, the nmos side from the bottom edge up to the channel and the pmos side from the channel up. A group joins the row before it where that row has room, starts a row where it fits one, and is broken into its members where it does not.

| side | groups, in order |
| --- | --- |
| nmos | M0; M9 M10; MB2 MB1 MB7; M0C MB11 MB5 MB6; M7, the input pair, M8; MS1 MS2 MS3 MS5 and MS6 MS7 MS8 MS10 |
| pmos | MS4 MS11 MS12 MS13 and MS9 MS14 MS15 MS16; M3 M4; M5 M6; CS1 CS2; CC1 CC2; MB9 MB8 MB10 MB3 MB4 |

Pairs that do not fit side by side at the hand sizing (M9 and M10, M3 and M4) sit in neighbouring rows. The pmos CMFB switches take the pmos row next to the channel, so the stubs of their gates (PH1B, PH2B) and of the switched nodes run one row. From a row further up, each gate stub runs beside a switched-node stub for about 30 um, and that clock coupling on CMAP, CMBP and CMFB moves the clocked output common mode by tens of mV. The input pair is interdigitated (A B B A, with half of in_ng fingers a unit). The CMFB sense capacitors sit on the pmos side, because the input nets may not pass under a capacitor of another net, and above the input pair they closed every column. A 1.2 um p+ ring on VSS runs round the OTA, with p+ strips between its nmos rows and n+ well ties between its pmos rows. The well ties keep every p+ diffusion within the 20 um of rule LU.a, and each has its own VDD stub. The top-plate switches have their own ring.

Every device terminal is a metal3 bar, and a vertical metal4 stub on a 0.45 um grid joins it to its net's track in the channel or to a supply rail. The router plans every stub before it draws one:

- Stubs with the fewest columns go first. Each takes the free column that the stubs still waiting want least, and a stub that finds none starts the next pass at the front.
- A device's slot is widened until its bars hold two columns for each of its nets.
- VIP and VIN keep two pitches from the clock stubs, and among free columns the router takes the one that runs least beside an input.
- When no pass routes, the OTA is placed again with rows 2 um wider, up to ten times, and the Magic log names each stub that failed.

The four signal ports drop on metal4 from the channel to the bottom edge, where the bars above the array meet them. `layout.tcl` hands the OTA the columns that its own metal4 below the cell takes (the integrating tracks, the strap vias and the switches' summing and top-plate stacks), and the drops keep clear of them. Drops of two nets keep two pitches apart, since they are 0.3 um wide below the cell. VIP takes the OTA's left margin and VIN its right, beside their array columns and away from the stubs.

We drew four sizings: the hand sizing (`first_cut.toml`), an earlier tool sizing (`tests/cases/layout/column_sized.toml`), the hand sizing with a 48 um / 2 um nmos cascode, and the current tool sizing in `params.toml` (also kept as `tests/cases/layout/column_resized.toml`). All but the current one route at the first width. The current one routes on the fourth placement, with rows 6 um wider, and sets the block's width, and at k = 4 it routes at the first width. DRC and LVS pass on all of them, and on the hand, the earlier and the current tool sizing at k = 4 (`signoff run --only drc,lvs` on a copy of the project for each, with its views emitted from its params file).

| sizing | block |
| --- | --- |
| hand | 44.35 um x 289.14 um |
| earlier tool sizing | 44.35 um x 293.45 um |
| 48 um / 2 um cascode | 44.35 um x 306.49 um |
| current tool sizing | 46.01 um x 288.70 um |

`tests/test_layout_ota.py` draws each of these sizings at k = 2 and fails when the generator stops or writes no GDS. Whether the drawn block matches its schematic is left to the sign-off's LVS, which caught the missing via2 of the tailc drain.

The wiring capacitance of each net, summed over the extracted netlist of the hand sizing (`signoff run signoff/integrator1.toml --only pex`), against that of the 81.27 um layout:

| net | 44.35 um block | 81.27 um block |
| --- | --- | --- |
| XP, XN | 51.9 fF, 54.4 fF | 53.6 fF, 55.8 fF |
| OUTP, OUTN | 119.6 fF, 110.1 fF | 93.8 fF, 103.0 fF |
| FN, FP | 55.8 fF, 43.6 fF | 52.2 fF, 48.7 fF |
| TP, TN | 18.0 fF, 17.8 fF | 17.9 fF, 17.9 fF |
| XP to XN | 5.4 fF | 5.1 fF |
| PH1 to XP, XN | 0.18 fF, 0.27 fF | 3.15 fF, 0.01 fF |

The PH1 stub that ran beside the VIP drop is gone. The couplings of every clock line at the tool's sizing are in the table of the Layout section above. The outputs carry more wiring, because their drops now pass eight nmos rows. The wiring loads in `design/integrator1/params.toml` and the Results below are those of the 81.27 um layout.

## Results

`signoff run signoff/integrator1.toml` on the RC-extracted netlist of the layout, from `.ci/run` on a clean clone (run of 2026-12-21 on 8 cores, SIGNOFF OPEN with sndr and coefficient pending):

| row | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| loop_gain (at 1.2 V) | >= 45 dB | 48.57 dB | 46.14 dB | 49.95 dB |
| settling | <= 22 ns | 9.21 ns | 17.33 ns | 7.62 ns |
| ota_current | <= 350 uA | 246.7 uA | 235.2 uA | 257.8 uA |
| input_cm | -20 to 20 mV | 0 mV | 0 mV | 0 mV |
| output_cm | -20 to 20 mV | +1.7 mV | -7.3 mV | +6.3 mV |
| width (stretch) | <= 40 um | 81.27 um | | |
| sndr, sndr_stretch | >= 60 dB, >= 66 dB | bench not built | | |
| coefficient | <= 0.5 % | bench not built | | |

DRC, LVS (159 devices, 26 ports) and extraction pass, and both planted faults are caught: a short of the CMFB net to CMBP fails LVS, and a column pitch that puts the MIM plates 0.5 um apart fails DRC (MIM.b). The run took 6 s for DRC, 1 s for LVS, 3 s for extraction, 317 s for the benches at three corners and 8 s for the faults, and the whole `.ci/run` 6 min 44 s.

The loopgain bench's figure was checked once against a second simulation: on the schematic of the first sizing at tt, an open-loop ac run of the OTA at the same operating point gave A0 = 54.96 dB, and with the DC feedback factor 0.497 (Miller capacitance included) A0 * beta is 48.88 dB, equal to the probe's reading. `tests/test_loopgain.py` holds the script to 20 log(A0 beta) within 0.5 dB on an ideal network at two gains. With the network's output pole moved from near 240 kHz to near 40 kHz the reading at 3 kHz stays within 0.1 dB (`test_pole_near_40_khz_is_read_at_3_khz`), and with the pole near 12 kHz, where the gain falls 1.8 dB from 3 kHz to 9.49 kHz, the read-out is rejected as off the plateau (`test_gain_falling_off_the_plateau_is_rejected`). The current was checked against the bias currents (240 uA from the mirror ratios against 246.7 uA) and the settle time against the closed-loop time constant (Settling above).

In this run the input_cm row read the loopgain bench, which holds the OTA inputs at VCMI through its DC paths, so it read 0 by construction. It now reads the settling bench (Common mode under clocking, below). The output common mode is the check of the CMFB and its replica. The loopgain bench needs the supply of the row (1.2 V) for the loop gain and the corner's own supply for the common-mode rows, so it runs twice at ss and ff.

### Common mode under clocking

The settling bench reads the OTA input common mode on the extracted netlist at the PH2E fall of cycle 15 (row `input_cm`) and 2 ns into the phase 1 that follows (row `input_cm_ph1`), each against VCMI. Charge balance on the sampling capacitors sets it. In phase 1 Cs holds VCMI - VCM and its top-plate wiring Ctop holds VCMI, and in phase 2 both join the summing node with the bottom plates at the reference centre, so in steady state

    V(X, cm) = VCMI + a ((REFP + REFN)/2 - VCM),   a = Cs / (Cs + Ctop)

With Cs about 117 fF and Ctop 18 fF (the extracted TP wiring), a = 0.87. At the nominal operating point the reference centre equals VCM, and what remains is the clock feedthrough and the charge injection of the switches.

`signoff run signoff/integrator1.toml` on this layout (tool's sizing, RC extraction):

| corner | input_cm (PH2E fall) | input_cm_ph1 (2 ns into phase 1) | step before the settle time |
| --- | --- | --- | --- |
| tt | +0.35 mV | +8.66 mV | 0.2972 V from -0.1418 V |
| ss | +0.01 mV | +6.94 mV | 0.2968 V from -0.1415 V |
| ff | +0.65 mV | +11.94 mV | 0.2969 V from -0.1404 V |

Early in phase 1 the summing nodes still carry the kick of the PH1 edges and the CMFB switching, and they return by the end of phase 2.

Two runs of a temporary configuration at tt (`signoff sim ... settling`, not kept) show that the row can fail. With REFP and REFN both 50 mV higher it read +42.8 mV at the PH2E fall and +48.7 mV in phase 1 (the formula gives +43.3 mV), and with the column common mode at 0.7 V it read -84.5 mV and -71.6 mV (formula -86.6 mV). The second case is the crossing of DR-4, where the pair must work with its input common mode 87 mV off VCMI, so the crossings configuration carries no input_cm row.

### Simulation

The extracted netlist has about 2,000 resistors and 3,900 capacitors, and ngspice's default sparse solver spent 57 s of a 70 s run of two clock periods in factoring the matrix. The KLU solver (`options = "klu"` in the sign-off configuration) ran the same two periods in 13 s, with the supply current equal to 1 nA and the output equal to 7 uV. A 256-cycle transient of the extracted integrator of the first sizing at tt, on one thread with KLU, took 30.0 min, and 10.4 min with a capacitance-only extraction of the same layout. The sndr bench needs 4096 cycles after its warm-up, so at this netlist size it cannot fit signoff's 30 min run limit, and its netlist, step and length have to be settled first.

The extraction ties some pieces of VSS, VDD and a few other nets through resistors of up to 5e14 ohm. In the loopgain bench ngspice then sometimes warns of a singular matrix at some such piece and solves the operating point by gmin stepping, and which piece it names changes between two extractions of the same layout. The loopgain script reports the warning and does not fail on it, because the point it reaches must still pass the script's own checks (every node within the supplies, the DC paths carrying no current, the differential output near zero and a flat loop gain around the read-out). It fails when source stepping fails too, which a node on capacitors alone causes (`tests/test_loopgain.py`).

The settling bench's first operating point used to fall back to ngspice's transient operating point after gmin and source stepping failed. The cause is the Newton iteration limit. At the bench's reltol of 1e-5 the operating point of the RC-extracted block needs 1584 iterations at tt, about 110 at ss and 180 at ff (counted with `rusage` on the bench's deck with `itl1` raised), against ngspice's default of 100. With reltol at 1e-4 it needs 75, the schematic 36 and the extraction with its resistors merged 34, so the resistor network and the tight tolerance together are what slow it. The transient fallback drops the `.ic`, so the summing nodes started 88 mV under VCMI and came back over several cycles. The deck now sets `itl1=5000`, and at the sign-off corners the operating point converges with every `.ic` met (the summing nodes at VCMI, the output at zero), and at tt the settle time moved from 14.370 ns to 14.371 ns and the clocked output common mode from 4.46 mV to 4.52 mV. At ss, -20 C and 1.08 V (`make crossings`) gmin and source stepping still fail and the transient operating point is used, so the `.ic` is dropped there and the 15 hold cycles before the step bring the summing nodes and the CMFB back (step 0.291 V, `signoff sim signoff/integrator1-crossings.toml settling --corner ss_cold_1v08` of 2026-12-24, whose log shows the fallback).

The step's precondition reaches -0.141 V at tt instead of the intended -0.15 V. It is the extracted coupling capacitors, not a floating node or an `.ic` that misses a net's pieces. Three-cycle runs of the same deck from the converged operating point gave, after the first transfer, -0.1496 V on the schematic, -0.1457 V on the extraction, -0.1511 V on the extraction without its coupling capacitors and -0.1440 V on the extraction with its resistors merged. The coupling of the outputs to the summing nodes (8.4 fF and 16.5 fF) adds to Ci, and the extraction then drifts by about 1.5 mV, 0.7 mV and less in the hold cycles that follow, against 0.12 mV a cycle on the schematic. The step itself reads 0.2972 V at tt, inside its 15 mV guard, and the settle time is measured from wherever the step starts.

## What is not in the first cut

The sizing rests on the hand calculation and short ngspice runs of the schematic and the extracted netlist, not on the tool's gm/ID tables (`docs/devices.md`), which were built after it. The sndr and coefficient benches, the noise benches, the input-pair fault and the guard-ring rule are later work, and each has its row in `signoff/pending`. The crossings of the specification ranges and the input common mode 0.1 V off nominal are run by `make crossings` outside CI (`docs/crossings.md`), and there every row holds on the tool's sizing, the `settling_to_zero` row with the least room (20.23 ns for the step from -0.3 V to 0 V at ss, -20 C, 1.08 V). The width stretch row is missed by 6.01 um on the tool's sizing, whose OTA routes only with rows 6 um wider and sets the width, and by 4.35 um on the hand sizing, where the capacitor array (43.7 um) sets it. Both stretch rows stand in `signoff/pending` as `hodac:stretch:width` and `hodac:stretch:sndr`.
