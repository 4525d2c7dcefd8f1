# Design review

This is the project's copy of the design-review table. Each finding names the test or run that shows its fix, or says that the part is not built yet. The second table holds the cases of the second review of the plan.

## First review

| id | finding | shown by |
| --- | --- | --- |
| DR-1 | Step 2 kT/C bound ignores the overload level | `hodac/capacitors.py` sizes Cs1 = 8kT SNR / (OSR (OL Vref)^2) with OL of each (N, B); `test_ktc_bound_by_hand` checks it at OL = 0.958 and 0.5, and the kT/C gate (`tests/test_ktc_gate.py`) holds the simulated SNDR at the tool's Cs1 to the prediction at the tone amplitude (-0.02 dB, `docs/optimiser.md`) |
| DR-2 | Held-phase benches have no real operating point and no place for the probe | loopgain `command` bench (`hodac/backend/loopgain.py`): splits the input-pair gate nets for a differential and a common-mode probe, gives the OTA inputs and the CMFB control net DC paths open at the read-out frequency, and checks its operating point; `tests/test_loopgain.py` holds it to A0 * beta on a known network; the [[goal]] rows hold the OTA input and output common modes within 20 mV of VCMI and VCMO |
| DR-3 | The coefficient bench counts OTA offset as coefficient error | not built yet (coefficient bench) |
| DR-4 | The OTA input common mode follows the references and the column, not VCM | integrator1 has separate VCMI and VCMO ports and its benches centre REFP and REFN on VCM (`docs/integrator1.md`, Operation). `make crossings` runs current and settling at tt with the column common mode 0.1 V either side of nominal (settling 13.27 ns and 13.93 ns against 13.64 ns, `docs/crossings.md`). The loopgain and stability benches hold the OTA inputs at VCMI and do not take the offset yet, and the offset is run at tt only |
| DR-5 | sndr runs at three corners, budgeted for one | the 4096-point sndr bench runs in `signoff/integrator1-long.toml` (`make signoff-long`, outside CI) with `minutes = 300` from the measured time per period, and CI runs its short form on the schematic at tt as its own job (14.4 min, `docs/sndr.md`). No extracted run has finished: the deck's operating point does not converge with KLU (`integrator1:spec:sndr`) |
| DR-6 | Wideband trnoise triples the sndr time, and trnoise does not repeat | the sndr deck takes one held `trrandom` sample per side and period, changing in phase 2, so the noise adds no time points and repeats with the seed; `tests/test_sndr_short.py` rebuilds the run's record from the samples it wrote and reads the same SNDR within 0.2 dB |
| DR-7 | Cu sized exactly to the coefficient limit fails about half the time with 40 samples | `hodac/backend/coefficient.py` sizes the unit for a predicted 3 sigma of at most 0.42 %, 3.35 um and 0.415 % for the column case, and `tests/test_coefficient.py` holds one grid step less (3.30 um, 0.421 %) to fail. The coefficient bench is not built yet |
| DR-8 | Halving the input pair W may not fail settling, and the settling read-out hides 1.5 ns | the settling bench reads the final value from a phase 2 held at least 10 tau longer and times from the PH2 edge. `hodac size` predicts the settle time with the input pair W halved (`docs/sizing.md`). The input-pair fault is not built yet (`hodac:fault:input_pair`) |
| DR-9 | The kT/C fault shifts the behavioural gate by less than 3 dB | the gate case has its kT/C bound at least 3 times both other bounds and quantisation noise at most 1 % of the thermal noise (`test_gate_case_is_thermal_limited`), seeded trrandom noise, 256 in-band bins, the tone 6 dB below OL and a 1.5 dB tolerance; the `ktc_factor` fault of `signoff/integrator1.toml` moves it by -3.04 dB and is caught |
| DR-10 | ss cold at 1.08 V is the worst headroom case | nmos input pair; `make char` gives the OTA operating point at ss, -20 C and 1.08 V beside the other corners (`docs/integrator1.md`, Headroom). The device tables give the pmos |VGS| of 0.459 V to 0.479 V and the nmos 0.305 V to 0.318 V at ss, -20 C, 0.3 uA/um and |VDS| = 0.54 V (`docs/devices.md`). `make crossings` runs the benches at ss, -20 C, 1.08 V on the extracted layout of the tool's sizing (`docs/crossings.md`: settling 17.86 ns, steps ending at 0 V 20.23 ns at most). There nmos-only CMFB switches barely conducted, left a 6 ns settling tail and let the output common mode drift, so every CMFB switch is a transmission gate. Steps ending at 0 V took 25.2 ns (`signoff sim` on the layout of b2a4d82), so the CMFB gates on the outputs are 2 um / 4 um and the next stage must sample through 4 um / 8 um. The schematic crossing run before layout belongs to the tool's sizing |

## Second review

These cases were found by reading the plan. Where the part a case concerns is not built yet, its rule has gone into the description of its row in `signoff/pending`, where it stays until the part is built and the case is run.

