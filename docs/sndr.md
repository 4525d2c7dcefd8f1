# The sndr bench

The sndr bench (`design/integrator1/benches/sndr.sp`, emitted from its template) closes the second-order feed-forward loop of the column modulator around integrator1. integrator1 is the transistor-level block, and signoff substitutes its RC-extracted netlist. The second integrator, the feed-forward adder, the 3-bit quantiser and the DWA are sampled-data models in `hodac/spice/sndr_loop.lib`, clocked by the same phases as integrator1. Each state is a track-and-hold: a B-source current, switched on by a smooth cubic of its clock, charges a 10 aF node with a time constant of 0.2 ns (0.85 ns for the analog states), and in the hold it carries no current at all. A conductance present only at t = 0 gives every held node its start value of 0 V at the operating point. The models are plain ngspice B-sources and controlled sources, not XSPICE code models, because any XSPICE device makes ngspice set trtol to 1 for the whole circuit (the log says so), which the run-time study measured at about 1.5 times the time per period, and because a first version with XSPICE switches of 0.2 ohm and 1e16 ohm stopped on a time step too small at the first PH2 edge next to the transistor block. `tests/test_sndr_loop.py` runs the library around an ideal first integrator for 600 periods and holds its codes to the difference equations of the scaled loop code by code, its D bits to a DWA model of those codes, and the bits constant through phase 2, and a c1 10 % high changes the codes.

## Timing

One period is 50 ns. PH1 and PH2 are high for 23.8 ns with 1 ns between them, and the early phases PH1E and PH2E fall 1 ns before their phases.

| instant in cycle n | what happens |
| --- | --- |
| PH2E fall of cycle n-1 (48.5 ns) | the next stage and the adder sample x1[n] from OUTP - OUTN |
| phase 1 of cycle n-1, then PH2E of cycle n-1 | the second integrator's master takes x2[n-1] + g2 x1[n-1], and its state follows in phase 2, so it holds x2[n] through phase 1 of cycle n |
| PH1E fall (23.5 ns) | integrator1 samples u[n] on Cs, the adder samples u[n], the quantiser decides v[n] = Q(u[n] + c1 x1[n] + c2 x2[n]) |
| PHD rise (24.5 ns) | the DWA's D bits for v[n] are valid, 1 ns before PH2 rises |
| PH2 (25.5 ns to 49.3 ns) | integrator1 integrates, x1[n+1] = x1[n] + a1 (u[n] - v[n]) |

So the loop realised is the delaying-integrator chain of the sizing, with no extra delay in the quantiser path: x1[n+1] = x1[n] + a1 (u[n] - v[n]), x2[n+1] = x2[n] + g2 x1[n] and y[n] = u[n] + c1 x1[n] + c2 x2[n], in quantiser units (full scale 7 for REFP - REFN = 0.4 V differential). The coefficients are those of the scaled loop that `hodac size` realised from the NTF (`design/integrator1/sizing.md`), written into `[loop]` of `params.toml` and from there into the deck: a1 = 0.5 (7 and 14 units), g2 = 4.4797, c1 = 3.7728 and c2 = 0.4088. The decision and the DWA must take less than 2 ns together, between the PH1E fall and the PH2 rise. The summing SAR quantiser that will take this place is later work (`hodac:cell:sar_quantizer`).

## Noise

Transient simulation has no device noise. Each input side takes a held Gaussian sample per period from `trrandom`, which repeats with the run's seed, and the samples change in phase 2, when the input is not sampled. A held sample that is white at fs puts 1/OSR of its variance in band, so each source carries the whole sampled variance:

- kT/C of Cs in the sampling phase and about as much again in phase 2 (second review, case 2), 4kT/Cs differential, 1.36e-7 V^2 at 27 C for Cs = 121.6 fF.
- The OTA's thermal noise as the next stage samples it, which `hodac size` predicts from the phase-2 loop (`docs/sizing.md`) and writes into `[loop]` as the capacitance whose kT/C it equals at tt (13.0 fF, so 3.20e-7 V^2 at 27 C, referred to the input by 1/a1^2). Both terms scale with the absolute temperature in the deck.

The OTA's flicker noise does not fold, and its source is not built yet. The model puts it at about 16 uV rms in band at the input, against 65 uV of kT/C and 100 uV of sampled OTA noise.

