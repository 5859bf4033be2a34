.subckt ref_buffer in out vdd vss

* input stage
* 7 fins present a small load to the 100 ohm source
Nin_p mid in vdd vdd pmos_slvt l=21n nfin=4
Nin_n mid in vss vss nmos_slvt l=21n nfin=3

* output stage
* 12+10 fins drive about 20 fins of clock load (pfd, comparator clocks, logic bridge) with edges near 3 ps
Nout_p out mid vdd vdd pmos_slvt l=21n nfin=12
Nout_n out mid vss vss nmos_slvt l=21n nfin=10

Cw_mid mid vss {wire_cap}
.ends ref_buffer
