* integrator1 ota open loop, DC gain and input-pair operating point
.lib cornerMOSlv.lib mos_CORNER
.lib cornerCAP.lib cap_typ
.temp TEMP
.include ../integrator1.spice
.param vdd=VDD
vdd VDD 0 {vdd}
vcmi cmi 0 0.7
vcmo VCMO 0 0.55
ib VDD IBIAS 15u
vip VIP cmi dc 0 ac 0.5
eim VIN cmi VIP cmi -1
x1 VDD 0 VIP VIN VOP VON IBIAS VCMO 0 VDD 0 VDD ota

* DC model of the CMFB: the control node follows the output common mode.
* The real loop is switched-capacitor and has no DC path in an .op run.
ecm x1.cmfb 0 vol='v(x1.vcr) + 3*((v(VOP)+v(VON))/2-0.55)'
.nodeset v(VOP)=0.55 v(VON)=0.55 v(x1.vcr)=0.42
cl1 VOP 0 300f
cl2 VON 0 300f

.control
set num_threads=1
op
print v(VOP) v(VON) v(x1.tail) v(x1.fn) v(x1.sn) v(x1.vcr) v(x1.cmfb) v(x1.vbnc) v(x1.vbpc) i(vdd)
let gm1 = @n.x1.xm1.nsg13_lv_nmos[gm]
let id1 = @n.x1.xm1.nsg13_lv_nmos[ids]
let gmid1 = gm1/id1
let cgg1 = @n.x1.xm1.nsg13_lv_nmos[cgg]
let vds1 = @n.x1.xm1.nsg13_lv_nmos[vds]
let vsb1 = @n.x1.xm1.nsg13_lv_nmos[vsb]
print gm1 id1 gmid1 cgg1 vds1 vsb1
ac dec 20 1 10G
let a = db(v(VOP)-v(VON))
meas ac a0 find a at=10
.endc
.end
