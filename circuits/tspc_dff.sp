.subckt tspc_dff clk rst q vdd vss

* precharge and reset
* reset is wider than precharge so it wins if clk falls before the reset pulse ends
Nprecharge x clk vdd vdd pmos_slvt l=21n nfin=4
Nreset x rst vss vss nmos_slvt l=21n nfin=6

* evaluate
* 6 fins keep the wire load a small part of each node
Npull y x vdd vdd pmos_slvt l=21n nfin=6
Neval y clk mid vss nmos_slvt l=21n nfin=6
Nfoot mid x vss vss nmos_slvt l=21n nfin=6

* output
Nq_p q y vdd vdd pmos_slvt l=21n nfin=6
Nq_n q y vss vss nmos_slvt l=21n nfin=4

* keeper
* one long rvt fin holds y through a long low phase of clk and loses to the pull-up on reset
Nkeep_p y q vdd vdd pmos_rvt l=42n nfin=1
Nkeep_n y q vss vss nmos_rvt l=42n nfin=1

Cw_x x vss {wire_cap}
Cw_y y vss {wire_cap}
Cw_mid mid vss {wire_cap}
.ends tspc_dff
