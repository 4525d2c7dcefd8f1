* Behavioural discrete-time cells for the ideal modulator gates

* TRACK AND HOLD
* Tracks IN while CLK is high and holds on the falling edge. The off
* resistance of 1e15 ohm keeps the droop over a held phase below 1e-9.
.subckt track_hold in out clk
bdrive drive 0 v=v(in)
aswitch clk (drive hold) track_switch
chold hold 0 1p
bout out 0 v=v(hold)
.model track_switch aswitch(cntl_off=0.2 cntl_on=0.8 r_off=1e15 r_on=10k log=TRUE)
.ends track_hold

* UNIT DELAY
* Samples IN at the end of PH1 and presents it from PH2 on for one period.
.subckt unit_delay in out ph1 ph2
xmaster in middle ph1 track_hold
xslave middle out ph2 track_hold
.ends unit_delay

* QUANTISER
* Mid-rise levels -M, -M+2 ... M. The offset of 1e-9 keeps the decision at
* the all-zero start off the threshold, where Newton would not settle.
.subckt quantiser in out full_scale=1
bq out 0 v=min(max(2*floor(v(in)/2+1e-9)+1,-full_scale),full_scale)
.ends quantiser
