* kimsett loop in lock, every block as transistors
* The lock run has ten reference cycles, leading fb for the first half and lagging it for the
* second. The start and probe runs hold the reference low.
* benches/loop.py fills in the fields between at signs and runs the deck in its own folder.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/pfd.sp
.include @ROOT@/circuits/charge_pump.sp
.include @ROOT@/circuits/band_bias.sp
.include @ROOT@/circuits/window_comparator.sp
.include @ROOT@/circuits/divider.sp
.include @ROOT@/circuits/kimsett.sp
.param wire_cap=@WIRE_CAP@

* Every node gets 10 Gohm to ground so the band bias's own operating point converges.
.options method=trap rshunt=1e10 @EXTRA_OPTIONS@

* supply and reference
vsupply vdd 0 {vdd}
vreference refsource 0 @REFERENCE@
rreference refsource ref 100
creference ref 0 20f
venable enable 0 {vdd}
vdivider0 div_sel0 0 @DIVIDE_SELECT0@
vdivider1 div_sel1 0 @DIVIDE_SELECT1@
vwindow0 win0 0 0
vwindow1 win1 0 0

* band code and search pins, held as the logic leaves them in lock
vslew slew_bypass 0 0
vprecharge precharge 0 0
vinner inner 0 0
@THERMOMETER_SOURCES@

xpll ref refclk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb comp_hi comp_lo
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19
+ th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ slew_bypass precharge inner div_sel0 div_sel1 win0 win1 enable vdd 0 kimsett

* phase loads
cload0 ph0 0 10f
cload1 ph1 0 10f
cload2 ph2 0 10f
cload3 ph3 0 10f
cload4 ph4 0 10f
cload5 ph5 0 10f
cload6 ph6 0 10f
cload7 ph7 0 10f

* logic input gates
ngate_refclk_p gate_refclk refclk vdd vdd pmos_rvt l=21n nfin=2
ngate_refclk_n gate_refclk refclk 0 0 nmos_rvt l=21n nfin=2
ngate_fb_p gate_fb fb vdd vdd pmos_rvt l=21n nfin=2
ngate_fb_n gate_fb fb 0 0 nmos_rvt l=21n nfin=2
ngate_comp_hi_p gate_comp_hi comp_hi vdd vdd pmos_rvt l=21n nfin=2
ngate_comp_hi_n gate_comp_hi comp_hi 0 0 nmos_rvt l=21n nfin=2
ngate_comp_lo_p gate_comp_lo comp_lo vdd vdd pmos_rvt l=21n nfin=2
ngate_comp_lo_n gate_comp_lo comp_lo 0 0 nmos_rvt l=21n nfin=2
cw_gate_refclk gate_refclk 0 {wire_cap}
cw_gate_fb gate_fb 0 {wire_cap}
cw_gate_comp_hi gate_comp_hi 0 {wire_cap}
cw_gate_comp_lo gate_comp_lo 0 {wire_cap}

* wire load
cw_ref ref 0 {wire_cap}
cw_comp_hi comp_hi 0 {wire_cap}
cw_comp_lo comp_lo 0 {wire_cap}
cw_fb fb 0 {wire_cap}
cw_slew_bypass slew_bypass 0 {wire_cap}
cw_precharge precharge 0 {wire_cap}
cw_inner inner 0 {wire_cap}

* start state
* The start run goes from rest with uic: the band bias as the settling run left it, the ring,
* buffers and divider from zero, and the divider's output stage low. Under uic the model's
* internal drain and source nodes also start at zero, and their first step pulls every mirror
* drain down and kicks the band bias's 2 us reference filter by about 4.5 mV, 3 % of the ring
* current. The start run therefore gives only the running state of the ring, buffers, divider,
* phase detector and pump. The probe and lock runs hold that state, with the band bias, vint
* and vctrl of the settling run, through an operating point, and release it at time zero.
@START@

.tran 1p @STOP@ 0 @MAX_STEP@ @UIC@

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
save @SAVES@
run
@WRITE@
quit
.endc
.end
