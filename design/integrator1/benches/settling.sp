* integrator1 settling of a 0.3 V differential output step

* OPERATING POINT
.param p_vcm=0.6                         $ operating.vcm
.param p_refp=0.8                        $ operating.refp
.param p_refn=0.4                        $ operating.refn
.param p_vcmi=0.7                        $ operating.vcmi
.param p_vcmo=0.55                       $ operating.vcmo
.param p_ibias=15u                       $ operating.ibias
.param p_fs=20e6                         $ operating.fs

* NEXT-STAGE LOAD
.param p_next_stage=100f                 $ load.next_stage
.param p_adder=50f                       $ load.adder
.param p_wiring=10f                      $ load.wiring
.param p_sw_top_n_w=2.0u                 $ device.sw_top_n.w
.param p_sw_top_n_l=0.13u                $ device.sw_top_n.l
.param p_sw_top_p_w=4.0u                 $ device.sw_top_p.w
.param p_sw_top_p_l=0.13u                $ device.sw_top_p.l
.param p_sw_top_p_ng=2                   $ device.sw_top_p.ng

* CLOCK
.param tper={1/p_fs}
.param half={tper/2}
.param tedge=0.2n
.param tgap=1n                           $ non-overlap, fall start to rise start
.param tearly=1n
.param tlong=100n                        $ extra length of the last phase 2
.param tmax=20p

* SEQUENCE
* Cycle 0 moves the output by -0.15 V (seven bits high, 0.1 V in), cycles 1 to
* 15 move it by nothing (four bits high) while the CMFB settles, and cycle 16
* steps it by +0.3 V (no bit high, 0.2 V in) in a phase 2 that is held high.
.param ncycles=16
.param vid_pre=0.1
.param vid_hold={(p_refp-p_refn)/7}
.param vid_step=0.2
.param tfirst={tper+half/2}              $ code change, inside phase 1 of cycle 1
.param tlast={ncycles*tper+half/2}       $ code change, inside phase 1 of cycle 16
.param tin1={half+half/4}                $ input change, inside phase 2 of cycle 0
.param tin2={(ncycles-1)*tper+half+half/4}
.param tstep={ncycles*tper+half+tgap/2}  $ PH2 rising edge of the step
.param tstop={tstep+half+tlong}

* SUPPLIES AND REFERENCES
VVDD vdd 0 {vdd}
VLOAD vddl 0 {vdd}
VREFP refp 0 {p_refp}
VREFN refn 0 {p_refn}
VVCMI vcmi 0 {p_vcmi}
VVCMO vcmo 0 {p_vcmo}
IBIAS 0 ibias {p_ibias}

* INPUTS AND CODE
VINP inp 0 pwl(0 {p_vcm+vid_pre/2} {tin1} {p_vcm+vid_pre/2} {tin1+tedge} {p_vcm+vid_hold/2}
+ {tin2} {p_vcm+vid_hold/2} {tin2+tedge} {p_vcm+vid_step/2})
VINN inn 0 pwl(0 {p_vcm-vid_pre/2} {tin1} {p_vcm-vid_pre/2} {tin1+tedge} {p_vcm-vid_hold/2}
+ {tin2} {p_vcm-vid_hold/2} {tin2+tedge} {p_vcm-vid_step/2})
VD0 d0 0 pwl(0 {vdd} {tlast} {vdd} {tlast+tedge} 0)
VD1 d1 0 pwl(0 {vdd} {tlast} {vdd} {tlast+tedge} 0)
VD2 d2 0 pwl(0 {vdd} {tlast} {vdd} {tlast+tedge} 0)
VD3 d3 0 pwl(0 {vdd} {tlast} {vdd} {tlast+tedge} 0)
VD4 d4 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+tedge} 0)
VD5 d5 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+tedge} 0)
VD6 d6 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+tedge} 0)

* PHASES
* Each phase is a train of 16 periodic pulses in series with one more pulse:
* phase 1 of cycle 0, in which the operating point is found, or the long phase 2
* of the step.
VPH1 ph1 ph1x pulse(0 {vdd} {tper+tgap/2} {tedge} {tedge} {half-tgap-tedge} {tper} {ncycles})
VPH1X ph1x 0 pulse({vdd} 0 {half-tgap/2} {tedge} {tedge} 1)
VPH1E ph1e ph1ex pulse(0 {vdd} {tper+tgap/2} {tedge} {tedge} {half-tgap-tearly-tedge} {tper} {ncycles})
VPH1EX ph1ex 0 pulse({vdd} 0 {half-tgap/2-tearly} {tedge} {tedge} 1)
VPH2 ph2 ph2x pulse(0 {vdd} {half+tgap/2} {tedge} {tedge} {half-tgap-tedge} {tper} {ncycles})
VPH2X ph2x 0 pulse(0 {vdd} {tstep} {tedge} {tedge} 1)
VPH2E ph2e ph2ex pulse(0 {vdd} {half+tgap/2} {tedge} {tedge} {half-tgap-tearly-tedge} {tper} {ncycles})
VPH2EX ph2ex 0 pulse(0 {vdd} {tstep} {tedge} {tedge} 1)
BPH1B ph1b 0 v={vdd}-v(ph1)
BPH1EB ph1eb 0 v={vdd}-v(ph1e)
BPH2B ph2b 0 v={vdd}-v(ph2)
BPH2EB ph2eb 0 v={vdd}-v(ph2e)

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn refp refn vcmi vcmo ibias d6 d5 d4 d3 d2 d1 d0
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb integrator1

