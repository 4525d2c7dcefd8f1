# Power model

The power of a modulator follows from its capacitors, so the model starts with the first sampling capacitor Cs1 (Step 2 of the reconfigurable biopotential ADC thesis, Section 3.2.3). Cs1 is the largest of four bounds, each computed for every (topology, N, B, OSR) that Step 1 keeps:

- thermal noise (kT/C) of both clock phases at the overload level,
- DAC matching with first-order DWA,
- the case's minimum capacitor (`min_capacitor`), which Cs1 must reach as a whole,
- the case's smallest unit (`min_unit`), once for each of the M = 2^B - 1 DAC units.

The unit is then Cu = Cs1 / M, so Cs1 is always a whole number of units and no unit is below the smallest unit. `hodac/capacitors.py` implements the bounds, and `hodac optimise CASE --step 2` prints them beside the Step 1 table (and `step2.csv` holds them after any run of two or three steps).

Throughout, Vref is the differential full scale of the DAC (REFP - REFN for integrator1) and OL is the overload level of Step 1 as a share of it, so the largest input is a sine of amplitude OL Vref with power (OL Vref)^2 / 2.

## kT/C bound

The noise budget of the slides on power-efficient data converters sets the noise power to V_FS^2 / (8 * 10^(SNR/10)). With V_FS the differential peak-to-peak input at overload, 2 OL Vref, the budget is (OL Vref)^2 / 2 / SNR, the power of the largest sine over the SNR.

In phase 1 each side samples kT/Cs1 onto its capacitor. In phase 2 the switches and the OTA leave about another kT/Cs1 on each side when the charge moves onto Ci (second review, case 2). The four samples are independent and white, so the differential noise is 4kT/Cs1 per cycle and 4kT/(OSR Cs1) in band (`test_thermal_noise_by_hand`). Setting this equal to the budget gives

    Cs1 = 8kT SNR / (OSR (OL Vref)^2)

The SNR is the case's SNDR. The thesis neglects distortion in Step 2 and takes SNDR = SNR (Section 3.2.1, Step 2). The quantisation noise is not subtracted from the budget, because Step 1 keeps a combination only when its SQNR at OL clears the SNDR by 10 dB, so it adds at most a tenth to the thermal noise (0.41 dB). Note that the SQNR gate (`docs/optimiser.md`) finds the linear SQNR prediction 6 to 12 dB optimistic at OL itself, so at full input the quantisation noise can take more of the budget than that.

The temperature is the case's. `cases/column.toml` uses 85 C, the hot end of the specification range.

### Equation (10) and equation (13)

Equation (9) of the thesis is SNDR = (V_in,max^2 / 2) / (P_th + P_Q + P_HD) with V_in,max = OL Vref, and equation (10) keeps only the sampling phase, P_th = 2kT / (OSR Cs1). With P_Q and P_HD neglected the two give

    Cs1 = 4kT SNR / (OSR (OL Vref)^2)

which is the "eq. (10)" column of the Step 2 table, half of our bound. Equation (13) is garbled in our copy. Its readable parts are SNR and a kT term over OSR (Vr OL)^2, which is the form above, but the factor in front cannot be read, so we take it from (9) and (10). Without OL the bound would depend on OSR only, and a larger B would no longer lower Cs1 through a larger OL (DR-1). `test_ktc_bound_by_hand` checks both figures by hand at OL = 0.958 and OL = 0.5.

### A reading of Table XII

The published HRLB Cs1 of 28 pF (Section 4.2.2, Table XII, feed-forward N = 2, B = 5, OSR 64) is 8.3 times the tool's 3.37 pF. One reading reproduces it: the single-phase equation (10), Cs1 = 4kT SNR / (OSR (OL Vref)^2), with SNR = SNDR + 10 dB, the margin that Step 1 puts on the quantisation noise, and OL of about 0.77. With the case's values (T = 300 K, Vref = 1 V, SNDR = 98.08 dB):

    SNR = 10^(108.08/10) = 6.427e10
    4kT SNR / OSR = 1.6568e-20 J * 6.427e10 / 64 = 1.6637e-11 F
    Cs1 = 16.64 pF / OL^2

| OL | source | Cs1 |
| --- | --- | --- |
| 0.993 | the tool's OL for (2, 5, 64) (`.venv/bin/hodac optimise cases/hrlb.toml --step 2`) | 16.87 pF |
| 0.7708 | the OL that gives exactly 28 pF, sqrt(16.637 / 28) | 28.0 pF |

