# integrator1, first cut

integrator1 is the first integrator of the column modulator: second order, feed-forward (CIFF), a 3-bit quantiser with 7 DAC unit elements, fs = 20 MHz and OSR = 32, so the band is 312.5 kHz. It is fully differential with bottom-plate sampling, and the DAC is merged into the sampling capacitor. The OTA is a folded cascode with an nmos input pair and a switched-capacitor CMFB. This note gives the hand sizing of the first cut, which `hodac size` will replace. Every value lives in `design/integrator1/params.toml`, which the schematics (through `build/integrator1/params.tcl`) and the layout script both read.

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

The unit is a 3.5 um x 3.5 um cap_cmim, 12.25 um^2. The kit's model gives 1.5 fF/um^2 over the area and 40 aF/um of edge, so a unit is 18.9 fF. Cs is 7 units (132.6 fF) and Ci is 14 units (265.2 fF) on each side.

The unit is set by the coefficient row, not by noise. The kit's cap_cmim mismatch is 1 % um over the square root of the area, so the coefficient of one side has

    sigma^2 = (1 %)^2 * (1/As + 1/Ai) = (1 %)^2 * (1/85.75 + 1/171.5)

with the areas in um^2, which gives sigma = 0.132 % and a predicted 3 sigma of 0.397 %. The target is 0.42 %, below the 0.5 % limit, because a standard deviation from 40 samples exceeds the true one about half the time (DR-7). A 3.3 um unit would give 0.42 % exactly, so we keep 3.5 um.

Sampling noise with both phases counted is 4kT/(OSR * Cs) differential in band (second review, case 2), 3.9e-9 V^2 or 62 uV rms at 300 K. The full scale is +-0.4 V differential, and a tone at -3 dBFS has 0.04 V^2, so the kT/C limit on SNR is 70.1 dB. The OTA noise takes a few dB of that, so the 60 dB row has room and the 66 dB stretch row has little.

The CMFB uses two sense capacitors of 6 um x 6 um (54 fF) from the outputs to the control node CMFB and two switched capacitors of 4 um x 4 um (24 fF).

## OTA

The OTA is a folded cascode with an nmos input pair, because a pmos pair does not fit at ss and 1.08 V (its |VGS| is about 0.49 V cold, DR-10). The currents are 60 uA in the tail, 60 uA in each pmos source and 30 uA in each folded branch. The CMFB acts on a small part of the tail (M0C, 4 um / 1 um, about 15 uA), not on the output sinks, so the control node sees 4 um^2 of gate instead of the 160 um^2 of the sinks, and the ro of the controlled device does not load the outputs. VCR is a replica of M0C at its share of the tail current, and the switched capacitors refresh the voltage between VCR and VCMO onto the sense capacitors, so the output common mode lands on VCMO up to the replica's error.

| device | role | W / L (um) | fingers | current |
| --- | --- | --- | --- | --- |
| M1, M2 | input pair | 16 / 0.5 | 4 | 30 uA each |
| M0 | tail, fixed part | 30 / 4 | 6 | 45 uA |
| M0C | tail, CMFB part | 4 / 1 | 1 | 15 uA |
| M3, M4 | pmos sources | 48 / 1 | 8 | 60 uA |
| M5, M6 | pmos cascodes | 20 / 1 | 4 | 30 uA |
| M7, M8 | nmos cascodes | 16 / 1 | 4 | 30 uA |
| M9, M10 | nmos sinks | 20 / 4 | 4 | 30 uA |

The bias network takes IBIAS into a diode (MB1, 10 um / 4 um) that sets the gate of the tail and of the sinks, and mirrors 15 uA into three pmos branches. The cascode gates come from stacked diodes (MB5 on MB6 for the nmos cascodes, MB8 on MB9 for the pmos cascodes), whose foot devices set the drain voltage of the current sources. The foot of the nmos stack was chosen from a sweep of its width at tt, ss and ff in the sizing runs: at 1.5 um / 2 um the sinks keep 0.21 V to 0.29 V across them over the corners (the headroom table below, from `make char`), and the DC gain was highest there. A wider foot starves the sinks of drain voltage, and a narrower one the cascodes.

### Gain

The folded-cascode gain is gm1 * (Rup || Rdown). The design review's runs give nmos gm/gds of only 18 to 27 at ss and 85 C for L of 0.5 um to 2 um, while the kit's pmos devices reach several times that, so the nmos side limits the gain. In the sizing runs (single ngspice operating points, not kept), lengthening the sinks to 4 um raised the gain far more than longer cascodes or input devices, and longer sinks also need no more headroom, so the sinks are 4 um long and the other nmos stay at 0.5 um and 1 um. An open-loop ac run of the OTA from the schematic netlist, with the CMFB replaced by a DC model (`make char`, deck `design/integrator1/char/ota_openloop.sp`), gave:

| corner | VDD | A0 | gm1 | gm1/ID1 |
| --- | --- | --- | --- | --- |
| tt, 27 C | 1.2 V | 55.5 dB | 0.57 mS | 17.2 |
| ss, 85 C | 1.2 V | 52.7 dB | 0.47 mS | 14.7 |
| ss, 85 C | 1.08 V | 44.9 dB | 0.46 mS | 15.0 |
| ss, -20 C | 1.08 V | 53.4 dB | 0.62 mS | 20.0 |
| ff, -20 C | 1.32 V | 59.6 dB | 0.70 mS | 19.4 |

The loop-gain row is judged at 1.2 V. In the integrating phase the feedback factor is

    beta = Ci / (Ci + Cs + Cp) = 265 / (265 + 133 + 55) = 0.585

with Cp of about 55 fF (33 fF of input-pair gate at tt from the same run, plus switch junctions and wiring). That costs 4.7 dB, so the predicted loop gain is 48.0 dB at ss and 85 C against the 45 dB row. At 1.08 V and 85 C the pmos stack runs short of headroom and the gain falls to 44.9 dB, which does not bind a row but does set the static integrator leak at that corner.

### Settling

The effective load in phase 2 is the next stage's sampling capacitor (100 fF) and the adder capacitor (50 fF) with 10 fF of wiring, which the benches attach as real switched capacitors (second review, case 1), the CMFB sense and switched capacitors (78 fF), Ci in series with Cs + Cp (110 fF) and about 20 fF of drain junctions, so CL,eff is about 370 fF. The closed-loop time constant is

    tau = CL,eff / (beta * gm1) = 370 fF / (0.585 * 0.46 mS) = 1.37 ns

at ss, 85 C and 1.08 V, the slowest corner, and 0.1 % takes 6.9 tau = 9.5 ns. The first differential error at the OTA input is about beta times the 0.3 V output step, 0.18 V, beyond the input pair's linear range of about 0.12 V, so the output first slews. The slew current is the 60 uA tail, which moves 370 fF at 160 V/us, and the slewing part lasts well under 1 ns. We expect 10 to 12 ns against the 22 ns window.

The folding-node pole sits at the pmos cascode's gm over about 100 fF, near 500 MHz, against a closed-loop crossing of beta * gm1 / (2 pi CL,eff), about 130 MHz, so the loop has about 75 degrees of phase margin.

### Current

The supply carries the two pmos sources (120 uA), the three pmos bias branches (45 uA) and the pmos cascode bias branch (15 uA), 180 uA in all. The switches and the D inverters draw only dynamic current, and IBIAS comes from its own source. A transient of the schematic netlist at tt gave 187 uA, against the 350 uA row.

### Headroom

| corner | VDD | tail | sink drain | folding node | output CM |
| --- | --- | --- | --- | --- | --- |
| tt, 27 C | 1.2 V | 0.34 V | 0.25 V | 0.89 V | 0.56 V |
| ss, 85 C | 1.08 V | 0.33 V | 0.29 V | 0.78 V | 0.56 V |
| ss, -20 C | 1.08 V | 0.27 V | 0.21 V | 0.81 V | 0.56 V |
| ff, -20 C | 1.32 V | 0.36 V | 0.22 V | 1.02 V | 0.56 V |

VCMI = 0.7 V leaves the tail at least 0.27 V at ss and -20 C, where the input pair's VGS is largest. VCMO = 0.55 V was placed between the nmos and pmos stacks: at 0.5 V the nmos cascodes leave saturation at 85 C, and at 0.6 V the pmos cascodes do at 1.08 V.

## Switches

| switches | kind | nmos W | pmos W |
| --- | --- | --- | --- |
| input, one per unit | transmission gate on PH1 | 1 um | 2 um |
| reference, two in series per path | pmos to REFP, nmos to REFN | 1 um | 2 um |
| top plate to VCMI and to the OTA input | transmission gate on PH1E, PH2E | 2 um | 4 um |
| CMFB | nmos, transmission gate to the outputs | 0.5 um | 1 um |
| D inverter | | 0.5 um | 1 um |

All are 0.13 um long. The top-plate nodes sit at 0.7 V, where an nmos switch alone is nearly off at ss and -20 C, so they are transmission gates. REFP (0.8 V) and REFN (0.4 V) are each passed by the device type that stays on at that level.

## What is not in the first cut

The sizing rests on the hand calculation and short ngspice runs of the schematic netlist above, not on the tool's gm/ID tables, which are not built yet (`hodac:gmid:tables`). The input-pair fault, the noise benches, the coefficient Monte Carlo and the sndr bench are later work, and each has its row in `signoff/pending`.
