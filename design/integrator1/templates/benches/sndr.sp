* integrator1 in the second-order feed-forward loop, SNDR of one tone

* OPERATING POINT, LOAD AND DEVICE UNDER TEST
.include $ROOT/design/integrator1/benches/common.inc
.include $ROOT/hodac/spice/sndr_loop.lib

* REALISED LOOP
.param p_g2=@{loop.g2}
.param p_c1=@{loop.c1}
.param p_c2=@{loop.c2}
.param p_levels=@{loop.levels}
.param p_sampling_f=@{loop.sampling_f}
.param p_ota_noise_f=@{loop.ota_noise_f}

* RECORD
* The tone sits in an odd bin, so that it is coherent with the record, and low
* enough that its harmonics up to the seventh fall in band.
.param sndr_samples=4096
.param sndr_bin=9
.param sndr_warmup=128
.param sndr_dbfs=-3
.param vref={p_refp-p_refn}
.param amplitude={vref*pow(10, sndr_dbfs/20)}
.param fin={sndr_bin/(sndr_samples*tper)}
.param tdecide={half-tgap/2-tearly+1n}   $ D valid, 1 ns after the PH1E fall and 1 ns before PH2
.param tread={half+tgap/2+12n}          $ codes read in the middle of phase 2
.param tstop={tread+(sndr_warmup+sndr_samples-1)*tper}
.param tmax=2n

* PHASES
* Phase 1 of cycle 0 holds from t = 0, so the operating point is found in it.
VPH1 ph1 ph1x pulse(0 {vdd} {tper+tgap/2} {tedge} {tedge} {half-tgap-tedge} {tper})
VPH1X ph1x 0 pulse({vdd} 0 {half-tgap/2} {tedge} {tedge} 1)
VPH1E ph1e ph1ex pulse(0 {vdd} {tper+tgap/2} {tedge} {tedge} {half-tgap-tearly-tedge} {tper})
VPH1EX ph1ex 0 pulse({vdd} 0 {half-tgap/2-tearly} {tedge} {tedge} 1)
VPH2 ph2 0 pulse(0 {vdd} {half+tgap/2} {tedge} {tedge} {half-tgap-tedge} {tper})
VPH2E ph2e 0 pulse(0 {vdd} {half+tgap/2} {tedge} {tedge} {half-tgap-tearly-tedge} {tper})
VPHD phd 0 pulse(0 {vdd} {tdecide} {tedge} {tedge} 1n {tper})
BPH1B ph1b 0 v={vdd}-v(ph1)
BPH1EB ph1eb 0 v={vdd}-v(ph1e)
BPH2B ph2b 0 v={vdd}-v(ph2)
BPH2EB ph2eb 0 v={vdd}-v(ph2e)

* INPUT AND SAMPLED NOISE
* Each side takes a held Gaussian sample per period, changing in phase 2 when
* the input is not sampled. Their difference carries kT/C of Cs in both phases
* and the OTA's sampled thermal noise, which the sizing gives as the capacitance
* whose kT/C it equals, so both scale with the temperature.
VSIGP sigp 0 sin({p_vcm} {amplitude/2} {fin})
VSIGN sign 0 sin({p_vcm} {-amplitude/2} {fin})
VNOISEP noisep 0 dc 0 trrandom(2 {tper} {half+tgap/2+5n} 1 0)
VNOISEN noisen 0 dc 0 trrandom(2 {tper} {half+tgap/2+5n} 1 0)
.param sndr_noise=1
.param boltzmann=1.380649e-23
BINP inp 0 v=v(sigp)+v(noisep)*sndr_noise*sqrt(boltzmann*(temper+273.15)*(4/p_sampling_f+1/p_ota_noise_f)/2)
BINN inn 0 v=v(sign)+v(noisen)*sndr_noise*sqrt(boltzmann*(temper+273.15)*(4/p_sampling_f+1/p_ota_noise_f)/2)

* REST OF THE LOOP
XLOOP outp outn inp inn ph1e ph2e phd d0 d1 d2 d3 d4 d5 d6 code sndr_loop
+ params: g2={p_g2} c1={p_c1} c2={p_c2} vref={vref} vhigh={vdd}

* RUN
* Only the outputs, the code and the noise are kept, and the largest step is
* 2 ns. Every period from the first is written out, the warm-up included, with
* the noise that the next decision samples.
.save v(code) v(outp) v(outn) v(noisep) v(noisen)
.options reltol=1e-5 abstol=1e-13 vntol=1e-7 itl1=5000
.tran {tper} {tstop} {tread} {tmax}
.csparam sndr_samples={sndr_samples} sndr_bin={sndr_bin} sndr_warmup={sndr_warmup}

.control
run
linearize v(code) v(noisep) v(noisen)
wrdata codes.txt v(code)
wrdata noise.txt v(noisep) v(noisen)
let record_samples = sndr_samples
let tone_bin = sndr_bin
let warmup_periods = sndr_warmup
print record_samples
print tone_bin
print warmup_periods
.endc
.end