The same margin with both phases counted would give 33.7 pF at OL 0.993 and would need OL 1.09 for 28 pF, and equation (10) without the margin needs OL 0.244. Our copy of the thesis gives no OL for (2, 5), so the reading cannot be confirmed. The tool keeps SNR = SNDR and both phases, and has no case key for the margin.

## DAC-matching bound

Equations (15) to (17) are partly garbled in our copy, so the bound is rebuilt here from the text around them.

Each side has M unit capacitors Cu (1 + d_i) with relative errors d_i of standard deviation sigma. A code with k units high puts k units on REFP and M - k on REFN on the positive side, and the opposite on the negative side. Written relative to the full scale, the differential DAC output is

    v = (2k - M) / M + (2 / M) * sum over the selected units of e_i

up to a gain error, where e_i = ((d_i,p - mean d_p) + (d_i,n - mean d_n)) / 2 is the unit's error with the mean removed (the mean is a gain error and not distortion). The two sides are independent, so e_i has variance sigma^2 / 2 (times (M - 1)/M, which is absorbed below).

With first-order DWA the units are taken in turn from a pointer p[n] that advances by k[n] each sample. The selected units run from p[n-1] to p[n], so their error sum is E[n] - E[n-1] with E[n] = S(p[n]) and S(p) the sum of the e_i below p. For errors that sum to zero, S(p) has variance (sigma^2 / 2) p (M - p) / M, and over a pointer spread evenly on 0 to M - 1 that averages to

    var E = (sigma^2 / 2) (M^2 - 1) / (6M)

Taking E as white, the DAC error is E shaped by (1 - z^-1), whose in-band gain is pi^2 / (3 OSR^3). The in-band error relative to the full scale squared is then

    P_DAC = (2/M)^2 var E pi^2 / (3 OSR^3) = sigma^2 pi^2 (M^2 - 1) / (9 M^3 OSR^3)

The thesis asks that the DAC's signal-to-distortion ratio equal the SNDR (Section 3.2.1, Step 2), which gives sigma^2 <= 9 M^3 OSR^3 OL^2 / (2 pi^2 SNR (M^2 - 1)). The capacitor matching of equation (16), sigma = K / sqrt(A) with A = Cu / C_A, turns it into a bound on the unit, and with Cs1 = M Cu (`test_matching_bound_by_hand`)

    Cs1 = 2 pi^2 SNR K^2 C_A (M^2 - 1) / (9 M^2 OSR^3 OL^2)

Since M^2 - 1 = 2^B (2^B - 2), the factor (2^B - 2) that our copy of equation (17) shows appears here too, and a single-bit DAC needs no matching. The copy also shows pi^2, 2^(2 ENOB) (SNR = 1.5 * 2^(2 ENOB)), 3 OSR^3 and the capacitance density, all of which appear. Its leading factor cannot be read. Ours differs from a single-ended form by the averaging of the two sides (a factor of 2) and uses the signal at OL, as the kT/C bound does.

The white-pointer assumption does not hold exactly. On a busy loop the pointer moves by about M/2 a sample, so most of E lies near fs/2 and little of it is in band. `test_dwa_model_against_monte_carlo` applies DWA to the codes of the column modulator (feed-forward, N = 2, B = 3, OSR 32, tone 6 dB below OL) with 400 seeded draws of unit errors on both sides, and the simulated in-band error is 0.21 of P_DAC. The bound is therefore about 7 dB conservative there. The test holds the ratio between 0.15 and 0.30, so a factor of 2 in the formula fails it.

## Later integrators

The sampling noise of integrator i (i > 1) reaches the input through the integrators ahead of it, whose in-band gain rises as 1/omega per stage. Referred to the input, its in-band power is kT/Cs,i per side times (pi/OSR)^(2i-2) / (2i - 1), divided by the squared product of the gains g_j in front of it. Setting it equal to the contribution of Cs1 gives equation (18),

    Cs,i = Cs1 pi^(2i-2) / ((2i - 1) OSR^(2i-2) prod_{j<i} g_j^2)

and each Cs,i is at least the minimum capacitor as a whole. The gains are those of the scaled loop (Step 3, Integrator scaling below), in which the largest output of every integrator, with the tone 0.5 dB below OL, equals the case's share of Vref. `test_later_capacitor_by_hand` and `test_third_integrator_by_hand` check i = 2 and i = 3 by hand, and `test_later_capacitor_uses_the_scaled_gain` checks that the HRLB feedback point uses its scaled gain.