* LOAD, PLUS SIDE
CWP outp 0 {p_wiring}
XTSPN outp ph2 lsp 0 sg13_lv_nmos w={p_sw_top_n_w} l={p_sw_top_n_l} ng=1 m=1
XTSPP outp ph2b lsp vddl sg13_lv_pmos w={p_sw_top_p_w} l={p_sw_top_p_l} ng={p_sw_top_p_ng} m=1
XRSPN vcmo ph1 lsp 0 sg13_lv_nmos w={p_sw_top_n_w} l={p_sw_top_n_l} ng=1 m=1
XRSPP vcmo ph1b lsp vddl sg13_lv_pmos w={p_sw_top_p_w} l={p_sw_top_p_l} ng={p_sw_top_p_ng} m=1
CSP lsp 0 {p_next_stage}
XTAPN outp ph2 lap 0 sg13_lv_nmos w={p_sw_top_n_w} l={p_sw_top_n_l} ng=1 m=1
XTAPP outp ph2b lap vddl sg13_lv_pmos w={p_sw_top_p_w} l={p_sw_top_p_l} ng={p_sw_top_p_ng} m=1
XRAPN vcmo ph1 lap 0 sg13_lv_nmos w={p_sw_top_n_w} l={p_sw_top_n_l} ng=1 m=1
XRAPP vcmo ph1b lap vddl sg13_lv_pmos w={p_sw_top_p_w} l={p_sw_top_p_l} ng={p_sw_top_p_ng} m=1
CAP lap 0 {p_adder}

* LOAD, MINUS SIDE
CWN outn 0 {p_wiring}
XTSNN outn ph2 lsn 0 sg13_lv_nmos w={p_sw_top_n_w} l={p_sw_top_n_l} ng=1 m=1
XTSNP outn ph2b lsn vddl sg13_lv_pmos w={p_sw_top_p_w} l={p_sw_top_p_l} ng={p_sw_top_p_ng} m=1
XRSNN vcmo ph1 lsn 0 sg13_lv_nmos w={p_sw_top_n_w} l={p_sw_top_n_l} ng=1 m=1
XRSNP vcmo ph1b lsn vddl sg13_lv_pmos w={p_sw_top_p_w} l={p_sw_top_p_l} ng={p_sw_top_p_ng} m=1
CSN lsn 0 {p_next_stage}
XTANN outn ph2 lan 0 sg13_lv_nmos w={p_sw_top_n_w} l={p_sw_top_n_l} ng=1 m=1
XTANP outn ph2b lan vddl sg13_lv_pmos w={p_sw_top_p_w} l={p_sw_top_p_l} ng={p_sw_top_p_ng} m=1
XRANN vcmo ph1 lan 0 sg13_lv_nmos w={p_sw_top_n_w} l={p_sw_top_n_l} ng=1 m=1
XRANP vcmo ph1b lan vddl sg13_lv_pmos w={p_sw_top_p_w} l={p_sw_top_p_l} ng={p_sw_top_p_ng} m=1
CAN lan 0 {p_adder}

* INITIAL STATE
* The OTA inputs and the CMFB net are on capacitors alone, so the operating point
* needs them set: a zero integrator state and the CMFB near its bias.
.ic v(xdut.xp)={p_vcmi} v(xdut.xn)={p_vcmi} v(outp)={p_vcmo} v(outn)={p_vcmo} v(xdut.xota.cmfb)=0.4

* The 0.3 mV band is 1e-3 of the step, so the default reltol is too coarse.
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.tran 10p {tstop} 0 {tmax}
.csparam tstep={tstep} tstop={tstop}

* FIGURES
.control
run
let vod = v(outp) - v(outn)
meas tran vod_before find vod at=$&tstep
meas tran vod_final find vod at=$&tstop
let step_v = vod_final - vod_before
let error = abs(vod - vod_final)
meas tran tsettled when error=0.3m cross=last
let settle_ns = (tsettled - $&tstep) * 1e9
print step_v settle_ns
.endc
.end
