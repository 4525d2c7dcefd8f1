[operating]
vdd = 1.2
vcm = 0.6
