* integrator1 supply current at mid-scale code

* OPERATING POINT, LOAD AND DEVICE UNDER TEST
.include $ROOT/design/integrator1/benches/common.inc

* Mid-scale code (D0..D3 high) sends one unit more to REFP than to REFN on each
* side, and this input cancels its charge, so the output stays near zero.
.param vid={(2*4-p_sampling_units)*(p_refp-p_refn)/p_sampling_units}

.param tstart={20*tper}
.param tstop={28*tper}

* INPUTS AND CODE
VINP inp 0 {p_vcm+vid/2}
VINN inn 0 {p_vcm-vid/2}
VD0 d0 0 {vdd}
VD1 d1 0 {vdd}
VD2 d2 0 {vdd}
VD3 d3 0 {vdd}
VD4 d4 0 0
VD5 d5 0 0
VD6 d6 0 0

* PHASES
* The run starts inside phase 1, so every switched node has a DC path at the operating point.
VPH1 ph1 0 pulse({vdd} 0 {half-tgap/2} {tedge} {tedge} {half+tgap-tedge} {tper})
VPH1B ph1b 0 pulse(0 {vdd} {half-tgap/2} {tedge} {tedge} {half+tgap-tedge} {tper})
VPH1E ph1e 0 pulse({vdd} 0 {half-tgap/2-tearly} {tedge} {tedge} {half+tgap+tearly-tedge} {tper})
VPH1EB ph1eb 0 pulse(0 {vdd} {half-tgap/2-tearly} {tedge} {tedge} {half+tgap+tearly-tedge} {tper})
VPH2 ph2 0 pulse(0 {vdd} {half+tgap/2} {tedge} {tedge} {half-tgap-tedge} {tper})
VPH2B ph2b 0 pulse({vdd} 0 {half+tgap/2} {tedge} {tedge} {half-tgap-tedge} {tper})
VPH2E ph2e 0 pulse(0 {vdd} {half+tgap/2} {tedge} {tedge} {half-tgap-tearly-tedge} {tper})
VPH2EB ph2eb 0 pulse({vdd} 0 {half+tgap/2} {tedge} {tedge} {half-tgap-tearly-tedge} {tper})

.options reltol=1e-4
.tran 0.05n {tstop}

* FIGURES
.meas tran supply avg i(VVDD) from={tstart} to={tstop}
.meas tran ota_ua param='-supply*1e6'
.meas tran vod_start find par('v(outp)-v(outn)') at={tstart}
.meas tran vod_end find par('v(outp)-v(outn)') at={tstop}
.end
