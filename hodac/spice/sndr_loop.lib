* Sampled-data loop around integrator1 for the SNDR bench

* FAST TRACK AND HOLD
* Tracks IN while CTL is above 0.5 and holds below it. The switch is a
* conductance that ramps with CTL, so a switch-on costs no more time points than
* the clock edge that drives it, and it carries no current at all in the hold.
* The time constant is 0.2 ns. RLEAK sets the start value of 0 V at the
* operating point, and its 1000 s time constant keeps the droop over a hold
* below 1e-10.
.subckt loop_hold in out ctl params: tau=0.85n onset=0 cap=10a
bclosed closed 0 v=3*pow(min(max((v(ctl)-{onset})/(1-{onset}),0),1),2)-2*pow(min(max((v(ctl)-{onset})/(1-{onset}),0),1),3)
bswitch out 0 i={cap/tau}*(v(closed)*(v(out)-v(in))+(time>0 ? 0 : 1m*v(out)))
chold out 0 {cap}
.ends loop_hold

* LOOP
.subckt sndr_loop outp outn inp inn ph1e ph2e phd d0 d1 d2 d3 d4 d5 d6 code
+ params: g2=4.4797 c1=3.7728 c2=0.4088 vref=0.4 vhigh=1.2

* clock controls
bt1 t1 0 v=v(ph1e)/{vhigh}
bt2 t2 0 v=v(ph2e)/{vhigh}

* first integrator, sampled at the PH2E fall
bx1 x1 0 v=7*(v(outp)-v(outn))/{vref}
xx1 x1 x1s t2 loop_hold

* second integrator
bx2next x2next 0 v=v(x2)+{g2}*v(x1s)
xx2master x2next x2master t1 loop_hold
xx2 x2master x2 t2 loop_hold

* quantiser input, sampled at the PH1E fall
by y 0 v=7*(v(inp)-v(inn))/{vref}+{c1}*v(x1s)+{c2}*v(x2)
xy y ys t1 loop_hold

* DWA
* The masters are open between the PH1E fall and the PHD rise, and again in the
* gaps after the PHD fall and after the PH2E fall. In the first gap they see the
* same inputs, because the pointer moves in phase 2, and what they take in the
* second is overwritten before the bit slaves open again. The bit slaves open at
* the PHD rise and stay open through phase 2, so PHD must stay above VHIGH/2 for
* at least 0.4 ns for the bits to settle before PH2 rises.
bwindow window 0 v=(1-v(t1))*(1-v(t2))*(1-v(phd)/{vhigh})
bshift shift 0 v=max(v(phd)/{vhigh},v(t2))
bk k 0 v=(min(max(2*floor(v(ys)/2+1e-9)+1,-7),7)+7)/2
bp p 0 v=floor(v(pointer)+0.5)
bpnext pnext 0 v=v(p)+v(k)-7*floor((v(p)+v(k)+0.5)/7)
xpmaster pnext pmaster window loop_hold params: tau=0.2n onset=0.5
xpointer pmaster pointer t2 loop_hold params: tau=0.2n onset=0.5
bu0 u0 0 v=((0-v(p))-7*floor((0-v(p)+0.5)/7) < v(k)) ? 1 : 0
bu1 u1 0 v=((1-v(p))-7*floor((1-v(p)+0.5)/7) < v(k)) ? 1 : 0
bu2 u2 0 v=((2-v(p))-7*floor((2-v(p)+0.5)/7) < v(k)) ? 1 : 0
bu3 u3 0 v=((3-v(p))-7*floor((3-v(p)+0.5)/7) < v(k)) ? 1 : 0
bu4 u4 0 v=((4-v(p))-7*floor((4-v(p)+0.5)/7) < v(k)) ? 1 : 0
bu5 u5 0 v=((5-v(p))-7*floor((5-v(p)+0.5)/7) < v(k)) ? 1 : 0
bu6 u6 0 v=((6-v(p))-7*floor((6-v(p)+0.5)/7) < v(k)) ? 1 : 0
xm0 u0 m0 window loop_hold params: tau=0.2n onset=0.5
xm1 u1 m1 window loop_hold params: tau=0.2n onset=0.5
xm2 u2 m2 window loop_hold params: tau=0.2n onset=0.5
xm3 u3 m3 window loop_hold params: tau=0.2n onset=0.5
xm4 u4 m4 window loop_hold params: tau=0.2n onset=0.5
xm5 u5 m5 window loop_hold params: tau=0.2n onset=0.5
xm6 u6 m6 window loop_hold params: tau=0.2n onset=0.5
xs0 m0 s0 shift loop_hold params: tau=0.2n onset=0.5
xs1 m1 s1 shift loop_hold params: tau=0.2n onset=0.5
xs2 m2 s2 shift loop_hold params: tau=0.2n onset=0.5
xs3 m3 s3 shift loop_hold params: tau=0.2n onset=0.5
xs4 m4 s4 shift loop_hold params: tau=0.2n onset=0.5
xs5 m5 s5 shift loop_hold params: tau=0.2n onset=0.5
xs6 m6 s6 shift loop_hold params: tau=0.2n onset=0.5

* OUTPUTS
* A bit slave moves from 0 to 1 exponentially. The clamp takes the middle half
* of that swing, which gives an edge of about 0.2 ns and a bit at exactly 0 or
* VHIGH once the slave has passed three quarters of its swing.
bh0 h0 0 v=min(max(2*v(s0)-0.5,0),1)
bh1 h1 0 v=min(max(2*v(s1)-0.5,0),1)
bh2 h2 0 v=min(max(2*v(s2)-0.5,0),1)
bh3 h3 0 v=min(max(2*v(s3)-0.5,0),1)
bh4 h4 0 v=min(max(2*v(s4)-0.5,0),1)
bh5 h5 0 v=min(max(2*v(s5)-0.5,0),1)
bh6 h6 0 v=min(max(2*v(s6)-0.5,0),1)
ed0 d0 0 h0 0 {vhigh}
ed1 d1 0 h1 0 {vhigh}
ed2 d2 0 h2 0 {vhigh}
ed3 d3 0 h3 0 {vhigh}
ed4 d4 0 h4 0 {vhigh}
ed5 d5 0 h5 0 {vhigh}
ed6 d6 0 h6 0 {vhigh}
bcode code 0 v=2*(v(h0)+v(h1)+v(h2)+v(h3)+v(h4)+v(h5)+v(h6))-7
.ends sndr_loop
