# Optimiser

## Step 1, architecture sweep

Step 1 finds every (topology, N, B, OSR) whose quantisation noise alone clears the SNDR target by 10 dB (the reconfigurable biopotential ADC thesis, Sections 3.2.1 and 3.2.2).

For each (N, B) the NTF comes from `synthesizeNTF` of pydsm with every zero at DC and the infinity norm of the case's `[[ntf]]` row. Zeros at DC match the plain feedback and feed-forward loops of the thesis (Fig. 9), which have no resonators, and they make the NTF independent of the OSR. The overload level and the NTF are therefore computed once per (N, B), as the thesis does when it neglects the weak OSR dependence of OL.

The overload level OL is the amplitude, as a share of full scale, above the SQNR peak at which the simulated SQNR first falls 6 dB below that peak. We simulate with `simulateDSM` on a grid from -24 dBFS to +2 dBFS in 0.5 dB steps and bisect the last interval eight times. Each point is 16384 samples after 512 samples of warm-up, with the tone at bin 43 and the SQNR taken in the band of OSR 64 under a Hann window. The window matters because slow idle tones of the loop do not sit on a bin, and with a rectangular window their leakage raises the whole in-band floor (`test_hann_stops_leakage_of_sub_bin_tone` shows the effect on a synthetic record, 52.7 dB with a rectangular window against 98.5 dB with Hann). The bound OL = (M + 2 - |h|1)/M from the NTF impulse response is reported beside it as a check. It is a sufficient condition only and lies below the simulated OL for every row of `docs/hinf-study.md`.

The SQNR at OL is the tone power (OL M)^2/2 over the quantisation noise (Delta^2/12) (1/pi) times the integral of |NTF|^2 from 0 to pi/OSR, with levels at odd integers up to M = 2^B - 1, so Delta = 2. Equation (12), the same figure for the pure differentiator NTF at OL = 1, is printed beside it. Feed-forward is kept only where B >= N (thesis Section 3.2.10), so single-bit feed-forward is always dropped.

### Simulated SQNR

The formula overstates the SQNR at OL, because OL lies on the overload cliff by its definition (the SQNR gate below reads 6 to 12 dB less there). The least-power point is the one that clears the cut by the least, so it is the most likely to fall short. Step 1 therefore prints two simulated figures beside the formula, both read in the band of the point's own OSR:

- the SQNR of `simulateDSM` with the tone at OL,
- the highest SQNR among all amplitudes of the overload search (the simulated peak).

Both come from the code records that the overload search has already made, one per amplitude, which are kept for each (N, B, Hinf). No loop is simulated again, because the NTF and therefore the records do not depend on the OSR. The records hold their tone in bin 43 of 16384, and the band of OSR 128 (64 bins) is the narrowest power-of-two band that still holds it with the Hann window. A sweep that reaches OSR 256 (32 bins) stops with an error that names the first such point. `step1.csv`, `step1_sweep.csv` and the printed table give the margin of each figure against SNDR + 10 dB, and the Step 3 summary prints both margins of the choice.

Note that `simulateDSM` runs the NTF in its direct form, which is exactly the feed-forward loop (`test_feed_forward_loop_matches_pydsm`). A feedback point therefore shows the figure of the feed-forward loop with the same NTF. That figure can be far off. At the OL of feedback N = 3, B = 5, OSR 32 in the HRLB case the behavioural deck reads 16.7 dB against 110.2 dB from `simulateDSM`, so this feedback loop overloads well below the OL that Step 1 gives it, and both rules keep it. The case stays in `test_step1_simulated_sqnr_against_the_deck` as a listed miss, and the OL of feedback loops needs a search on their own difference equations.

The optional key `keep` of the `[sweep]` table chooses the figure that keeps a point:

| `keep` | a point is kept when |
| --- | --- |
| `"formula"` (default) | the formula's SQNR at OL clears SNDR + 10 dB, as in the thesis |
| `"simulated"` | the simulated SQNR at OL clears SNDR + 10 dB |

Any other value is rejected with the key named. The reason column of `step1_sweep.csv` names the figure that dropped a point.

