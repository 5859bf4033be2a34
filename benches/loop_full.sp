* kimsett whole loop on transistors from the preset band to declared lock
* benches/loop_full.py fills in the fields between at signs and runs the deck in its own folder.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/pfd.sp
.include @ROOT@/circuits/charge_pump.sp
.include @ROOT@/circuits/band_bias.sp
.include @ROOT@/circuits/window_comparator.sp
.include @ROOT@/circuits/divider.sp
.include @ROOT@/circuits/kimsett.sp
.include @BAND_LOGIC@
.param wire_cap=@WIRE_CAP@

.options method=trap rshunt=1e10 xtrtol=7 @EXTRA_OPTIONS@

* supply and reference
vsupply vdd 0 {vdd}
vreference refsource 0 pulse(0 {vdd} @REFERENCE_DELAY@ 20p 20p 1.23n 2.5n)
rreference refsource ref 100
creference ref 0 20f
venable enable 0 {vdd}
vdivider0 div_sel0 0 @DIVIDE_SELECT0@
vdivider1 div_sel1 0 @DIVIDE_SELECT1@
vwindow0 win0 0 0
vwindow1 win1 0 0

* logic held in reset through the operating point, so it starts at the preset band
vreset reset_n 0 pwl(0 0 150p 0 170p {vdd})
vtrack track_enable 0 {vdd}
vclosing closing 0 {vdd}
@PRESET_SOURCES@

xpll ref refclk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb comp_hi comp_lo
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19
+ th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ slew_bypass precharge inner div_sel0 div_sel1 win0 win1 enable vdd 0 kimsett

xlogic refclk fb comp_hi comp_lo reset_n track_enable closing preset0 preset1 preset2 preset3 preset4
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19
+ th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ slew_bypass precharge inner locked loss_of_lock search_done band_at_limit band0 band1 band2 band3 band4 vdd 0 band_logic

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
@THERMOMETER_WIRES@

* start state
* The ring, buffers, divider and phase detector run as in a start run of the transistor deck,
* and the band bias holds its own operating point at the preset band with the slew bypass on,
* vctrl and vint at mid-window. The logic's pins start at the levels its reset gives them.
@START@

.tran 1p @STOP@ 0 @MAX_STEP@

.control
set wr_singlescale
set wr_vecnames
save v(refclk) v(fb) v(xpll.vctrl) v(xpll.vint) v(locked) v(slew_bypass) v(band0) v(band1) v(band2) v(band3) v(band4) i(vsupply)
* run until lock is declared, then for the hold time after it
* A resume after a run that stopped on an error starts it again from zero with the logic
* already spent, so it is given only when the last point shows lock.
stop when v(locked) > @LOCK_LEVEL@
run
let locked_at = time[length(time) - 1]
let locked_last = v(locked)[length(time) - 1]
if locked_last > @LOCK_LEVEL@
  delete all
  let stop_at = locked_at + @HOLD@
  stop when time > $&stop_at
  resume
end
wrdata loop_full.dat v(refclk) v(fb) v(xpll.vctrl) v(xpll.vint) v(locked) v(slew_bypass) v(band0) v(band1) v(band2) v(band3) v(band4) i(vsupply)
quit
.endc
.end
