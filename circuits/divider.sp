.subckt divider clk sel0 sel1 en fb vdd vss

* clock gate
Ngatep1 gated_b clk vdd vdd pmos_rvt l=21n nfin=3 $ 7 fins of gate on clk, inside the aux inverter fanout
Ngatep2 gated_b en vdd vdd pmos_rvt l=21n nfin=3
Ngaten1 gated_b clk gate_stack vss nmos_rvt l=21n nfin=4 $ 4 fins: stacked pair matches the pmos pull-up
Ngaten2 gate_stack en vss vss nmos_rvt l=21n nfin=4
Nclockp clock gated_b vdd vdd pmos_rvt l=21n nfin=6 $ 6 fins: drives about 30 fins of first-cell clock gates
Nclockn clock gated_b vss vss nmos_rvt l=21n nfin=5

* reset while disabled
Nresetp rst en vdd vdd pmos_rvt l=21n nfin=1 $ one inverter, so reset lifts before the first gated clock edge
Nresetn rst en vss vss nmos_rvt l=21n nfin=1

* ratio decode, 6 and 7 force the second cell's modin
Nselp sel1_b sel1 vdd vdd pmos_rvt l=21n nfin=1
Nseln sel1_b sel1 vss vss nmos_rvt l=21n nfin=1
Nforcep1 force_pull modout3 vdd vdd pmos_rvt l=21n nfin=1
Nforcep2 modin2_b sel1_b force_pull vdd pmos_rvt l=21n nfin=1
Nforcen1 modin2_b modout3 vss vss nmos_rvt l=21n nfin=1
Nforcen2 modin2_b sel1_b vss vss nmos_rvt l=21n nfin=1
Nmodinp modin2 modin2_b vdd vdd pmos_rvt l=21n nfin=1
Nmodinn modin2 modin2_b vss vss nmos_rvt l=21n nfin=1

* cells
Xcell1 clock f1 sel0 modout2 modout1 rst vdd vss div23
Xcell2 f1 f2 sel1_b modin2 modout2 rst vdd vss div23
Xcell3 f2 f3 vss vdd modout3 rst vdd vss div23

* fb buffer
Nbufferp1 fb_b modout1 vdd vdd pmos_rvt l=21n nfin=2
Nbuffern1 fb_b modout1 vss vss nmos_rvt l=21n nfin=2
Nbufferp2 fb fb_b vdd vdd pmos_rvt l=21n nfin=4 $ 4 fins: pfd flop clock and sampling bridge
Nbuffern2 fb fb_b vss vss nmos_rvt l=21n nfin=4

Cw1 gated_b vss {wire_cap}
Cw2 gate_stack vss {wire_cap}
Cw3 clock vss {wire_cap}
Cw4 rst vss {wire_cap}
Cw5 sel1_b vss {wire_cap}
Cw6 force_pull vss {wire_cap}
Cw7 modin2_b vss {wire_cap}
Cw8 modin2 vss {wire_cap}
Cw9 f1 vss {wire_cap}
Cw10 f2 vss {wire_cap}
Cw11 f3 vss {wire_cap}
Cw12 modout1 vss {wire_cap}
Cw13 modout2 vss {wire_cap}
Cw14 modout3 vss {wire_cap}
Cw15 fb_b vss {wire_cap}
.ends divider
