# The sndr bench

The sndr bench (`design/integrator1/benches/sndr.sp`, emitted from its template) closes the second-order feed-forward loop of the column modulator around integrator1. integrator1 is the transistor-level block, and signoff substitutes its RC-extracted netlist. The second integrator, the feed-forward adder, the 3-bit quantiser and the DWA are sampled-data models in `hodac/spice/sndr_loop.lib` (B-sources and XSPICE switches), clocked by the same phases as integrator1. The next-stage and adder capacitors sit on OUTP and OUTN as switched capacitors on kit transmission gates, as in the other benches (`common.inc`), so the models read the outputs without loading them further.

## Timing

One period is 50 ns. PH1 and PH2 are high for 23.8 ns with 1 ns between them, and the early phases PH1E and PH2E fall 1 ns before their phases.

| instant in cycle n | what happens |
| --- | --- |
| PH2E fall of cycle n-1 (48.5 ns) | the next stage and the adder sample x1[n] from OUTP - OUTN |
| PH2 rise of cycle n-1 onwards | the second integrator has taken x2[n] = x2[n-1] + g2 x1[n-1] |
| PH1E fall (23.5 ns) | integrator1 samples u[n] on Cs, the adder samples u[n], the quantiser decides v[n] = Q(u[n] + c1 x1[n] + c2 x2[n]) |
| PHD rise (24.5 ns) | the DWA's D bits for v[n] are valid, 1 ns before PH2 rises |
| PH2 (25.5 ns to 49.3 ns) | integrator1 integrates, x1[n+1] = x1[n] + a1 (u[n] - v[n]) |

So the loop realised is the delaying-integrator chain of the sizing, with no extra delay in the quantiser path: x1[n+1] = x1[n] + a1 (u[n] - v[n]), x2[n+1] = x2[n] + g2 x1[n] and y[n] = u[n] + c1 x1[n] + c2 x2[n], in quantiser units (full scale 7 for REFP - REFN = 0.4 V differential). The coefficients are those of the scaled loop that `hodac size` realised from the NTF (`design/integrator1/sizing.md`), written into `[loop]` of `params.toml` and from there into the deck: a1 = 0.5 (7 and 14 units), g2 = 4.4797, c1 = 3.7728 and c2 = 0.4088. The decision and the DWA must take less than 2 ns together, between the PH1E fall and the PH2 rise. The summing SAR quantiser that will take this place is later work (`hodac:cell:sar_quantizer`).

## Noise

Transient simulation has no device noise. Each input side takes a held Gaussian sample per period from `trrandom`, which repeats with the run's seed, and the samples change in phase 2, when the input is not sampled. A held sample that is white at fs puts 1/OSR of its variance in band, so each source carries the whole sampled variance:

- kT/C of Cs in the sampling phase and about as much again in phase 2 (second review, case 2), 4kT/Cs differential, 1.36e-7 V^2 at 27 C for Cs = 121.6 fF.
- The OTA's thermal noise as the next stage samples it, which `hodac size` predicts from the phase-2 loop (`docs/sizing.md`) and writes as the capacitance whose kT/C it equals at tt (12.4 fF, so 3.33e-7 V^2 at 27 C). Both terms scale with the absolute temperature in the deck.

The OTA's flicker noise does not fold, and its source is not built yet. The model puts it at about 16 uV rms in band at the input, against 65 uV of kT/C and 102 uV of sampled OTA noise, so it is left out of the figures below and stays in `signoff/pending` (`hodac:noise:static`).

## Record

The row takes 4096 codes after 128 periods of warm-up from the initial state of the settling bench (summing nodes at VCMI, outputs at VCMO, loop states at zero), one tone at -3 dBFS in bin 9, so that harmonics up to the seventh fall in the 64-bin band. The record length, the bin and the warm-up are deck parameters. Only the code and the outputs are saved, and the largest step is 2 ns. The codes are read once a period in the middle of phase 2 with `linearize`, which is exact there because the code is held. `python -m hodac.backend.sndrpost` checks the record and the bin and prints `sndr_db`.
