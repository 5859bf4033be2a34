* kimsett pump offset, @CASE@, vctrl @VCTRL@ V
* benches/pump_mismatch.py fills in the fields between at signs and runs the deck in its own folder.
* The cells file holds this case's copies of the phase detector, pump and filter.

.include @HEADER@
.include @CELLS@
.param wire_cap=@WIRE_CAP@
.options @OPTIONS@

* supply
vsupply vdd 0 @VDD@

* clocks
* Both sources have 20 ps edges and drive their buffers through 100 ohm. fb moves against
* ref by each offset in turn.
vref ref_source 0 pwl(@REF_POINTS@)
vfb fb_source 0 pwl(@FB_POINTS@)
rref ref_source ref_in 100
rfb fb_source fb_in 100
xref_buffer ref_in refclk vdd 0 ref_buffer
xfb_buffer fb_in fb vdd 0 ref_buffer

* blocks
xpfd refclk fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp vctrl vdd 0 charge_pump
xfilter vctrl vint vmid precharge vdd 0 loop_filter

* pump bias
* the band bias's output pair and its trim fin, on in band 16, with the gates held at
* their operating point for this vctrl
Nicp_ref icp gref vdd vdd pmos_slvt l=42n nfin=8
Nicp_fine icp gfine vdd vdd pmos_slvt l=42n nfin=4
Ntrim16_ref trim16_mid gref vdd vdd pmos_slvt l=42n nfin=1
Ntrim16_switch icp 0 trim16_mid vdd pmos_slvt l=21n nfin=2
vgref gref 0 @GREF@
vgfine gfine 0 @GFINE@

* v-to-i input on vctrl
vvi_foot vi_foot 0 @VI_FOOT@
Nvi_in gfine vctrl vi_foot 0 nmos_slvt l=42n nfin=2

* comparator inputs on vint
* the two 48-fin input devices with their clocked tail, reset to vdd while refclk is low
Nclkb clkb refclk vdd vdd pmos_rvt l=21n nfin=4
Nclkbn clkb refclk 0 0 nmos_rvt l=21n nfin=4
Nclkd clkd clkb vdd vdd pmos_rvt l=21n nfin=12
Nclkdn clkd clkb 0 0 nmos_rvt l=21n nfin=12
Nhigh_in high_foot vint high_tail 0 nmos_slvt l=21n nfin=48
Nhigh_tail high_tail clkd 0 0 nmos_lvt l=21n nfin=24
Nhigh_reset high_foot clkd vdd vdd pmos_lvt l=21n nfin=4
Nlow_in low_foot vint low_tail 0 nmos_slvt l=21n nfin=48
Nlow_tail low_tail clkd 0 0 nmos_lvt l=21n nfin=24
Nlow_reset low_foot clkd vdd vdd pmos_lvt l=21n nfin=4

* held vctrl and the precharge reference
vctrl vctrl_source 0 @VCTRL@
rctrl vctrl_source vctrl 1
vmid vmid 0 @VMID@
vprecharge precharge 0 0

cw_ref_in ref_in 0 {wire_cap}
cw_fb_in fb_in 0 {wire_cap}
cw_refclk refclk 0 {wire_cap}
cw_fb fb 0 {wire_cap}
cw_up up 0 {wire_cap}
cw_upb upb 0 {wire_cap}
cw_dn dn 0 {wire_cap}
cw_dnb dnb 0 {wire_cap}
cw_icp icp 0 {wire_cap}
cw_trim16_mid trim16_mid 0 {wire_cap}
cw_vint vint 0 {wire_cap}
cw_clkb clkb 0 {wire_cap}
cw_clkd clkd 0 {wire_cap}
cw_high_foot high_foot 0 {wire_cap}
cw_high_tail high_tail 0 {wire_cap}
cw_low_foot low_foot 0 {wire_cap}
cw_low_tail low_tail 0 {wire_cap}

.ic v(xpfd.qup)=0 v(xpfd.qdn)=0
.tran 1p @STOP@ 0 @STEP@
.control
set wr_singlescale
set wr_vecnames
save v(refclk) v(fb) i(vctrl)
run
wrdata offset.dat v(refclk) v(fb) i(vctrl)
quit
.endc
.end
