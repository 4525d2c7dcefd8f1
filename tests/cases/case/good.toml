[spec]
sndr = "98.08 dB"
bandwidth = "256 Hz"
supply = "1.0 V"
reference = "900 mV"
swing = "30 %"
temperature = "27 C"
min_capacitor = "50fF"
min_unit = "36fF"
gate_energy = "5 fJ"
cap_matching = "2.5 %um"
cap_density = "2 fF/um2"
min_length = "180 nm"
threshold = "450 mV"

[sweep]
topologies = ["feedback", "feed-forward"]
order = [2, 3]
bits = [1, 2]
osr = [12, 128]

[[ntf]]
order = 2
bits = 1
hinf = 1.5
reason = "Lee's criterion for a single-bit loop"

[[ntf]]
order = 2
bits = 2
hinf = 2.5
reason = "multi-bit quantiser keeps the loop stable at a larger norm"

[[ntf]]
order = 3
bits = 1
hinf = 1.45
reason = "slightly under Lee's criterion for a third-order single-bit loop"

[[ntf]]
order = 3
bits = 2
hinf = 3
reason = "multi-bit third-order loop"

# outside the sweep, kept for later runs
[[ntf]]
order = 4
bits = 5
hinf = 7.5
reason = "aggressive multi-bit fourth-order loop"