## Minimum capacitor and smallest unit

A case gives two floors. `min_capacitor` holds a sampling capacitor as a whole, Cs1 and every Cs,i. `min_unit` holds one element, each of the M units of Cs1 and the capacitors of the quantiser. Cs1 must reach both min_capacitor and M min_unit, and Cs,i only min_capacitor. `step2.csv` gives them as two columns, `minimum_ff` (min_capacitor) and `unit_minimum_ff` (M min_unit), and names the binding one `minimum` or `unit minimum`. A tie goes to the earlier of kT/C, matching, minimum and unit minimum.

The thesis states 50 fF for the sampling capacitors after the first, for the matching of the loop coefficients (Section 4.2.2), so it is a floor on whole capacitors. Its own model applies it to no unit: the LRHB Cs1 of Table XII is 0.2 pF at B = 4, or 13.3 fF a unit. The smallest capacitor of the 0.18 um process is 36 fF (Section 4.4), and the chip had to raise the LRHB Cs1 to 15 units of it.

| case | min_capacitor | min_unit | reason |
| --- | --- | --- | --- |
| `hrlb` | 50 fF | 36 fF | the thesis's floor for whole capacitors, and the smallest capacitor that its process draws, which the chip had to respect though the model did not |
| `column` | 2.15 fF | 2.15 fF | the smallest cap_cmim that MIM.a and MIM.f allow (1.145 um square), for both |

Note that the later DACs of a feedback loop are multi-bit as well, but the tool does not split Cs,i into units, so min_unit does not reach them. The HRLB feedback point (N = 2, B = 5, OSR 64) has Cs,2 = 119.2 fF, which over 31 units would be 3.8 fF each.

The quantiser's capacitors take min_unit. The C of the SAR array in equation (41) is by the thesis's text the unit of a binary array. The level-shifter capacitor C_ls of the flash, equation (40), is one capacitor per comparator. It sets no loop coefficient and its mismatch only moves a threshold, which the loop shapes, so the matching floor of whole capacitors does not apply to it. `published_rows` (the comparison with the published point) takes the published Cs1 as given and holds the Cs,i it derives from it to min_capacitor.

## Results of Step 2

`.venv/bin/hodac optimise cases/hrlb.toml --step 2` and `.venv/bin/hodac optimise cases/column.toml --step 2`:

| case | point | kT/C | eq. (10) | matching | minimum | M x min unit | binding | Cs1 | Cs,2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hrlb | both topologies, N = 2, B = 5, OSR 64, OL 0.993 | 3374 fF | 1687 fF | 68.1 fF | 50 fF | 1116 fF | kT/C | 3374 fF (31 x 108.8 fF) | 119.2 fF feedback, 50 fF feed-forward |
| column | both topologies, N = 2, B = 3, OSR 32, OL 0.958 | 8.4 fF | 4.2 fF | 0.011 fF | 2.15 fF | 15.05 fF | unit minimum | 15.05 fF (7 x 2.15 fF) | 2.15 fF |

kT/C binds at every HRLB point (`test_hrlb_is_set_by_kt_over_c` holds it at feed-forward N = 2, B = 5, OSR 64). In the column case the unit minimum binds for 33 of the 40 kept combinations and kT/C for the 7 others, and the whole minimum binds nowhere. Matching binds in neither case. At the largest matching constant and density that a case file takes (10 %um and 100 fF/um2) the matching bound of the column point rises to 71.5 fF and sets Cs1 and its units (`test_matching_binds_at_the_largest_mismatch`). integrator1 is drawn with Cs = 172.5 fF per side, far above all three bounds, because the coefficient row (cap_cmim mismatch) and the loop gain set its unit (`docs/integrator1.md`, Capacitors).

## Step 3, power

Each point that Step 2 sizes gets a power budget of four terms, as in equation (19) of the thesis (Sections 3.2.4 to 3.2.9, Table IV): the static power of the OTAs, the dynamic power of the switched capacitors, the quantiser and the DWA logic. `hodac/power.py` implements them and `hodac optimise CASE` chooses the point with the least total. The sampling frequency is fs = 2 BW OSR.

### Integrator scaling

The loop of `hodac.modulator` is a chain of unscaled integrators. Before any capacitor ratio can be given, each state is scaled so that its largest magnitude with a tone at the overload level equals the case's swing, as a share of Vref (the thesis scales its coefficients the same way, Section 4.2.2). The gain of integrator i, Cs,i / Ci,i, is then its scale over the scale of integrator i - 1, and integrator 1 also carries the input weight (a1 in feedback, 1 in feed-forward). Equation (18) of Step 2 uses these gains.

