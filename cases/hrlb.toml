# HRLB mode of the reconfigurable biopotential modulator: ENOB 16 in 256 Hz
# (thesis Section 4.2.2, Table XI), so SNDR = 6.02 * 16 + 1.76 dB.

[spec]
sndr = "98.08 dB"
bandwidth = "256 Hz"
supply = "1.0 V"
reference = "1.0 V"         # Vref equals the supply in both topologies
swing = "30 %"
temperature = "300 K"
min_capacitor = "50 fF"     # Cs,i for i > 1 (Section 4.2.2), and Cs1 as a whole
# The model behind Table XII sets no floor on a unit (its LRHB Cs1 of 0.2 pF
# has 13.3 fF units), but the chip of Section 4.4 could draw nothing smaller
# than 36 fF and had to raise that Cs1 to 15 units of it.
min_unit = "36 fF"          # smallest capacitor of the 0.18 um process
gate_energy = "5 fJ"        # minimum inverter, 10 fF per logic node
cap_matching = "2.5 %um"
cap_density = "2 fF/um2"
min_length = "180 nm"      # the 0.18 um process of the thesis
threshold = "0.45 V"        # typical of that process, for the comparator

# PUBLISHED CHOICE
# Table XII gives the power-optimal feed-forward point of the HRLB mode. It is
# printed beside the tool's choice and is not a limit.
[published]
source = "thesis Section 4.2.2, Table XII"
topology = "feed-forward"
order = 2
bits = 5
osr = 64
cs1 = "28 pF"
power = "9.5 uW"
fom = "0.2 pJ"

[sweep]
topologies = ["feedback", "feed-forward"]
order = [2, 4]
bits = [1, 5]
osr = [16, 128]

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
