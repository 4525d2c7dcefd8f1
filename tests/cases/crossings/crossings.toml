kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold_1v08"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "wcs"

[[corner]]
name = "ss_cold_1v32"
process = "ss"
vdd = 1.32
temp = -20
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot_1v32"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"

[[corner]]
name = "ff_hot_1v08"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"

[[corner]]
name = "tt_vcm+0.1"
process = "tt"
vdd = 1.2
temp = 27
params = {p_vcm = 0.7}

[[corner]]
name = "tt_vcm-0.1"
process = "tt"
vdd = 1.2
temp = 27
params = {p_vcm = 0.5}

[[spec]]
name = "settling"
figure = "settling.settle_ns"
max = 22
unit = "ns"

[[spec]]
name = "settling_step"
figure = "settling.step_v"
min = 0.285
max = 0.315
unit = "V"

[[spec]]
name = "loop_gain"
figure = "loopgain.loop_gain_db"
min = 45
unit = "dB"
at = {vdd = 1.2}
corners = ["ss_cold_1v08", "ss_cold_1v32", "ff_hot_1v32", "ff_hot_1v08"]

[[spec]]
name = "loop_gain_supply"
figure = "loopgain.loop_gain_db"
stretch = true
unit = "dB"
corners = ["ss_cold_1v08", "ss_cold_1v32", "ff_hot_1v32", "ff_hot_1v08"]

[[spec]]
name = "settling_to_zero"
figure = "settling.settle_ns"
max = 22
unit = "ns"
at = {v_hold = [0.3, -0.3], v_end = 0.0}
corners = ["ss_cold_1v08"]
