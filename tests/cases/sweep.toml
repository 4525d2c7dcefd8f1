# Small sweep for the Step 1 tests: two orders, two quantisers, two OSRs.

[spec]
sndr = "60 dB"
bandwidth = "312.5 kHz"
supply = "1.2 V"
reference = "1.2 V"
swing = "30 %"
temperature = "300 K"
min_capacitor = "50 fF"
min_unit = "50 fF"
gate_energy = "5 fJ"
cap_matching = "1 %um"
cap_density = "1.5 fF/um2"
min_length = "130 nm"
threshold = "0.35 V"

[sweep]
topologies = ["feedback", "feed-forward"]
order = [2, 3]
bits = [2, 3]
osr = [32, 64]

[[ntf]]
order = 2
bits = 2
hinf = 3.5
reason = "as cases/hrlb.toml"

[[ntf]]
order = 2
bits = 3
hinf = 3.5
reason = "as cases/hrlb.toml"

[[ntf]]
order = 3
bits = 2
hinf = 2.0
reason = "as cases/hrlb.toml"

[[ntf]]
order = 3
bits = 3
hinf = 4.0
reason = "as cases/hrlb.toml"