`python -m hodac.backend.noise` is a command bench that runs `.noise` on integrator1 held in phase 2 (inputs at VCM, D at a mid code, the loads of `common.inc`) and integrates the differential output spectrum. Below 30 kHz the spectrum falls as 1/f^2, from the gate currents of the PH2 pmos switches and the input pair integrating on the summing nodes, so the bench fits A/f^2 + K/f + W between 100 Hz and 100 kHz (largest miss 0.03 % to 0.12 %) and integrates the thermal remainder up to 10 GHz. On the RC-extracted netlist (`signoff sim` of a temporary configuration, not kept):

| corner | thermal output variance | referred to the input per sample | closed-loop bandwidth | K (flicker) |
| --- | --- | --- | --- | --- |
| tt | 1.24e-7 V^2 | 4.96e-7 V^2 | 96 MHz | 224 uV^2 |
| ss | 1.64e-7 V^2 | 6.57e-7 V^2 | 73 MHz | 315 uV^2 |
| ff | 9.77e-8 V^2 | 3.91e-7 V^2 | 129 MHz | 164 uV^2 |

At tt the extracted figure is 1.49 times the 3.33e-7 V^2 that the sizing predicted for that layout. The layout has since had wider CMFB gates on the outputs and a wider next-stage switch (`docs/integrator1.md`, Settling), the sizing now predicts 3.20e-7 V^2 and the deck injects that, and the bench has not been run on the new layout. About 71 % of the thermal part comes from the OTA, 11 % from integrator1's switches, 9 % from the wiring resistance and 8 % from the load switches, and 21 % of it lies between 1 and 10 GHz, where the spectrum falls only as 1/f. The hand estimate 4/3 kT n_f/(beta C_eff) gives 6.8e-8 V^2 at the output. The static case, which would compare the injected sources with this spectrum, is not built (`hodac:noise:static`), so the deck still injects the sizing's figure.

## Record

The row takes 4096 codes after 128 periods of warm-up from the initial state of the settling bench (summing nodes at VCMI, outputs at VCMO, loop states at zero), one tone at -3 dBFS in bin 9, so that harmonics up to the seventh fall in the 64-bin band. The record length, the bin and the warm-up are deck parameters. Only the code and the outputs are saved, and the largest step is 2 ns. The codes are read once a period in the middle of phase 2 with `linearize`, which is exact there because the code is held. `python -m hodac.backend.sndrpost` checks the record and the bin and prints `sndr_db`.

## Short form and results

In CI the same deck runs on integrator1's schematic at tt with a 1024-point record, the tone in bin 3 and 128 periods of warm-up (`make test-sndr`, `tests/test_sndr_short.py`, through `signoff sim` with a configuration that adds that corner). A 16-bin band holds harmonics up to the third only, so the short form's post step takes `--harmonics 3`. The test rebuilds the same record with the loop's difference equations, an ideal first integrator and the noise samples that the run drew (written to `noise.txt`), and holds the two SNDR figures within 1 dB, which a 16-bin estimate supports.

| run | SNDR | SNR | time |
| --- | --- | --- | --- |
| sndr deck, schematic, tt, 1024 points, bin 3 | 62.61 dB | 64.59 dB | 14.4 min, 0.73 s a period on one core |
| loop equations, same record and noise | 62.79 dB | | |
| loop equations, no noise | 74.68 dB | | |

The noise sets the figure. From the injected variances the in-band noise at the input is 4.26e-9 V^2 of kT/C and 1.04e-8 V^2 of OTA, against 4.0e-2 V^2 of signal, which is 64.4 dB, and 64.0 dB with the quantisation noise. With the OTA's extracted `.noise` figure in place of the sizing's it would be about 62.8 dB.

No run of the deck on the RC-extracted netlist has finished. Its operating point does not converge with KLU, which the sign-off configuration sets: Newton fails within 30,000 iterations (with the loop, or with the D bits held by sources), and gmin stepping, source stepping and ngspice's transient operating point fail after it. With the Sparse solver the same deck converges by Newton alone, but KLU runs the transient about five times faster. With KLU the settling deck converges on one extraction of the same layout (1584 iterations) and needs dynamic gmin stepping on another, whose pieces Magic numbered differently. A run started with `uic` in place of the operating point took 16.7 min for its first 25 ns (2386 time points) and stopped at the first PH2 edge on a time step too small at IBIAS. So the 4096-point row and the proof run wait on that, and `integrator1:spec:sndr` stays pending.
