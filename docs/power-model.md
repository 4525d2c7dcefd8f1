# Power model

The power of a modulator follows from its capacitors, so the model starts with the first sampling capacitor Cs1 (Step 2 of the reconfigurable biopotential ADC thesis, Section 3.2.3). Cs1 is the largest of three bounds, each computed for every (topology, N, B, OSR) that Step 1 keeps:

- thermal noise (kT/C) of both clock phases at the overload level,
- DAC matching with first-order DWA,
- the case's minimum capacitor, once for each of the M = 2^B - 1 DAC units.

The unit is then Cu = max(bound / M, Cmin) and Cs1 = M Cu, so Cs1 is always a whole number of units and no unit is below the minimum. `hodac/capacitors.py` implements the bounds, and `hodac optimise CASE --step 2` prints them beside the Step 1 table.

Throughout, Vref is the differential full scale of the DAC (REFP - REFN for integrator1) and OL is the overload level of Step 1 as a share of it, so the largest input is a sine of amplitude OL Vref with power (OL Vref)^2 / 2.

## kT/C bound

The noise budget of the slides on power-efficient data converters sets the noise power to V_FS^2 / (8 * 10^(SNR/10)). With V_FS the differential peak-to-peak input at overload, 2 OL Vref, the budget is (OL Vref)^2 / 2 / SNR, the power of the largest sine over the SNR.

In phase 1 each side samples kT/Cs1 onto its capacitor. In phase 2 the switches and the OTA leave about another kT/Cs1 on each side when the charge moves onto Ci (second review, case 2). The four samples are independent and white, so the differential noise is 4kT/Cs1 per cycle and 4kT/(OSR Cs1) in band. Setting this equal to the budget gives

    Cs1 = 8kT SNR / (OSR (OL Vref)^2)

The SNR is the case's SNDR. The thesis neglects distortion in Step 2 and takes SNDR = SNR (Section 3.2.1, Step 2). The quantisation noise is not subtracted from the budget, because Step 1 keeps a combination only when its SQNR at OL clears the SNDR by 10 dB, so it adds at most a tenth to the thermal noise (0.41 dB). Note that the SQNR gate (`docs/optimiser.md`) finds the linear SQNR prediction 6 to 12 dB optimistic at OL itself, so at full input the quantisation noise can take more of the budget than that.

The temperature is the case's. `cases/column.toml` uses 85 C, the hot end of the specification range.

### Equation (10) and equation (13)

Equation (9) of the thesis is SNDR = (V_in,max^2 / 2) / (P_th + P_Q + P_HD) with V_in,max = OL Vref, and equation (10) keeps only the sampling phase, P_th = 2kT / (OSR Cs1). With P_Q and P_HD neglected the two give

    Cs1 = 4kT SNR / (OSR (OL Vref)^2)

which is the "eq. (10)" column of the Step 2 table, half of our bound. Equation (13) is garbled in our copy. Its readable parts are SNR and a kT term over OSR (Vr OL)^2, which is the form above, but the factor in front cannot be read, so we take it from (9) and (10). Without OL the bound would depend on OSR only, and a larger B would no longer lower Cs1 through a larger OL (DR-1). `tests/test_capacitors.py` checks both figures by hand at OL = 0.958 and OL = 0.5.

## DAC-matching bound

Equations (15) to (17) are partly garbled in our copy, so the bound is rebuilt here from the text around them.

Each side has M unit capacitors Cu (1 + d_i) with relative errors d_i of standard deviation sigma. A code with k units high puts k units on REFP and M - k on REFN on the positive side, and the opposite on the negative side. Written relative to the full scale, the differential DAC output is

    v = (2k - M) / M + (2 / M) * sum over the selected units of e_i

up to a gain error, where e_i = ((d_i,p - mean d_p) + (d_i,n - mean d_n)) / 2 is the unit's error with the mean removed (the mean is a gain error and not distortion). The two sides are independent, so e_i has variance sigma^2 / 2 (times (M - 1)/M, which is absorbed below).

