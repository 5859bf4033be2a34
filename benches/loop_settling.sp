* kimsett loop settling run, behavioural oscillator and divider fitted at the corner
* benches/loop.py fills in the fields between at signs and runs the deck in its own folder,
* first as a 2.5 ns probe whose one reference edge comes after the first fb edge, then as the
* settling run, whose reference the script places 100 ps ahead of the fb edge that the probe showed.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/pfd.sp
.include @ROOT@/circuits/charge_pump.sp
.include @ROOT@/circuits/band_bias.sp
.include @ROOT@/circuits/window_comparator.sp
.include @BAND_LOGIC@
.param wire_cap=@WIRE_CAP@

* Every node gets 10 Gohm to ground so the band bias's own operating point converges,
* and xtrtol keeps ngspice from cutting the truncation tolerance for the XSPICE parts.
.options method=trap rshunt=1e10 xtrtol=7 @EXTRA_OPTIONS@

* simulation aid, not part of the design
@SIMULATION_AIDS@

* fitted ring
* The ring current is conductance*(vring - knee), from the averaged supply current of the
* transistor ring. The frequency in GHz is exp(c0 + c1*x + c2*x^2) with x = ln(current in mA).
* cring is the charge the ring draws from vring each cycle, divided by vring. It puts the
* vring pole near 3 GHz, far above the loop, as in the transistor ring.
.param ring_conductance=@RING_CONDUCTANCE@ ring_knee=@RING_KNEE@ cring=@RING_CAPACITANCE@
.param freq_c0=@FREQ_C0@ freq_c1=@FREQ_C1@ freq_c2=@FREQ_C2@

* fitted divider
* The delay is taken from the ring's phase 0 to fb in the transistor divider run. The
* edge sharpness gives a 20 to 80 % time of 15 ps at the output inverter's input.
.param divide=@DIVIDE@ divider_delay=@DIVIDER_DELAY@ fb_sharpness=@FB_SHARPNESS@

* supply and reference
vsupply vdd 0 {vdd}
vreference refsource 0 pulse(0 {vdd} @REFERENCE_DELAY@ 20p 20p 1.23n 2.5n)
rreference refsource ref 100
creference ref 0 20f
venable enable 0 {vdd}
vreset reset_n 0 pwl(0 {vdd} 10p {vdd} 30p 0 150p 0 170p {vdd})
vwindow0 win0 0 0
vwindow1 win1 0 0
vtrack track_enable 0 {vdd}
vclosing closing 0 {vdd}
@PRESET_SOURCES@

* reference and phase detector
xrefbuf ref refclk vdd 0 ref_buffer
xpfd refclk fb up upb dn dnb vdd 0 pfd

* charge pump and loop filter
xcp up upb dn dnb icp vctrl vdd 0 charge_pump
xfilter vctrl vint vmid precharge vdd 0 loop_filter

* window comparators
xwindow vint refclk inner win0 win1 vmid comp_hi comp_lo vdd 0 window_comparator

* band bias
xbias vctrl th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19
+ th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 slew_bypass enable vring icp vdd 0 band_bias

* behavioural ring
bring_ma iring 0 v = max(1e3*{ring_conductance}*(v(vring) - {ring_knee}), 1e-3)
bring vring 0 i = 1e-3*v(iring)
cring vring 0 {cring}
bfrequency fring 0 v = exp({freq_c0} + {freq_c1}*ln(max(v(iring), 1e-3)) + {freq_c2}*ln(max(v(iring), 1e-3))*ln(max(v(iring), 1e-3)))
bphase 0 phase i = v(fring)
cphase phase 0 1n

* behavioural divider
* The divider's own output inverter drives fb, so the phase detector sees a real edge.
bdivider fb_b 0 v = {vdd}/2*(1 - tanh({fb_sharpness}*sin(6.283185307179586*(v(phase) - {divider_delay}*v(fring))/{divide})))
nfb_p fb fb_b vdd vdd pmos_rvt l=21n nfin=4
nfb_n fb fb_b 0 0 nmos_rvt l=21n nfin=4
cw_fb_b fb_b 0 {wire_cap}

* band logic
xlogic refclk fb comp_hi comp_lo reset_n track_enable closing preset0 preset1 preset2 preset3 preset4
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19
+ th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30
+ slew_bypass precharge inner locked loss_of_lock search_done band_at_limit band0 band1 band2 band3 band4 vdd 0 band_logic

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
cw_refclk refclk 0 {wire_cap}
cw_fb fb 0 {wire_cap}
cw_up up 0 {wire_cap}
cw_upb upb 0 {wire_cap}
cw_dn dn 0 {wire_cap}
cw_dnb dnb 0 {wire_cap}
cw_icp icp 0 {wire_cap}
cw_vctrl vctrl 0 {wire_cap}
cw_vint vint 0 {wire_cap}
cw_vmid vmid 0 {wire_cap}
cw_vring vring 0 {wire_cap}
cw_comp_hi comp_hi 0 {wire_cap}
cw_comp_lo comp_lo 0 {wire_cap}
cw_slew_bypass slew_bypass 0 {wire_cap}
cw_precharge precharge 0 {wire_cap}
cw_inner inner 0 {wire_cap}
@THERMOMETER_WIRES@

* start state
* The band bias starts from its own operating point at the preset band. vctrl and vint
* start at mid-window, and the phase places the first fb edge near 1 ns.
@BIAS_START@
.ic v(vctrl)=@MID@ v(vint)=@MID@ v(xpfd.qup)=0 v(xpfd.qdn)=0 v(phase)=@PHASE_START@

.tran 1p @STOP@ 0 @MAX_STEP@ uic

.control
set wr_singlescale
set wr_vecnames
save v(refclk) v(fb) v(vctrl) v(vint) v(vring) v(iring) v(fring) v(locked) v(slew_bypass) v(comp_hi) v(comp_lo) v(band0) v(band1) v(band2) v(band3) v(band4) i(vsupply)
* run until lock is declared, then for the hold time after it
* A resume after a run that reached its stop time, or stopped on an error, starts it again
* from zero with the logic already spent, and ngspice then hangs. It is given only when the
* last point shows lock. A lock declared too late to hold for the hold time ends the run there.
stop when v(locked) > @LOCK_LEVEL@
run
let locked_at = time[length(time) - 1]
let locked_last = v(locked)[length(time) - 1]
if locked_last > @LOCK_LEVEL@
  if locked_at < @LOCK_BY@
    delete all
    let stop_at = locked_at + @HOLD@
    stop when time > $&stop_at
    resume
  end
end
wrdata settling.dat v(refclk) v(fb) v(vctrl) v(vint) v(vring) v(iring) v(fring) v(locked) v(slew_bypass) v(comp_hi) v(comp_lo) v(band0) v(band1) v(band2) v(band3) v(band4) i(vsupply)
quit
.endc
.end