| case | finding | held for the plan | rule and row |
| --- | --- | --- | --- |
| 1 | No bench loads OUTP and OUTN, so settling and SNDR can pass on an unloaded block | yes | The second-integrator and adder capacitors and the wiring are in `design/integrator1/params.toml` (`[load]`), the hand sizing of `docs/integrator1.md` counts them, and the current, settling and loopgain benches attach them as switched capacitors on kit transmission gates, connected in phase 2 and reset to VCMO in phase 1. The sndr bench includes the same `common.inc`, so its loop models read OUTP and OUTN without loading them further (`docs/sndr.md`). |
| 2 | The kT/C bound counts only the sampling phase, and the planned gate injects the same single-phase noise | yes | In phase 2 the switches and the OTA add about another kT/Cs1 on each side, so the differential noise is about 4kT/(OSR Cs1) and Cs1 = 8kT SNR / (OSR (OL Vref)^2). `hodac/capacitors.py` counts both phases and prints the single-phase figure of equation (10) beside it. The kT/C gate injects an independent held sample of kT/Cs1 on each side in each phase and agrees with the prediction to 0.02 dB (`tests/test_ktc_gate.py`, `docs/optimiser.md`). |
| 3 | The SNDR tone frequency is free, so the third harmonic can fall out of band | yes | The sndr tone sits at an odd bin no higher than 9 of 4096, so harmonics up to the seventh stay in the 64-bin band, and the post step checks the bin (`integrator1:spec:sndr`). Built: the deck puts the tone in bin 9 of 4096 and `hodac.backend.sndrpost` refuses an even bin or one whose seventh harmonic leaves the band (`tests/test_sndrpost.py`) |
| 4 | The quantiser decision instant is undefined, and a zero-delay XSPICE model hides it | yes | A timing diagram gives the sampling edge of each integrator, the adder and the quantiser, and the time at which D is valid before PH2. The coefficients follow from it, and the XSPICE quantiser and DWA get realistic delays (`integrator1:spec:sndr`, `hodac:cell:sar_quantizer`). Built: `docs/sndr.md` gives the timing diagram (quantiser at the PH1E fall, D valid at the PHD rise 1 ns before PH2), and `tests/test_sndr_loop.py` holds the loop models to the difference equations of the scaled loop and the D bits constant through phase 2 |

The thesis keeps only the noise of the sampling operation in equation (10) and assumes the rest is negligible (Section 3.2.1). Case 2 disputes that assumption for the switches of phase 2.

## Third review

The review of the release 0.2 plan (the back end's device tables, sizing, emission, SNDR bench, coefficient and faults). Where the part a case concerns is not built yet, it says so.

| id | finding | shown by |
| --- | --- | --- |
| TR-1 | The OTA noise of the SNDR bench was sized from its in-band figure and its static case compared the source with its own figure | the sndr deck injects the whole sampled variance a period (kT/C of both phases and the sizing's sampled OTA noise, referred by 1/a1^2), never an in-band figure, and `hodac.backend.noise` integrates the phase-2 `.noise` output spectrum of the extraction over its whole bandwidth (1.24e-7 V^2 at tt, 1.49 times the sizing's figure, `docs/sndr.md`); `tests/test_noise.py` holds a white held sequence to s^2/OSR in band. The static case is not built (`hodac:noise:static`) |
| TR-2 | The layout array draws only Ci = 2 Cs while the sizing set Ci from the realised coefficient | `hodac/backend/coefficient.py` rounds a1 down to a ratio the array draws (1/2 or 1/4), re-realises g2 and the feed-forward coefficients and checks the codes and the OL of the scaled loop (`tests/test_coefficient.py`, with a case whose bound of 0.40 rounds to 0.25 and 28 units); `layout_array.tcl` draws k = 2 and 4 columns a side and `tests/test_layout_array.py` builds both and counts the units on Magic's extraction; DRC and LVS of k = 4 were clean in one `signoff run --only drc,lvs` of a temporary configuration (not kept) |
| TR-3 | The sizing checked settling in phase 2 only, and the hand design rang in phase 1 | the OTA model carries the folding-node pole and the pmos cascode's zero in both phases, and `hodac size` holds the phase-1 margin at 45 deg at every corner; `test_longer_pmos_cascodes_are_refused_for_their_phase_1_margin` refuses the hand design's 1.5 um cascode variant; the settling bench on the tool's schematic at ff shows a quiet hold phase (`docs/sizing.md`) |
| TR-4 | A 256-point short form of the SNDR bench is not coherent | the short form is 1024 points with the tone in odd bin 3, coherent with the record; the post step refuses an even bin and one whose harmonics fall out of band (`tests/test_sndrpost.py`: bins 8 and 11 fail at 4096, 9 passes) |
| TR-5 | The three-corner SNDR run cannot end in the session that builds its bench | the bench is built and `make signoff-long` runs it, but the deck's operating point on the extracted netlist does not converge with KLU (`docs/sndr.md`), so the three-corner run has not been started |
