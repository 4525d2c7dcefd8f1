* integrator1 settling of a 0.3 V differential output step from a held state

* OPERATING POINT, LOAD AND DEVICE UNDER TEST
.include $ROOT/design/integrator1/benches/common.inc

.param tlong=100n                        $ extra length of the last phase 2
.param tmax=20p

* SEQUENCE
* Cycle 0 moves the output from zero to the held state v_hold, cycles 1 to 15
* hold it (four bits high) while the CMFB settles, and cycle 16 steps it to
* v_end in a phase 2 that is held high. Cycle 0 runs at code 0 for a positive
* state, 7 for a negative one and 4 for zero, and the step at code 0 for a rise
* and 7 for a fall. Each input follows from the capacitor ratio and its code,
* so the states stay where they are named when Ci changes. The sign-off step
* runs from -0.15 V to +0.15 V; the crossings configuration sets v_hold and
* v_end for steps across the swing (signoff/integrator1-crossings.toml).
.param v_hold=-0.15
.param v_end=0.15
.param step={v_end-v_hold}
.param ncycles=16
.param k_pre={v_hold > 1e-3 ? 0 : (v_hold < -1e-3 ? 7 : 4)}
.param k_step={step > 0 ? 0 : 7}
.param vref={p_refp-p_refn}
.param vid_pre={v_hold*p_integrating_units/p_sampling_units+(2*k_pre-p_sampling_units)*vref/p_sampling_units}
.param vid_hold={(2*4-p_sampling_units)*vref/p_sampling_units}
.param vid_step={step*p_integrating_units/p_sampling_units+(2*k_step-p_sampling_units)*vref/p_sampling_units}
.param tfirst={tper+half/2}              $ code change, inside phase 1 of cycle 1
.param tlast={ncycles*tper+half/2}       $ code change, inside phase 1 of cycle 16
.param tin1={half+half/4}                $ input change, inside phase 2 of cycle 0
.param tin2={(ncycles-1)*tper+half+half/4}
.param tstep={ncycles*tper+half+tgap/2}  $ PH2 rising edge of the step
.param tstop={tstep+half+tlong}
.param tcm={ncycles*tper-tgap/2-tearly}  $ PH2E fall of cycle 15, where the next stage samples
.param ticm={ncycles*tper+tgap/2+tedge+2n} $ 2 ns into phase 1 of cycle 16

* INPUTS AND CODE
* Bit i is high in a cycle whose code is above i: code k_pre in cycle 0, 4 in
* cycles 1 to 15 and k_step in cycle 16.
VINP inp 0 pwl(0 {p_vcm+vid_pre/2} {tin1} {p_vcm+vid_pre/2} {tin1+tedge} {p_vcm+vid_hold/2}
+ {tin2} {p_vcm+vid_hold/2} {tin2+tedge} {p_vcm+vid_step/2})
VINN inn 0 pwl(0 {p_vcm-vid_pre/2} {tin1} {p_vcm-vid_pre/2} {tin1+tedge} {p_vcm-vid_hold/2}
+ {tin2} {p_vcm-vid_hold/2} {tin2+tedge} {p_vcm-vid_step/2})
VD0 d0 0 pwl(0 {k_pre > 0 ? vdd : 0} {tfirst} {k_pre > 0 ? vdd : 0} {tfirst+tedge} {vdd}
+ {tlast} {vdd} {tlast+tedge} {k_step > 0 ? vdd : 0})
VD1 d1 0 pwl(0 {k_pre > 1 ? vdd : 0} {tfirst} {k_pre > 1 ? vdd : 0} {tfirst+tedge} {vdd}
+ {tlast} {vdd} {tlast+tedge} {k_step > 1 ? vdd : 0})
VD2 d2 0 pwl(0 {k_pre > 2 ? vdd : 0} {tfirst} {k_pre > 2 ? vdd : 0} {tfirst+tedge} {vdd}
+ {tlast} {vdd} {tlast+tedge} {k_step > 2 ? vdd : 0})
VD3 d3 0 pwl(0 {k_pre > 3 ? vdd : 0} {tfirst} {k_pre > 3 ? vdd : 0} {tfirst+tedge} {vdd}
+ {tlast} {vdd} {tlast+tedge} {k_step > 3 ? vdd : 0})
VD4 d4 0 pwl(0 {k_pre > 4 ? vdd : 0} {tfirst} {k_pre > 4 ? vdd : 0} {tfirst+tedge} 0
+ {tlast} 0 {tlast+tedge} {k_step > 4 ? vdd : 0})
VD5 d5 0 pwl(0 {k_pre > 5 ? vdd : 0} {tfirst} {k_pre > 5 ? vdd : 0} {tfirst+tedge} 0
+ {tlast} 0 {tlast+tedge} {k_step > 5 ? vdd : 0})
VD6 d6 0 pwl(0 {k_pre > 6 ? vdd : 0} {tfirst} {k_pre > 6 ? vdd : 0} {tfirst+tedge} 0
+ {tlast} 0 {tlast+tedge} {k_step > 6 ? vdd : 0})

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

