# Thermal-limited point for the kT/C gate: SNDR 80 dB leaves the quantisation
# noise of (2, 5, 64) more than 20 dB under the kT/C noise at the tone, and the
# tiny minimum capacitor and unit and the tight matching keep the other bounds
# far below.

[spec]
sndr = "80 dB"
bandwidth = "10 kHz"
supply = "1.0 V"
reference = "1.0 V"
swing = "30 %"
temperature = "300 K"
min_capacitor = "0.1 fF"
min_unit = "0.1 fF"
gate_energy = "5 fJ"
cap_matching = "1 %um"
cap_density = "1.5 fF/um2"
min_length = "180 nm"
threshold = "0.45 V"

[sweep]
topologies = ["feed-forward"]
order = [2, 2]
bits = [5, 5]
osr = [64, 64]

[[ntf]]
order = 2
bits = 5
hinf = 3.5
reason = "docs/hinf-study.md, OL 0.993"
