* kimsett ring start-up in the enable sequence, band 0
* benches/ring_enable.py fills in the fields between at signs and runs the deck in its own folder.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/band_bias.sp
.param wire_cap=@WIRE_CAP@
.options @OPTIONS@

* supply
vsupply vdd 0 @VDD@

* enable edge
* The 20 ps source edge drives an inverter through 100 ohm, so enable rises at 3 ns.
vdrive drive_src 0 pulse(@VDD@ 0 3n 20p 20p 1u 2u)
rdrive drive_src drive 100
Nen_n enable drive 0 0 nmos_rvt l=21n nfin=4
Nen_p enable drive vdd vdd pmos_rvt l=21n nfin=4

* band bias at band 0
* slew_bypass is high, as the sequencer holds it from reset. vctrl is held at 0 V, the
* discharged loop filter of a power-up, which gives band 0 its least current.
vctrl vctrl 0 0
xbias vctrl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd enable vring icp vdd 0 band_bias
nicp icp icp 0 0 nmos_rvt l=42n nfin=8

* ring and output buffers
xring vring enable ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring
xbuffer0 ph0 out0 aux0 vdd 0 output_buffer
xbuffer1 ph1 out1 aux1 vdd 0 output_buffer
xbuffer2 ph2 out2 aux2 vdd 0 output_buffer
xbuffer3 ph3 out3 aux3 vdd 0 output_buffer
xbuffer4 ph4 out4 aux4 vdd 0 output_buffer
xbuffer5 ph5 out5 aux5 vdd 0 output_buffer
xbuffer6 ph6 out6 aux6 vdd 0 output_buffer
xbuffer7 ph7 out7 aux7 vdd 0 output_buffer

* divider clock gate on aux0
Nclock_p clock_gate aux0 vdd vdd pmos_rvt l=21n nfin=3
Nclock_n clock_gate aux0 clock_stack 0 nmos_rvt l=21n nfin=4
Nclock_en clock_stack enable 0 0 nmos_rvt l=21n nfin=4

* divider input copies on the other phases, as in the top level
Nload1_p vdd aux1 vdd vdd pmos_rvt l=21n nfin=3
Nload1_n 0 aux1 0 0 nmos_rvt l=21n nfin=4
Nload2_p vdd aux2 vdd vdd pmos_rvt l=21n nfin=3
Nload2_n 0 aux2 0 0 nmos_rvt l=21n nfin=4
Nload3_p vdd aux3 vdd vdd pmos_rvt l=21n nfin=3
Nload3_n 0 aux3 0 0 nmos_rvt l=21n nfin=4
Nload4_p vdd aux4 vdd vdd pmos_rvt l=21n nfin=3
Nload4_n 0 aux4 0 0 nmos_rvt l=21n nfin=4
Nload5_p vdd aux5 vdd vdd pmos_rvt l=21n nfin=3
Nload5_n 0 aux5 0 0 nmos_rvt l=21n nfin=4
Nload6_p vdd aux6 vdd vdd pmos_rvt l=21n nfin=3
Nload6_n 0 aux6 0 0 nmos_rvt l=21n nfin=4
Nload7_p vdd aux7 vdd vdd pmos_rvt l=21n nfin=3
Nload7_n 0 aux7 0 0 nmos_rvt l=21n nfin=4

* loads
cout0 out0 0 10f
cout1 out1 0 10f
cout2 out2 0 10f
cout3 out3 0 10f
cout4 out4 0 10f
cout5 out5 0 10f
cout6 out6 0 10f
cout7 out7 0 10f

* wire load
cw_vring vring 0 {wire_cap}
cw_ph0 ph0 0 {wire_cap}
cw_ph1 ph1 0 {wire_cap}
cw_ph2 ph2 0 {wire_cap}
cw_ph3 ph3 0 {wire_cap}
cw_ph4 ph4 0 {wire_cap}
cw_ph5 ph5 0 {wire_cap}
cw_ph6 ph6 0 {wire_cap}
cw_ph7 ph7 0 {wire_cap}
cw_out0 out0 0 {wire_cap}
cw_out1 out1 0 {wire_cap}
cw_out2 out2 0 {wire_cap}
cw_out3 out3 0 {wire_cap}
cw_out4 out4 0 {wire_cap}
cw_out5 out5 0 {wire_cap}
cw_out6 out6 0 {wire_cap}
cw_out7 out7 0 {wire_cap}
cw_aux0 aux0 0 {wire_cap}
cw_aux1 aux1 0 {wire_cap}
cw_aux2 aux2 0 {wire_cap}
cw_aux3 aux3 0 {wire_cap}
cw_aux4 aux4 0 {wire_cap}
cw_aux5 aux5 0 {wire_cap}
cw_aux6 aux6 0 {wire_cap}
cw_aux7 aux7 0 {wire_cap}
cw_clock_gate clock_gate 0 {wire_cap}
cw_clock_stack clock_stack 0 {wire_cap}

cw_drive drive 0 {wire_cap}
cw_enable enable 0 {wire_cap}
cw_icp icp 0 {wire_cap}

* The operating point with enable low does not converge at -40 C, so the run starts from
* zero with uic and enable stays low for 3 ns, by which the disabled state has settled.
* The frequency is read from 240 to 250 ns after enable, as the sequencer's wait of 100
* reference cycles ends.
.tran 1p 254n 0 @MAX_STEP@ uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata ring_enable.dat v(enable) v(vring) v(ph0) v(out0)
quit
.endc
.end