* The 0.3 mV band is 1e-3 of the step, so the default reltol is too coarse.
* At reltol 1e-5 Newton needs up to about 1600 iterations for the operating
* point of the RC-extracted block, so itl1 is raised from 100. With too few,
* ngspice falls back to its transient operating point, which drops the .ic.
.options reltol=1e-5 abstol=1e-13 vntol=1e-7 itl1=5000
.tran 10p {tstop} 0 {tmax}
.csparam tstep={tstep} tstop={tstop} tcm={tcm} ticm={ticm} vcmi_v={p_vcmi} vcmo_v={p_vcmo} v_hold={v_hold} step_target={step}

* FIGURES
.control
run

* OUTPUT COMMON MODE UNDER CLOCKING
let voc = (v(outp) + v(outn)) / 2
meas tran voc_clocked find voc at=$&tcm
let ocm_clocked_mv = (voc_clocked - $&vcmo_v) * 1e3
print ocm_clocked_mv

* OTA INPUT COMMON MODE UNDER CLOCKING
* Charge balance on Cs puts it at VCMI plus the reference centre minus the
* input common mode, away from VCMI by whatever those two differ.
let vic = (v(xdut.xp) + v(xdut.xn)) / 2
meas tran vic_ph2 find vic at=$&tcm
meas tran vic_ph1 find vic at=$&ticm
let icm_ph2_mv = (vic_ph2 - $&vcmi_v) * 1e3
let icm_ph1_mv = (vic_ph1 - $&vcmi_v) * 1e3
print icm_ph2_mv
print icm_ph1_mv

* HELD STATE
* The state that the step starts from. The extracted block drifts in the hold
* cycles (docs/integrator1.md, Drift), so it is allowed 20 % of the step.
let vod = v(outp) - v(outn)
meas tran vod_before find vod at=$&tstep

* SETTLING
meas tran vod_final find vod at=$&tstop
let step_v = vod_final - vod_before
let error = abs(vod - vod_final)
let band = 1e-3 * abs($&step_target)
meas tran tsettled when error=$&band cross=last
let settle_ns = (tsettled - $&tstep) * 1e9
print step_v
* A held state more than 20 % of the step from v_hold, or a step more than 5 %
* from its target, means the precondition failed, so no figure is printed and
* the row fails.
if abs(vod_before - $&v_hold) > 0.2 * abs($&step_target)
  echo "settling: the held state is $&vod_before V, not $&v_hold V, so settle_ns is not given"
else
  if abs(step_v - $&step_target) > 0.05 * abs($&step_target)
    echo "settling: the step is $&step_v V, not $&step_target V, so settle_ns is not given"
  else
    print settle_ns
  end
end
.endc
.end
