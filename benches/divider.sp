* kimsett divider at every ratio from one clock
* benches/divider.py fills in the fields between at signs and runs the deck in its own folder.
* Each ratio has its own branch, as the loop's phase 0 has: an output buffer driven at ring
* level, the transistor divider on its aux output and the phase detector's fb flop on fb.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/divider.sp
.param wire_cap=@WIRE_CAP@
.options @OPTIONS@

* supply
vsupply vdd 0 @VDD@

* clock at ring level
* The source swings 0 V to the ring's own vring with edges of a fifth of the period, and
* each branch takes it through 100 ohm, so every buffer sees the same real edge.
vclock clock_source 0 pulse(0 @SWING@ @CLOCK_DELAY@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)

* enable edge
* The 20 ps source edge drives an inverter through 100 ohm, so the dividers leave reset at 0.3 ns.
vdrive drive_src 0 pulse(@VDD@ 0 0.3n 20p 20p 1u 2u)
rdrive drive_src drive 100
Nen_n enable drive 0 0 nmos_rvt l=21n nfin=4
Nen_p enable drive vdd vdd pmos_rvt l=21n nfin=4

* phase detector reset, held low
vreset pfd_reset 0 0

* ratio 6
vselect6_0 sel6_0 0 0
vselect6_1 sel6_1 0 0
rclock6 clock_source phase6 100
xbuffer6 phase6 out6 aux6 vdd 0 output_buffer
cload6 out6 0 10f
xdivider6 aux6 sel6_0 sel6_1 enable fb6 vdd 0 divider
xflop6 fb6 pfd_reset q6 vdd 0 tspc_dff
ngate6_p gate6 fb6 vdd vdd pmos_rvt l=21n nfin=2
ngate6_n gate6 fb6 0 0 nmos_rvt l=21n nfin=2

* ratio 7
vselect7_0 sel7_0 0 @VDD@
vselect7_1 sel7_1 0 0
rclock7 clock_source phase7 100
xbuffer7 phase7 out7 aux7 vdd 0 output_buffer
cload7 out7 0 10f
xdivider7 aux7 sel7_0 sel7_1 enable fb7 vdd 0 divider
xflop7 fb7 pfd_reset q7 vdd 0 tspc_dff
ngate7_p gate7 fb7 vdd vdd pmos_rvt l=21n nfin=2
ngate7_n gate7 fb7 0 0 nmos_rvt l=21n nfin=2

* ratio 8
vselect8_0 sel8_0 0 0
vselect8_1 sel8_1 0 @VDD@
rclock8 clock_source phase8 100
xbuffer8 phase8 out8 aux8 vdd 0 output_buffer
cload8 out8 0 10f
xdivider8 aux8 sel8_0 sel8_1 enable fb8 vdd 0 divider
xflop8 fb8 pfd_reset q8 vdd 0 tspc_dff
ngate8_p gate8 fb8 vdd vdd pmos_rvt l=21n nfin=2
ngate8_n gate8 fb8 0 0 nmos_rvt l=21n nfin=2

* ratio 9
vselect9_0 sel9_0 0 @VDD@
vselect9_1 sel9_1 0 @VDD@
rclock9 clock_source phase9 100
xbuffer9 phase9 out9 aux9 vdd 0 output_buffer
cload9 out9 0 10f
xdivider9 aux9 sel9_0 sel9_1 enable fb9 vdd 0 divider
xflop9 fb9 pfd_reset q9 vdd 0 tspc_dff
ngate9_p gate9 fb9 vdd vdd pmos_rvt l=21n nfin=2
ngate9_n gate9 fb9 0 0 nmos_rvt l=21n nfin=2

* wire load
cw_drive drive 0 {wire_cap}
cw_enable enable 0 {wire_cap}
cw_pfd_reset pfd_reset 0 {wire_cap}
cw_phase6 phase6 0 {wire_cap}
cw_out6 out6 0 {wire_cap}
cw_aux6 aux6 0 {wire_cap}
cw_fb6 fb6 0 {wire_cap}
cw_q6 q6 0 {wire_cap}
cw_gate6 gate6 0 {wire_cap}
cw_phase7 phase7 0 {wire_cap}
cw_out7 out7 0 {wire_cap}
cw_aux7 aux7 0 {wire_cap}
cw_fb7 fb7 0 {wire_cap}
cw_q7 q7 0 {wire_cap}
cw_gate7 gate7 0 {wire_cap}
cw_phase8 phase8 0 {wire_cap}
cw_out8 out8 0 {wire_cap}
cw_aux8 aux8 0 {wire_cap}
cw_fb8 fb8 0 {wire_cap}
cw_q8 q8 0 {wire_cap}
cw_gate8 gate8 0 {wire_cap}
cw_phase9 phase9 0 {wire_cap}
cw_out9 out9 0 {wire_cap}
cw_aux9 aux9 0 {wire_cap}
cw_fb9 fb9 0 {wire_cap}
cw_q9 q9 0 {wire_cap}
cw_gate9 gate9 0 {wire_cap}

.tran 1p @STOP@ 0 @MAX_STEP@

.control
set wr_singlescale
set wr_vecnames
save v(phase6) v(phase7) v(phase8) v(phase9) v(fb6) v(fb7) v(fb8) v(fb9)
run
wrdata divider.dat v(phase6) v(phase7) v(phase8) v(phase9) v(fb6) v(fb7) v(fb8) v(fb9)
quit
.endc
.end
