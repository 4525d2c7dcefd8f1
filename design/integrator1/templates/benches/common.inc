* OPERATING POINT
.param p_vcm=@{operating.vcm}
.param p_refp=@{operating.refp}
.param p_refn=@{operating.refn}
.param p_vcmi=@{operating.vcmi}
.param p_vcmo=@{operating.vcmo}
.param p_ibias=@{operating.ibias}
.param p_fs=@{operating.fs}

* CAPACITOR RATIO
.param p_sampling_units=@{capacitors.sampling_units}
.param p_integrating_units=@{capacitors.integrating_units}

* NEXT-STAGE LOAD
* The gates are the next stage's and the adder's own sampling switches (sw_load).
.param p_next_stage=@{load.next_stage}
.param p_adder=@{load.adder}
.param p_wiring=@{load.wiring}
.param p_sw_load_n_w=@{device.sw_load_n.w}
.param p_sw_load_n_l=@{device.sw_load_n.l}
.param p_sw_load_n_ng=@{device.sw_load_n.ng}
.param p_sw_load_p_w=@{device.sw_load_p.w}
.param p_sw_load_p_l=@{device.sw_load_p.l}
.param p_sw_load_p_ng=@{device.sw_load_p.ng}

* CLOCK
.param tper={1/p_fs}
.param half={tper/2}
.param tedge=0.2n
.param tgap=1n                           $ non-overlap, fall start to rise start
.param tearly=1n

* SUPPLIES AND REFERENCES
VVDD vdd 0 {vdd}
VLOAD vddl 0 {vdd}
VREFP refp 0 {p_refp}
VREFN refn 0 {p_refn}
VVCMI vcmi 0 {p_vcmi}
VVCMO vcmo 0 {p_vcmo}
IBIAS 0 ibias {p_ibias}

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn refp refn vcmi vcmo ibias d6 d5 d4 d3 d2 d1 d0
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb integrator1

* LOAD, PLUS SIDE
CWP outp 0 {p_wiring}
XTSPN outp ph2 lsp 0 sg13_lv_nmos w={p_sw_load_n_w} l={p_sw_load_n_l} ng={p_sw_load_n_ng} m=1
XTSPP outp ph2b lsp vddl sg13_lv_pmos w={p_sw_load_p_w} l={p_sw_load_p_l} ng={p_sw_load_p_ng} m=1
XRSPN vcmo ph1 lsp 0 sg13_lv_nmos w={p_sw_load_n_w} l={p_sw_load_n_l} ng={p_sw_load_n_ng} m=1
XRSPP vcmo ph1b lsp vddl sg13_lv_pmos w={p_sw_load_p_w} l={p_sw_load_p_l} ng={p_sw_load_p_ng} m=1
CSP lsp 0 {p_next_stage}
XTAPN outp ph2 lap 0 sg13_lv_nmos w={p_sw_load_n_w} l={p_sw_load_n_l} ng={p_sw_load_n_ng} m=1
XTAPP outp ph2b lap vddl sg13_lv_pmos w={p_sw_load_p_w} l={p_sw_load_p_l} ng={p_sw_load_p_ng} m=1
XRAPN vcmo ph1 lap 0 sg13_lv_nmos w={p_sw_load_n_w} l={p_sw_load_n_l} ng={p_sw_load_n_ng} m=1
XRAPP vcmo ph1b lap vddl sg13_lv_pmos w={p_sw_load_p_w} l={p_sw_load_p_l} ng={p_sw_load_p_ng} m=1
CAP lap 0 {p_adder}

* LOAD, MINUS SIDE
CWN outn 0 {p_wiring}
XTSNN outn ph2 lsn 0 sg13_lv_nmos w={p_sw_load_n_w} l={p_sw_load_n_l} ng={p_sw_load_n_ng} m=1
XTSNP outn ph2b lsn vddl sg13_lv_pmos w={p_sw_load_p_w} l={p_sw_load_p_l} ng={p_sw_load_p_ng} m=1
XRSNN vcmo ph1 lsn 0 sg13_lv_nmos w={p_sw_load_n_w} l={p_sw_load_n_l} ng={p_sw_load_n_ng} m=1
XRSNP vcmo ph1b lsn vddl sg13_lv_pmos w={p_sw_load_p_w} l={p_sw_load_p_l} ng={p_sw_load_p_ng} m=1
CSN lsn 0 {p_next_stage}
XTANN outn ph2 lan 0 sg13_lv_nmos w={p_sw_load_n_w} l={p_sw_load_n_l} ng={p_sw_load_n_ng} m=1
XTANP outn ph2b lan vddl sg13_lv_pmos w={p_sw_load_p_w} l={p_sw_load_p_l} ng={p_sw_load_p_ng} m=1
XRANN vcmo ph1 lan 0 sg13_lv_nmos w={p_sw_load_n_w} l={p_sw_load_n_l} ng={p_sw_load_n_ng} m=1
XRANP vcmo ph1b lan vddl sg13_lv_pmos w={p_sw_load_p_w} l={p_sw_load_p_l} ng={p_sw_load_p_ng} m=1
CAN lan 0 {p_adder}

* INITIAL STATE
* The OTA inputs and the CMFB net are on capacitors alone, so the operating point
* needs them set: a zero integrator state and the CMFB near its bias.
.ic v(xdut.xp)={p_vcmi} v(xdut.xn)={p_vcmi} v(outp)={p_vcmo} v(outn)={p_vcmo} v(xdut.xota.cmfb)=0.4
