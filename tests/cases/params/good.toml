# First-cut sizing of integrator1, derived in docs/integrator1.md.
# Widths and lengths in um, capacitor sides in um, voltages in V, currents in A.

[operating]
vdd = 1.2
vcm = 0.6
refp = 0.8
refn = 0.4
vcmi = 0.7
vcmo = 0.55
ibias = 15e-6
fs = 20e6

[capacitors]
unit_w = 3.5
unit_l = 3.5
sampling_units = 7
integrating_units = 14
cmfb_sense_w = 6.0
cmfb_sense_l = 6.0
cmfb_switched_w = 4.0
cmfb_switched_l = 4.0

[load]
next_stage = 100e-15
adder = 50e-15
wiring = 10e-15

# OTA CORE
[device.in]
w = 16.0
l = 0.5
ng = 4

[device.tail]
w = 30.0
l = 4.0
ng = 6

[device.tailc]
w = 4.0
l = 1.0
ng = 1

[device.psrc]
w = 48.0
l = 1.0
ng = 8

[device.pcas]
w = 20.0
l = 1.0
ng = 4

[device.ncas]
w = 16.0
l = 1.0
ng = 4

[device.nsink]
w = 20.0
l = 4.0
ng = 4

# BIAS
[device.bn]
w = 10.0
l = 4.0
ng = 2

[device.bp]
w = 12.0
l = 1.0
ng = 2

[device.bnc]
w = 8.0
l = 1.0
ng = 2

[device.bnc_foot]
w = 1.5
l = 2.0
ng = 1

[device.bpc]
w = 3.0
l = 1.0
ng = 1

[device.bpc_foot]
w = 2.0
l = 1.0
ng = 1

[device.bcr]
w = 4.0
l = 1.0
ng = 1

# SWITCHES
[device.sw_cm_n]
w = 0.5
l = 0.13
ng = 1

[device.sw_cm_p]
w = 1.0
l = 0.13
ng = 1

[device.sw_top_n]
w = 2.0
l = 0.13
ng = 1

[device.sw_top_p]
w = 4.0
l = 0.13
ng = 2

[device.sw_in_n]
w = 1.0
l = 0.13
ng = 1

[device.sw_in_p]
w = 2.0
l = 0.13
ng = 1

[device.sw_ref_n]
w = 1.0
l = 0.13
ng = 1

[device.sw_ref_p]
w = 2.0
l = 0.13
ng = 1

[device.inv_n]
w = 0.5
l = 0.13
ng = 1

[device.inv_p]
w = 1.0
l = 0.13
ng = 1
