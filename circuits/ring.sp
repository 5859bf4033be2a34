.subckt ring vring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* stage 1 (true ph0, complement ph4), inputs crossed from stage 4
Nstage1_tn ph0 ph3 vss vss nmos_rvt l=42n nfin=728 $ 728 fins: 2.0 mA gives 3.2 GHz at tt with vring near 0.41 V
Nstage1_tp ph0 ph3 vring vdd pmos_rvt l=42n nfin=728 $ twice minimum length against flicker noise
Nstage1_cn ph4 ph7 vss vss nmos_rvt l=42n nfin=728
Nstage1_cp ph4 ph7 vring vdd pmos_rvt l=42n nfin=728

* stage 2 (true ph5, complement ph1)
Nstage2_tn ph5 ph0 vss vss nmos_rvt l=42n nfin=728
Nstage2_tp ph5 ph0 vring vdd pmos_rvt l=42n nfin=728
Nstage2_cn ph1 ph4 vss vss nmos_rvt l=42n nfin=728
Nstage2_cp ph1 ph4 vring vdd pmos_rvt l=42n nfin=728

* stage 3 (true ph2, complement ph6)
Nstage3_tn ph2 ph5 vss vss nmos_rvt l=42n nfin=728
Nstage3_tp ph2 ph5 vring vdd pmos_rvt l=42n nfin=728
Nstage3_cn ph6 ph1 vss vss nmos_rvt l=42n nfin=728
Nstage3_cp ph6 ph1 vring vdd pmos_rvt l=42n nfin=728

* stage 4 (true ph7, complement ph3)
Nstage4_tn ph7 ph2 vss vss nmos_rvt l=42n nfin=728
Nstage4_tp ph7 ph2 vring vdd pmos_rvt l=42n nfin=728
Nstage4_cn ph3 ph6 vss vss nmos_rvt l=42n nfin=728
Nstage4_cp ph3 ph6 vring vdd pmos_rvt l=42n nfin=728

* cross-coupled pairs
* Keep the pairs at two thirds of the main inverters. The eight inverters also form an
* even loop whose latched state (true equal to complement in every stage) was still stable
* at ss 105 C with pairs at 0.4 of the main size.
Ncross1_an ph4 ph0 vss vss nmos_rvt l=42n nfin=484 $ 484 fins: ratio 0.66 makes the latched state unstable
Ncross1_ap ph4 ph0 vring vdd pmos_rvt l=42n nfin=484
Ncross1_bn ph0 ph4 vss vss nmos_rvt l=42n nfin=484
Ncross1_bp ph0 ph4 vring vdd pmos_rvt l=42n nfin=484
Ncross2_an ph1 ph5 vss vss nmos_rvt l=42n nfin=484
Ncross2_ap ph1 ph5 vring vdd pmos_rvt l=42n nfin=484
Ncross2_bn ph5 ph1 vss vss nmos_rvt l=42n nfin=484
Ncross2_bp ph5 ph1 vring vdd pmos_rvt l=42n nfin=484
Ncross3_an ph6 ph2 vss vss nmos_rvt l=42n nfin=484
Ncross3_ap ph6 ph2 vring vdd pmos_rvt l=42n nfin=484
Ncross3_bn ph2 ph6 vss vss nmos_rvt l=42n nfin=484
Ncross3_bp ph2 ph6 vring vdd pmos_rvt l=42n nfin=484
Ncross4_an ph3 ph7 vss vss nmos_rvt l=42n nfin=484
Ncross4_ap ph3 ph7 vring vdd pmos_rvt l=42n nfin=484
Ncross4_bn ph7 ph3 vss vss nmos_rvt l=42n nfin=484
Ncross4_bp ph7 ph3 vring vdd pmos_rvt l=42n nfin=484

* enable inverter
Nenable_n en_b en vss vss nmos_rvt l=21n nfin=4
Nenable_p en_b en vdd vdd pmos_rvt l=21n nfin=4

* hold while disabled
* With en low, ph0 is pulled to vss and ph4 to vdd, so the ring waits in a
* differential state. The pull-up comes from vdd because a pmos with its source on
* vring would need more fins than the main inverters to win.
Nhold_n0 ph0 en_b vss vss nmos_rvt l=21n nfin=48 $ 48 fins at full gate drive beat the 728-fin pmos at vring
Nhold_p4 ph4 en vdd vdd pmos_rvt l=21n nfin=48 $ 48 fins at full gate drive beat the 728-fin nmos at vring

* hold dummies
* Every phase carries the same pair of hold drains, so no phase sees extra load.
Nhold_n1 ph1 vss vss vss nmos_rvt l=21n nfin=48
Nhold_n2 ph2 vss vss vss nmos_rvt l=21n nfin=48
Nhold_n3 ph3 vss vss vss nmos_rvt l=21n nfin=48
Nhold_n4 ph4 vss vss vss nmos_rvt l=21n nfin=48
Nhold_n5 ph5 vss vss vss nmos_rvt l=21n nfin=48
Nhold_n6 ph6 vss vss vss nmos_rvt l=21n nfin=48
Nhold_n7 ph7 vss vss vss nmos_rvt l=21n nfin=48
Nhold_p0 ph0 vdd vdd vdd pmos_rvt l=21n nfin=48
Nhold_p1 ph1 vdd vdd vdd pmos_rvt l=21n nfin=48
Nhold_p2 ph2 vdd vdd vdd pmos_rvt l=21n nfin=48
Nhold_p3 ph3 vdd vdd vdd pmos_rvt l=21n nfin=48
Nhold_p5 ph5 vdd vdd vdd pmos_rvt l=21n nfin=48
Nhold_p6 ph6 vdd vdd vdd pmos_rvt l=21n nfin=48
Nhold_p7 ph7 vdd vdd vdd pmos_rvt l=21n nfin=48

* wire load
Cwire_en_b en_b vss {wire_cap}
.ends ring
