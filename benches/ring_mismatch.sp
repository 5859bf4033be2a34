* kimsett ring phases, @CASE@, band @BAND@, vctrl @VCTRL@ V
* benches/ring_mismatch.py fills in the fields between at signs and runs the deck in its own folder.
* The cells file holds this case's copies of the ring and of each output buffer. The nets and
* instances are those of the oscillator decks, so the start run's state holds this deck too.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/band_bias.sp
.include @CELLS@
.param wire_cap=@WIRE_CAP@
.options @OPTIONS@

* supply and band
vsupply vdd 0 @VDD@
vctrl vctrl 0 @VCTRL@
vslew slew_bypass 0 0
venable enable 0 @VDD@
vrelease release 0 @VDD@
@THERMOMETER_SOURCES@

* band bias, without mismatch
xbias vctrl @BITS@ slew_bypass enable vring icp vdd 0 band_bias
nicp icp icp 0 0 nmos_rvt l=42n nfin=8

* ring and output buffers
xring vring release p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring_case
xbuffer0 p0 ph0 aux0 vdd 0 output_buffer_case0
xbuffer1 p1 ph1 aux1 vdd 0 output_buffer_case1
xbuffer2 p2 ph2 aux2 vdd 0 output_buffer_case2
xbuffer3 p3 ph3 aux3 vdd 0 output_buffer_case3
xbuffer4 p4 ph4 aux4 vdd 0 output_buffer_case4
xbuffer5 p5 ph5 aux5 vdd 0 output_buffer_case5
xbuffer6 p6 ph6 aux6 vdd 0 output_buffer_case6
xbuffer7 p7 ph7 aux7 vdd 0 output_buffer_case7

* phase loads and divider input copies
cload0 ph0 0 10f
cload1 ph1 0 10f
cload2 ph2 0 10f
cload3 ph3 0 10f
cload4 ph4 0 10f
cload5 ph5 0 10f
cload6 ph6 0 10f
cload7 ph7 0 10f
nload0_p vdd aux0 vdd vdd pmos_rvt l=21n nfin=3
nload0_n 0 aux0 0 0 nmos_rvt l=21n nfin=4
nload1_p vdd aux1 vdd vdd pmos_rvt l=21n nfin=3
nload1_n 0 aux1 0 0 nmos_rvt l=21n nfin=4
nload2_p vdd aux2 vdd vdd pmos_rvt l=21n nfin=3
nload2_n 0 aux2 0 0 nmos_rvt l=21n nfin=4
nload3_p vdd aux3 vdd vdd pmos_rvt l=21n nfin=3
nload3_n 0 aux3 0 0 nmos_rvt l=21n nfin=4
nload4_p vdd aux4 vdd vdd pmos_rvt l=21n nfin=3
nload4_n 0 aux4 0 0 nmos_rvt l=21n nfin=4
nload5_p vdd aux5 vdd vdd pmos_rvt l=21n nfin=3
nload5_n 0 aux5 0 0 nmos_rvt l=21n nfin=4
nload6_p vdd aux6 vdd vdd pmos_rvt l=21n nfin=3
nload6_n 0 aux6 0 0 nmos_rvt l=21n nfin=4
nload7_p vdd aux7 vdd vdd pmos_rvt l=21n nfin=3
nload7_n 0 aux7 0 0 nmos_rvt l=21n nfin=4

* wire load
cw_vring vring 0 {wire_cap}
cw_icp icp 0 {wire_cap}
cw_p0 p0 0 {wire_cap}
cw_p1 p1 0 {wire_cap}
cw_p2 p2 0 {wire_cap}
cw_p3 p3 0 {wire_cap}
cw_p4 p4 0 {wire_cap}
cw_p5 p5 0 {wire_cap}
cw_p6 p6 0 {wire_cap}
cw_p7 p7 0 {wire_cap}
cw_aux0 aux0 0 {wire_cap}
cw_aux1 aux1 0 {wire_cap}
cw_aux2 aux2 0 {wire_cap}
cw_aux3 aux3 0 {wire_cap}
cw_aux4 aux4 0 {wire_cap}
cw_aux5 aux5 0 {wire_cap}
cw_aux6 aux6 0 {wire_cap}
cw_aux7 aux7 0 {wire_cap}

* start state
* The ring, buffers and band bias start from the nominal start run and the band bias's own
* operating point, held through this deck's operating point and released at time zero.
@START@

.tran 1p @STOP@ 0 @STEP@
.control
set wr_singlescale
set wr_vecnames
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
run
wrdata phases.dat v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
quit
.endc
.end