With first-order DWA the units are taken in turn from a pointer p[n] that advances by k[n] each sample. The selected units run from p[n-1] to p[n], so their error sum is E[n] - E[n-1] with E[n] = S(p[n]) and S(p) the sum of the e_i below p. For errors that sum to zero, S(p) has variance (sigma^2 / 2) p (M - p) / M, and over a pointer spread evenly on 0 to M - 1 that averages to

    var E = (sigma^2 / 2) (M^2 - 1) / (6M)

Taking E as white, the DAC error is E shaped by (1 - z^-1), whose in-band gain is pi^2 / (3 OSR^3). The in-band error relative to the full scale squared is then

    P_DAC = (2/M)^2 var E pi^2 / (3 OSR^3) = sigma^2 pi^2 (M^2 - 1) / (9 M^3 OSR^3)

The thesis asks that the DAC's signal-to-distortion ratio equal the SNDR (Section 3.2.1, Step 2), which gives sigma^2 <= 9 M^3 OSR^3 OL^2 / (2 pi^2 SNR (M^2 - 1)). The capacitor matching of equation (16), sigma = K / sqrt(A) with A = Cu / C_A, turns it into a bound on the unit, and with Cs1 = M Cu

    Cs1 = 2 pi^2 SNR K^2 C_A (M^2 - 1) / (9 M^2 OSR^3 OL^2)

Since M^2 - 1 = 2^B (2^B - 2), the factor (2^B - 2) that our copy of equation (17) shows appears here too, and a single-bit DAC needs no matching. The copy also shows pi^2, 2^(2 ENOB) (SNR = 1.5 * 2^(2 ENOB)), 3 OSR^3 and the capacitance density, all of which appear. Its leading factor cannot be read. Ours differs from a single-ended form by the averaging of the two sides (a factor of 2) and uses the signal at OL, as the kT/C bound does.

The white-pointer assumption does not hold exactly. On a busy loop the pointer moves by about M/2 a sample, so most of E lies near fs/2 and little of it is in band. `test_dwa_model_against_monte_carlo` applies DWA to the codes of the column modulator (feed-forward, N = 2, B = 3, OSR 32, tone 6 dB below OL) with 400 seeded draws of unit errors on both sides, and the simulated in-band error is 0.21 of P_DAC. The bound is therefore about 7 dB conservative there. The test holds the ratio between 0.15 and 0.30, so a factor of 2 in the formula fails it.

## Later integrators

The sampling noise of integrator i (i > 1) reaches the input through the integrators ahead of it, whose in-band gain rises as 1/omega per stage. Referred to the input, its in-band power is kT/Cs,i per side times (pi/OSR)^(2i-2) / (2i - 1), divided by the squared product of the gains g_j in front of it. Setting it equal to the contribution of Cs1 gives equation (18),

    Cs,i = Cs1 pi^(2i-2) / ((2i - 1) OSR^(2i-2) prod_{j<i} g_j^2)

and each Cs,i is at least the minimum capacitor. The gains are those of the loop that `hodac.modulator` realises, a chain of delaying integrators without swing scaling: the input weight a1 and then 1 for feedback, and 1 throughout for feed-forward. Scaling for the integrator swing will lower the gains and raise Cs,i when it is added. `tests/test_capacitors.py` checks i = 2 and i = 3 by hand.

## Results

`make optimise` on `cases/hrlb.toml` and `.venv/bin/hodac optimise cases/column.toml --step 2`:

| case | point | kT/C | eq. (10) | matching | minimum | binding | Cs1 | Cs,2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hrlb | both topologies, N = 2, B = 5, OSR 64, OL 0.993 | 3374 fF | 1687 fF | 68.1 fF | 1550 fF | kT/C | 3374 fF (31 x 108.8 fF) | 50 fF |
| column | both topologies, N = 2, B = 3, OSR 32, OL 0.958 | 8.4 fF | 4.2 fF | 0.011 fF | 15.0 fF | minimum | 15.0 fF (7 x 2.15 fF) | 2.15 fF |

In the column case the minimum capacitor binds for 33 of the 40 kept combinations and kT/C for the 7 others. integrator1 is drawn with Cs = 172.5 fF per side, far above all three bounds, because the coefficient row (cap_cmim mismatch) and the loop gain set its unit (`docs/integrator1.md`, Capacitors).