The states are read 0.5 dB below OL (0.944 OL, `test_scaling_reads_half_a_db_below_overload`), one step of the overload grid, because at OL itself three feedback loops of the HRLB case (N = 3, B = 4 and 5, and N = 4, B = 4) run away in the difference equations and others show the excursions of overload (a scan of `modulator.state_peaks` over every (N, B) of the case at 1, 0.94, 0.89 and 0.5 times OL, run while building and not kept). `test_loop_that_diverges_is_refused` keeps the case N = 3, B = 4. A loop whose states pass 100 times full scale at the scaling amplitude is refused.

### Static power

Each integrator's OTA must settle its small-signal error with GBW = 5 fs and move the charge of its phase-2 transfer. With the input devices in weak inversion the current for GBW is (equation (23))

    I_ss = GBW * 2 pi * n * V_T * Ceq,   Ceq = Cs + CL (1 + Cs / Ci)

with n = 1.4 (the thesis gives 1.3 to 1.5), V_T = kT/q at the case temperature, and Ceq from equation (22) without the OTA's input capacitance (`test_effective_load_by_hand`, `test_settling_current_by_hand`). The load CL of integrator i is the sampling capacitor of integrator i + 1 in the phase in which it connects. The last integrator's load is taken as zero, as the thesis does for the small adder and quantiser capacitors. The static power of one OTA is equation (20) in currents,

    P = VDD * (alpha * theta * q * Cs * Vref * fs + beta * zeta * I_ss)

where q is the charge the integrator moves in a period over Cs Vref. Table III of the thesis, which gives alpha, beta, theta and zeta, is missing from our copy, so they are derived below from the branch currents of each OTA. A fully differential OTA is assumed throughout, with I1 the current of one input device at balance.

| OTA | class | supply current | output current while slewing | alpha | beta | theta | zeta |
| --- | --- | --- | --- | --- | --- | --- | --- |
| current mirror, ratio M = 2 | A | 2 I1 (1 + M) | 2 M I1 | (1 + M)/M = 1.5 | 2 (1 + M)/M = 3 | 1 + rho = 2 | 1 |
| folded cascode | A | 4 I1 | 2 I1 | 2 | 4 | 2 | 1 |
| Castello class AB, M = 2, F = 0.25, 0.5, 1 | AB | 2 I1 (1 + M + 2F) at rest | on demand | (1 + M)/M = 1.5 | 2 (1 + M + 2F)/M = 3.5 to 5 | 1 | 1 |

The rows follow from these currents:

- The current-mirror OTA has a tail of 2 I1 and two output branches of M I1 each. Its transconductance is M gm1, so the input device needs I_ss/M and the supply carries 2 (1 + M)/M times I_ss, which is beta. While slewing the whole tail is steered to one side and mirrored, so the output gets 2 M I1 of the 2 I1 (1 + M) that the supply delivers, which gives alpha.
- The folded cascode has a tail of 2 I1, and each pmos source carries 2 I1 so that neither folded branch turns off while the whole tail is steered (integrator1 is drawn the same way, 90 uA in the tail and in each source). The supply carries 4 I1 for a transconductance of gm1, so beta = 4, and the output slews with 2 I1, so alpha = 2.
- The class-AB (Castello) OTA has the current-mirror input stage and a class-AB output branch biased at F times the tail current on each side. At rest the supply carries 2 I1 (1 + M + 2F). While slewing it delivers the output current and the mirrored input current that drives it, so alpha is (1 + M)/M as for the current mirror.

The thesis holds every tail current and every class-AB output bias at 50 nA or more, for matching (Section 3.2.5.7). The tail is raised to 50 nA where settling needs less (`test_tail_is_held_at_50_na`), and a class-AB OTA whose output bias F times its tail falls below 50 nA is not used, so at the small currents of the HRLB case F = 0.25 and 0.5 often drop out. A bias of exactly 50 nA is used, as F = 1 on a tail held at 50 nA has it (`test_class_ab_bias_on_the_floor_is_used`).

theta and zeta turn the charge and the current of the integrating phase into an average over the period. A class-A OTA carries a fixed current, which must move the largest charge of any period within the integrating phase, a share 1/(1 + rho) of the period, with rho = 1 for equal phases. Its current flows in the sampling phase as well, so theta = 1 + rho. A class-AB OTA draws the charge when it moves it, once per period, so theta = 1. For both, the settling current I_ss is a bias current that flows the whole period, and GBW = 5 fs already refers to the whole period, so zeta = 1. The thesis sets F to 0.25, 0.5 or 1, and every value is tried.

