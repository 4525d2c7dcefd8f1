# Image-sensor column: the modulator that integrator1 belongs to, with the
# references of design/integrator1/params.toml and the sndr row of
# signoff/integrator1.limits.toml.

[spec]
sndr = "60 dB"
bandwidth = "312.5 kHz"
supply = "1.2 V"
reference = "0.4 V"         # REFP - REFN, the differential full scale
swing = "75 %"              # the 0.3 V differential step of the settling row
temperature = "85 C"        # hot end of the specification range
min_capacitor = "2.15 fF"   # smallest cap_cmim that MIM.a and MIM.f allow, 1.145 um square
min_unit = "2.15 fF"        # the same cap_cmim as one DAC unit
gate_energy = "7.2 fJ"      # 10 fF per logic node as in the thesis, at 1.2 V
cap_matching = "1 %um"      # cap_cmim mismatch of the kit
cap_density = "1.5 fF/um2"  # cap_cmim area capacitance of the kit
min_length = "130 nm"       # sg13_lv_nmos
threshold = "0.35 V"        # sg13_lv_nmos, order of magnitude for the comparator

[sweep]
topologies = ["feedback", "feed-forward"]
order = [2, 4]
bits = [1, 5]
osr = [4, 32]               # the column clock is at most 20 MHz

# INTEGRATOR1
# The point that hodac size sizes: the column modulator of the architecture,
# at fs = 2 * 312.5 kHz * 32 = 20 MHz.
[target]
topology = "feed-forward"
order = 2
bits = 3
osr = 32

# Operating point of design/integrator1/params.toml. REFP and REFN are
# centred on VCM and differ by the reference of the spec.
[operating]
vcm = "0.6 V"
refp = "0.8 V"
refn = "0.4 V"
vcmi = "0.7 V"              # OTA input common mode, on the top plates in phase 1
vcmo = "0.55 V"             # between the nmos and pmos stacks of the folded cascode
ibias = "15 uA"             # from the column bias line

# Phase-2 load of integrator1. The three wiring terms inside the block come from
# the sign-off extraction of the tool's first drawn sizing (python -m
# hodac.backend.wiring NETLIST --extraction, docs/sizing.md).
[load]
next_stage = "100 fF"       # sampling capacitor of the second integrator
adder = "50 fF"
wiring = "10 fF"            # between the block and the next stage
output_wiring = "128 fF"    # on OUTP and OUTN, their coupling counted twice
summing_wiring = "54.5 fF"  # on XP and XN
folding_wiring = "48 fF"    # on FN and FP inside the OTA

# NTF INFINITY NORMS
# Single-bit loops use 1.5 (Lee's criterion, thesis Section 3.2.2). The
# multi-bit values come from docs/hinf-study.md: the highest predicted SQNR at
# the overload level among norms whose overload level is 0.8 or more.

[[ntf]]
order = 2
bits = 1
hinf = 1.5
reason = "Lee's criterion for a single-bit loop"

[[ntf]]
order = 3
bits = 1
hinf = 1.5
reason = "Lee's criterion for a single-bit loop"

[[ntf]]
order = 4
bits = 1
hinf = 1.5
reason = "Lee's criterion for a single-bit loop"

[[ntf]]
order = 2
bits = 2
hinf = 3.5
reason = "docs/hinf-study.md, OL 0.905"

[[ntf]]
order = 2
bits = 3
hinf = 3.5
reason = "docs/hinf-study.md, OL 0.958"

[[ntf]]
order = 2
bits = 4
hinf = 3.5
reason = "docs/hinf-study.md, OL 0.981"

[[ntf]]
order = 2
bits = 5
hinf = 3.5
reason = "docs/hinf-study.md, OL 0.993"

[[ntf]]
order = 3
bits = 2
hinf = 2.0
reason = "docs/hinf-study.md, OL 0.848"

[[ntf]]
order = 3
bits = 3
hinf = 4.0
reason = "docs/hinf-study.md, OL 0.824"

[[ntf]]
order = 3
bits = 4
hinf = 6.0
reason = "docs/hinf-study.md, OL 0.891"

[[ntf]]
order = 3
bits = 5
hinf = 6.0
reason = "docs/hinf-study.md, OL 0.940"

[[ntf]]
order = 4
bits = 2
hinf = 1.5
reason = "docs/hinf-study.md, OL 0.918"

[[ntf]]
order = 4
bits = 3
hinf = 2.5
reason = "docs/hinf-study.md, OL 0.824"

[[ntf]]
order = 4
bits = 4
hinf = 4.0
reason = "docs/hinf-study.md, OL 0.842"

[[ntf]]
order = 4
bits = 5
hinf = 8.0
reason = "docs/hinf-study.md, OL 0.840"