`test_step1_simulated_sqnr_against_the_deck` runs the behavioural deck of the SQNR gate on the record of the search (tone in bin 43 of 16384 after 512 samples of warm-up) at OL of feed-forward N = 2, B = 3, OSR 32 and reads it in the same band. The deck gives 73.04 dB against 73.54 dB from `simulateDSM` and 79.89 dB from the formula (`.venv/bin/python -m pytest tests/test_sqnr_gate.py -rxX`, 24 passed and 6 listed misses in 72 s on 8 cores). The limit is 1 dB. The gate's own record of the same point, at the same amplitude with its tone in bin 85 of 32768, reads 69.54 dB. On the cliff the figure moves by several dB with the tone, so the simulated rule is a better estimate than the formula, not an exact one.

### Infinity norms

Single-bit loops use 1.5 (Lee's criterion, thesis Section 3.2.2). The values that the thesis takes from its reference [41] did not survive in our copy, so the multi-bit norms come from our own study in `docs/hinf-study.md`. For each (N, B) it picks, among the norms whose OL is 0.8 or more, the one with the highest SQNR at OL. The floor on OL keeps the kT/C capacitor of Step 2, which grows as 1/OL^2, within a factor of 1.6 of its full-swing value.

### HRLB case

`make optimise` (Steps 1 and 2 on `cases/hrlb.toml`) keeps 39 of 120 combinations at a cut of 108.1 dB. The published choice of the thesis (N = 2, B = 5, OSR = 64, Table XII) is among them for both topologies, with 108.2 dB and a margin of 0.1 dB. Its simulated SQNR at OL is 102.6 dB, 5.5 dB under the cut. The margin is that small because the study chose Hinf = 3.5 for (2, 5). At Hinf = 3 the same point predicts 107.1 dB and would be dropped.

### Unstable NTF rows

An `[[ntf]]` row whose overload search finds no OL drops each of its points, and the sweep goes on. This happens when the SQNR has no finite peak or does not fall 6 dB below its peak up to +2 dBFS, as for N = 5 at Hinf 8 with two or three bits (`tests/cases/unstable.toml`). The reason column of `step1_sweep.csv` names the row, its (N, B) and what the search saw, for example `no overload level for ntf[2] (N=5, B=2, Hinf 8), SQNR does not fall 6 dB below its peak of -30.9 dB up to +2 dBFS`. When no point is left, the error names every such row. A direct call of `overload_level` or `find_overload` on such a loop still raises its error.

## Step 2, first sampling capacitor

Step 2 sizes Cs1 for each combination that Step 1 keeps, as the largest of the kT/C bound with both clock phases counted, the DAC-matching bound with first-order DWA, the smallest capacitor and M times the smallest DAC unit. `docs/power-model.md` derives the bounds and gives the figures of both cases. The single-phase figure of the thesis's equation (10) is printed beside the kT/C bound. `hodac optimise CASE --step 2` writes them with the binding bound, Cu, Cs1 and Cs,i to `step2.csv`.

## Tables for the back end

A case may also hold three tables that the optimiser does not read and `hodac size` needs (`docs/sizing.md`): `[target]` names the point to size (topology, order, bits and OSR, which must lie in the sweep; fs is 2 x bandwidth x OSR), `[operating]` the common modes, references and bias current of the block (REFP - REFN must equal the reference and be centred on VCM), and `[load]` the phase-2 load and the wiring of the drawn block. `cases/column.toml` holds those of integrator1.

## Step 3, power and the choice

Step 3 gives every point of Step 2 a power budget (static OTA power, dynamic power, quantiser and DWA, derived in `docs/power-model.md`) and chooses the least total, overall and for each topology. Of equal totals the first point in sweep order wins, and a sweep with nothing left to choose from is an error. `hodac optimise CASE` (all three steps, the default) writes `step3.csv` (every point), `step3.md` (the breakdown of the choice, the choice of each topology, the comparison with a published point where the case gives one, and the full table) and `power.png` (total power against OSR for each (N, B), one panel per topology). In the plot the colour, dash and marker size give N and the marker gives B, so every (N, B) of a panel is drawn in its own style and coincident lines stay visible, the choice is starred in its panel, and the legend stands beside the panels.

### HRLB proof

`make optimise` runs Step 3 on `cases/hrlb.toml` with the case's own inputs (1 V supply and reference, 30 % swing, 50 fF smallest capacitor and 36 fF smallest unit, 5 fJ per switched gate, ENOB 16 in 256 Hz, OSR 16 to 128, N up to 4, B up to 5). It prints:

| | topology | N | B | OSR | Cs1 (pF) | power (uW) | FoM (pJ/step) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hodac choice | feed-forward | 2 | 5 | 64 | 3.37 | 1.3 | 0.0386 |
| hodac at the published point | feed-forward | 2 | 5 | 64 | 3.37 | 1.3 | 0.0386 |
| the same with the published Cs1 | feed-forward | 2 | 5 | 64 | 28 | 6.28 | 0.187 |
| published (Table XII) | feed-forward | 2 | 5 | 64 | 28 | 9.5 | 0.2 |

The tool chooses the published (N, B, OSR). The breakdown of the choice is 0.599 uW static (current-mirror OTAs, 46 %), 0.268 uW dynamic (21 %), 0.312 uW for the SAR quantiser (24 %) and 0.116 uW for the DWA (9 %), 1.295 uW in all at fs = 32.8 kHz. The FoM uses ENOB 16, the case's target. The second point, feed-forward N = 3, B = 5, OSR 32, is only 4.4 % higher (1.352 uW), and feed-forward beats feedback at every (N, B) that both keep, as in the thesis. The least feedback point is N = 2, B = 5, OSR 64 at 2.716 uW.

The comparison is not a gate. The figures differ for two reasons:

- Cs1. Our kT/C bound at (2, 5, 64) is 3.37 pF with both phases and 1.69 pF with the sampling phase of equation (10) alone. The 28 pF of Table XII is 8.3 times the first. No reading of equations (9), (10) and (13) that we tried gives it: a tone amplitude of OL Vref/2, as in the normalisation of Section 3.2.5.4, gives 6.75 pF (one phase) or 13.5 pF (both), and an amplitude of 30 % of Vref gives 18.7 pF or 37.5 pF. The extraction also drops decimal points in the same table (LRHB reads 02 in Table XII and 0.2 in Table XIII), so 2.8 pF cannot be ruled out.
- The power model. With the published Cs1 at the published point the model gives 6.28 uW, 34 % under the published 9.5 uW. Table III (the OTA coefficients) is missing from our copy and was derived here, equation (37) of the comparator had to be rebuilt, and the last integrator's load is taken as zero.

The choice is close. With our smaller Cs1 the quantiser and DWA terms, which grow with fs and not with Cs1, are a third of the total, so halving the OSR almost pays for the lower OL of the third-order loop (0.940 against 0.993). The 50 nA floor on the OTA currents of Section 3.2.5.7 decides it. In a run of the same model without the floor, made while it was built and not kept, the class-AB OTA with F = 0.25 was allowed at these currents and the tool chose (3, 5, 32), 9 % below (2, 5, 64).

### Keep rules on the product cases

Each case was run with both rules, `.venv/bin/hodac optimise CASE --out DIR` on the case itself and on a copy in /tmp with `keep = "simulated"` added to `[sweep]` (the copy is not committed).

| case | rule | kept | choice | total (uW) | formula margin (dB) | simulated margin (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| `cases/hrlb.toml` | formula | 39 of 120 | feed-forward, N = 2, B = 5, OSR 64 | 1.295 | +0.1 | -5.5 |
| `cases/hrlb.toml` | simulated | 35 of 120 | feed-forward, N = 3, B = 5, OSR 32 | 1.352 | +5.6 | +2.1 |
| `cases/column.toml` | formula | 40 of 120 | feed-forward, N = 3, B = 5, OSR 8 | 144.6 | +1.7 | +0.6 |
| `cases/column.toml` | simulated | 36 of 120 | feed-forward, N = 3, B = 5, OSR 8 | 144.6 | +1.7 | +0.6 |

Under the simulated rule the published HRLB point is dropped, and the tool chooses the point that came second under the formula, 4.4 % higher in power. The column's choice is the same under both rules and clears the cut by only 0.6 dB simulated.

### Column case

On `cases/column.toml` (`.venv/bin/hodac optimise cases/column.toml`) Step 3 chooses feed-forward N = 3, B = 5, OSR 8 at 144.6 uW, and the column's own point (feed-forward N = 2, B = 3, OSR 32) needs 299.9 uW. At fs of 5 to 20 MHz the comparator term of equation (37) dominates both (116.4 uW of the choice and 277.2 uW of the column point), while the OTAs take 2.5 uW and 2.7 uW. That term is the least certain of the model (its form was rebuilt and its constants come from the thesis's reference [41]), so the column keeps its N = 2, B = 3, OSR 32 of the architecture, and the choice is not used until the comparator of the kit is characterised. The OTA term is far from the drawn block too: the OTA of integrator1 alone draws 246.7 uA at 1.2 V in the sign-off run at tt (296 uW, `docs/integrator1.md`), against 2.7 uW for the two OTAs of the model, because its Cs is 11 times the tool's 15 fF (set by the coefficient row), its load includes the next stage and the wiring, and its input pair is not in weak inversion.

## SQNR gate

The SQNR prediction is held to ngspice runs of ideal behavioural modulators (`tests/test_sqnr_gate.py`). The deck (`hodac/behavioural.py` with the cells of `hodac/spice/behavioural.lib`) builds each integrator as a unit delay of two track-and-hold stages, an XSPICE `aswitch` into 1 pF with a B-source buffer, clocked by two non-overlapping phases. The loop arithmetic and the quantiser are B-sources. The input is held in the same way, so every state and the quantiser input are constant during PH1 and the code is read once per period. The feedback loop uses distributed DAC feedback with the input weighted as the first DAC coefficient, and the feed-forward loop feeds the input forward to the quantiser. The coefficients come from the NTF denominator written in powers of (z - 1), and `tests/test_modulator.py` shows that both loops give the synthesised NTF impulse response and a unit-DC signal transfer.

Each run has its own folder under `build/tests/sqnr_gate/`, one thread, 512 OSR samples (at least 256 in-band bins) after 256 periods of warm-up, and a coherent odd tone bin near a third of the band. The SQNR is read under a Hann window with `hodac.spectrum`. A point passes when the simulated SQNR lies within 1.5 dB of the prediction. `test_gate_catches_3db` feeds a passing point a prediction 3 dB high and 3 dB low, and both fail.

Results of `.venv/bin/python -m pytest tests/test_sqnr_gate.py -rxX` (24 passed, 6 listed misses, 72 s on 8 cores):

| point | tone (dBFS) | simulated (dB) | predicted (dB) | error (dB) | result |
| --- | --- | --- | --- | --- | --- |
| feed-forward, N = 2, B = 3, OSR 32, at OL | -0.38 | 69.54 | 79.89 | -10.34 | miss |
| the same, 6 dB below OL | -6.40 | 73.26 | 73.87 | -0.61 | pass |
| feedback, N = 2, B = 1, OSR 64, at OL | -1.22 | 55.43 | 64.66 | -9.23 | miss |
| the same, 6 dB below OL | -7.24 | 64.01 | 58.64 | +5.37 | miss |
| feedback, N = 3, B = 2, OSR 32, at OL | -1.43 | 71.54 | 78.04 | -6.50 | miss |
| the same, 6 dB below OL | -7.45 | 67.74 | 72.02 | -4.28 | miss |
| feedback, N = 2, B = 5, OSR 64, at OL | -0.06 | 96.12 | 108.18 | -12.06 | miss |
| the same, 6 dB below OL | -6.08 | 102.14 | 102.16 | -0.01 | pass |

Three limits of the model show here, and each failing point stays in as a `hodac:miss` row of `signoff/pending`:

- At OL the prediction cannot hold. By its definition OL lies where the simulated SQNR has already fallen 6 dB from its peak, while the linear model still rises with the tone, so the tone at OL reads 6.5 dB to 12 dB under the prediction. Step 1 therefore overstates the SQNR at OL by at least 6 dB. The 10 dB margin of the cut covers it, but the margin left for thermal noise and distortion is smaller than the thesis assumes.
- A single-bit quantiser is not a gain of one with white noise of Delta^2/12. The prediction is 5.4 dB pessimistic at OSR 64.
- A four-level quantiser under an aggressive NTF (N = 3, B = 2, Hinf = 2) is partly overloaded well below OL, and its noise grows with the tone. The prediction is 4.3 dB optimistic 6 dB below OL.

With five levels or more and the tone 6 dB below OL, the prediction holds to 0.6 dB.

The misses belong to the formula and not to the deck. `test_deck_agrees_with_the_difference_equations` runs the same four points 6 dB below OL through the difference equations of `hodac.modulator`, with the input sampled at another phase, and each lies within 1.5 dB of ngspice:

| point, 6 dB below OL | ngspice (dB) | difference equations (dB) |
| --- | --- | --- |
| feed-forward, N = 2, B = 3, OSR 32 | 73.26 | 72.82 |
| feedback, N = 2, B = 1, OSR 64 | 64.01 | 65.00 |
| feedback, N = 3, B = 2, OSR 32 | 67.74 | 66.46 |
| feedback, N = 2, B = 5, OSR 64 | 102.14 | 101.91 |

The deck is checked against the difference equations with a DC input (`test_deck_follows_the_loop`). The first 64 codes agree exactly for both topologies. Longer records part after a few hundred periods, because a decision that falls within the solver's error of a threshold can go either way.

## kT/C gate

The kT/C bound is held to the same behavioural deck with sampled noise added (`tests/test_ktc_gate.py`). The case, `tests/cases/ktc/thermal.toml`, is thermal-limited by construction: feed-forward, N = 2, B = 5, OSR 64 at an SNDR of 80 dB, with a minimum capacitor of 0.1 fF and 1 %um matching. The test asserts that its kT/C bound is at least 3 times the matching and minimum bounds and that its predicted quantisation noise is at most 1 % of the thermal noise.

The deck runs at the tool's Cs1 (52.50 fF). Four trrandom sources add a held Gaussian sample of variance kT/Cs1 each, one per side in each phase: the phase-1 pair is sampled with the input and the phase-2 pair changes half a period later. Their differential sum enters the first integrator at the weight of the input and nowhere else, because the feed-forward path to the quantiser has its own capacitors. The seed is fixed (`.options seed`), so the figure repeats. The tone is 6 dB below OL, the record has 256 in-band bins, and the simulated SNDR must lie within 1.5 dB of `capacitors.predicted_snr_db` at the tone amplitude, which adds 4kT/(OSR Cs1) to the quantisation noise of Step 1.

Results of `.venv/bin/python -m pytest tests/test_ktc_gate.py` (68 s on one core):

| run | Cs1 (fF) | tone (dBFS) | simulated (dB) | predicted (dB) | error (dB) |
| --- | --- | --- | --- | --- | --- |
| clean | 52.50 | -6.08 | 73.95 | 73.97 | -0.02 |
| with `tests/faults/ktc_factor.patch` (signoff faults check) | 26.25 | -6.08 | 70.93 | 73.97 | -3.04 |

The planted fault drops the differential factor of 2 from the kT/C term. Cs1 halves while the prediction, which uses the same faulty term, stays where it was, so the simulated SNDR falls 3 dB below it and the gate fails. It is a `[[fault]]` of `signoff/integrator1.toml` whose command runs the gate on the patched copy.

spec:sndr cannot see this fault, for three reasons. In `cases/column.toml` at the column's point (N = 2, B = 3, OSR 32) `.venv/bin/hodac optimise cases/column.toml --step 2` gives the bounds 8.4 fF for kT/C (`test_ktc_bound_by_hand`), 0.011 fF for matching and 15.0 fF for the smallest unit (7 times 2.15 fF), so the unit minimum binds and the fault, which takes kT/C to 4.2 fF, leaves the tool's Cs1 at 15.0 fF. The drawn integrator1 does not take its capacitors from the tool yet: its Cs of 172.5 fF per side is sized by hand in `design/integrator1/params.toml`. And the sndr bench is not built yet (`integrator1:spec:sndr` in `signoff/pending`).