#### Large-signal charge

Equations (25) to (28) are partly garbled in our copy. They express the charge of the integrating phase through the normalised input x and the DAC level k/M, and (30) to (32) average it over a sine for a class-AB OTA. We take the same charge from the loop itself. Integrator i moves Ci times the step of its scaled output in each period, which over Cs,i Vref is the step of its unscaled state times the scale of the integrator before it (or divided by the input weight for integrator 1). For integrator 1 that is |u - v| over the full scale, the input less the DAC level. The loop runs with the tone at the scaling amplitude, and a class-A OTA is sized for the largest charge of the run while a class-AB OTA takes the mean (`test_class_a_carries_the_largest_charge_and_class_ab_the_mean`). `test_first_stage_charge_is_input_minus_feedback` checks integrator 1 against |u - v| from the codes, and `test_second_feed_forward_stage_moves_its_swing` checks that the second feed-forward integrator, which integrates the scaled output of the first alone, moves exactly the swing at most.

With this model a multi-bit loop moves little charge (|u - v| is a few LSB), so the small-signal term decides and the current mirror wins, while a single-bit loop moves a large charge and the class-AB OTA wins. In the HRLB case (`make optimise`, `step3.csv`) the current mirror is chosen at every multi-bit point and the class-AB OTA (F = 1) at the single-bit one (feedback, N = 4, B = 1), which is the trend of Fig. 15 of the thesis. The OTA is chosen for each point, so it may change with the OSR.

### Dynamic power

Equation (34) charges the switched capacitance to Vref once a period, P = Vref^2 Ctot fs. In feedback every integrator has a DAC, so Ctot counts the sampling and integrating capacitors of both sides of all N integrators, Ctot = 2 sum Cs,i (1 + 1/g_i), equation (35). In feed-forward only the first integrator has one, Ctot = 2 Cs,1 (1 + 1/g_1), equation (36). `test_dynamic_power_by_hand` checks both by hand.

### Quantiser

A single-bit loop uses one dynamic comparator, equation (37). Our copy of (37) is garbled. Its readable parts are the supply, the minimum gate length, the sampling rate, an effective voltage Veff = delta VDD - epsilon Vth with delta = 0.6 and epsilon = 0.3, the input swing Vin and the constant eta = 32100. We read it as

    P_comp = VDD * Lmin * fs * Veff^2 / (eta * Vin)

with Lmin in metres and Vin = Vref. With the HRLB case's inputs it gives 1.2 pJ per comparison (by hand, 180e-9 * 0.465^2 / 32100, `test_comparator_by_hand`). With eta in the numerator, or with Lmin squared, the energy is off by many orders of magnitude, but the form is not certain. The case gives Lmin and Vth (`min_length` and `threshold`).

A multi-bit loop uses the lesser of a flash and a SAR quantiser. The flash has 2^B - 1 comparators and a resistor ladder that settles to 2^-(B+1) in half a period through the level-shifter capacitor, equation (40), P_flash = (2^B - 1) P_comp + VDD^2 (fs/2) C_ls (B + 1) ln 2. The SAR makes B comparisons and switches a binary array of 2^B unit capacitors with an average factor of 1.5, equation (41), P_SAR = B P_comp + 2 VDD^2 1.5 2^B C fs. Both take the case's smallest unit for C_ls and C (Minimum capacitor and smallest unit, above). Table IV of our copy writes (2^B - 1) in place of 2^B for the array, and we follow the text.

### DWA

Equation (44) counts the switched inverter loads of the DWA logic per sample, (2^B - 1)(B + 1) + sum over n from 0 to B - 1 of (2^B - 2^n) + 8B, with the lower limit of the sum read from a garbled line. Each load switches C_inv VDD^2 per sample, equation (43), and the case's gate energy is C_inv VDD^2 / 2 (5 fJ for 10 fF at 1 V in the thesis), so P_DWA = 2 E_gate fs times the count (`test_dwa_by_hand`). A single-bit loop has no DWA.

### Figure of merit

The FoM is P / (2 BW 2^ENOB), equation (1) (`test_figure_of_merit_by_hand`), with the ENOB of the case's SNDR target, (SNDR - 1.76)/6.02. It is not the ENOB the point would reach, which the tool does not predict.
