.subckt strongarm clk inp inn outp outn vdd vss

* clocked tail
Ntail tail clk vss vss nmos_lvt l=21n nfin=24

* input pair
Ninp footn inp tail vss nmos_slvt l=21n nfin=48 $ 48 fins: 3 sigma offset under 10 mV, slvt for a 0.19 V common mode
Ninn footp inn tail vss nmos_slvt l=21n nfin=48

* cross-coupled latch
Nlatchn latn latp footn vss nmos_lvt l=21n nfin=12
Nlatchp latp latn footp vss nmos_lvt l=21n nfin=12
Nloadn latn latp vdd vdd pmos_lvt l=21n nfin=8
Nloadp latp latn vdd vdd pmos_lvt l=21n nfin=8

* reset while clk is low
Nresetln latn clk vdd vdd pmos_lvt l=21n nfin=4
Nresetlp latp clk vdd vdd pmos_lvt l=21n nfin=4
Nresetsn footn clk vdd vdd pmos_lvt l=21n nfin=4
Nresetsp footp clk vdd vdd pmos_lvt l=21n nfin=4

* latch node buffers
* the sr latch loads its inputs differently in its two states, and driven directly it gave 5 mV of hysteresis
Nsetp set latn vdd vdd pmos_rvt l=21n nfin=2
Nsetn set latn vss vss nmos_rvt l=21n nfin=2
Nrstp clear latp vdd vdd pmos_rvt l=21n nfin=2
Nrstn clear latp vss vss nmos_rvt l=21n nfin=2

* nor sr latch holds the decision through reset
Nholdp1 holdmid clear vdd vdd pmos_rvt l=21n nfin=4
Nholdp2 hold holdb holdmid vdd pmos_rvt l=21n nfin=4
Nholdn1 hold clear vss vss nmos_rvt l=21n nfin=2
Nholdn2 hold holdb vss vss nmos_rvt l=21n nfin=2
Nholdbp1 holdbmid set vdd vdd pmos_rvt l=21n nfin=4
Nholdbp2 holdb hold holdbmid vdd pmos_rvt l=21n nfin=4
Nholdbn1 holdb set vss vss nmos_rvt l=21n nfin=2
Nholdbn2 holdb hold vss vss nmos_rvt l=21n nfin=2

* output drivers
Noutpp outp holdb vdd vdd pmos_rvt l=21n nfin=3
Noutpn outp holdb vss vss nmos_rvt l=21n nfin=2
Noutnp outn hold vdd vdd pmos_rvt l=21n nfin=3
Noutnn outn hold vss vss nmos_rvt l=21n nfin=2

Cw1 tail vss {wire_cap}
Cw2 footn vss {wire_cap}
Cw3 footp vss {wire_cap}
Cw4 latn vss {wire_cap}
Cw5 latp vss {wire_cap}
Cw6 hold vss {wire_cap}
Cw7 holdb vss {wire_cap}
Cw8 holdmid vss {wire_cap}
Cw9 holdbmid vss {wire_cap}
Cw10 set vss {wire_cap}
Cw11 clear vss {wire_cap}
.ends strongarm
