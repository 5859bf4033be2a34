.subckt output_buffer in out aux vdd vss

* level restore
* The input only reaches vring (about 0.4 V), so the nmos is slvt and the pmos a long
* rvt device. This puts the threshold near half the ring swing and keeps the current
* drawn while the input is high to a few microamps at tt.
Nrestore_n mid in vss vss nmos_slvt l=21n nfin=24 $ 24 fins: threshold 0.20 to 0.24 V over the corners
Nrestore_p mid in vdd vdd pmos_rvt l=42n nfin=8 $ long and narrow: weak at 0.3 V of gate drive

* phase output
Nout_n out mid vss vss nmos_rvt l=21n nfin=8 $ 8 and 12 fins: 16 to 19 ps edges (20 to 80 %) into 10 fF at tt
Nout_p out mid vdd vdd pmos_rvt l=21n nfin=12

* divider clock branch
Naux_n aux mid vss vss nmos_rvt l=21n nfin=4 $ 4 fins: drives the 7 fins of the divider clock gate
Naux_p aux mid vdd vdd pmos_rvt l=21n nfin=6

* wire load
Cwire_mid mid vss {wire_cap}
.ends output_buffer
