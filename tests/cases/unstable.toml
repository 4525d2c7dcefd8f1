# Fifth-order rows at Hinf 8 whose loops never reach a stable SQNR peak with
# two or three bits, beside fourth-order rows that work.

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
topologies = ["feedback"]
order = [4, 5]
bits = [2, 3]
osr = [32, 64]

[[ntf]]
order = 4
bits = 2
hinf = 1.5
reason = "as cases/hrlb.toml"

[[ntf]]
order = 4
bits = 3
hinf = 2.5
reason = "as cases/hrlb.toml"

[[ntf]]
order = 5
bits = 2
hinf = 8
reason = "too aggressive for four levels"

[[ntf]]
order = 5
bits = 3
hinf = 8
reason = "too aggressive for eight levels"
