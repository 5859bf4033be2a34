* kimsett ring start-up from the latched state with enable high
* benches/ring_startup.py fills in the fields between at signs and runs the deck in its own folder.

.include @HEADER@
.include @NETLIST@
.param wire_cap=@WIRE_CAP@

* supply
vsupply vdd 0 {vdd}

* band current stand-in
* A 23:1 pmos mirror from a 100 uA reference gives about 2 mA into vring at tt.
ireference bias 0 100u
Nsource_ref bias bias vdd vdd pmos_lvt l=42n nfin=8
Nsource_out vring bias vdd vdd pmos_lvt l=42n nfin=184

* ring and output buffers
xring vring vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring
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
Nclock_en clock_stack vdd 0 0 nmos_rvt l=21n nfin=4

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
cw_bias bias 0 {wire_cap}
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

* latched state
* Every stage starts with true equal to complement and the stages alternate. Enable is
* high from the start, so the hold devices are off and only the ring's own dynamics can
* leave the state. The .ic holds the phases for the operating point and lets go at time zero.
* The only difference between the two sides is the hold devices, which part them by about
* 1.5 mV in 0.3 ns at ss 105 C. That is enough to leave an unstable state within 0.5 ns,
* while a stable one stays put.
.ic v(ph0)=0.4 v(ph4)=0.4 v(ph5)=0 v(ph1)=0 v(ph2)=0.4 v(ph6)=0.4 v(ph7)=0 v(ph3)=0

.options method=trap
.tran 1p 6n

* four periods from 4 ns; a ring that stays latched fails the measures
.meas tran first_rise when v(out0)='vdd/2' rise=1 from=4n
.meas tran fifth_rise when v(out0)='vdd/2' rise=5 from=4n
.meas tran out_max max v(out0) from=4n to=6n
.meas tran out_min min v(out0) from=4n to=6n
.end
