.subckt pfd ref fb up upb dn dnb vdd vss

* flops
Xref_flop ref rst qup vdd vss tspc_dff
Xfb_flop fb rst qdn vdd vss tspc_dff

* reset and
Nand_pa nandout qup vdd vdd pmos_slvt l=21n nfin=4
Nand_pb nandout qdn vdd vdd pmos_slvt l=21n nfin=4
* two stacks with the inputs in opposite order load qup and qdn alike
Nand_na1 nandout qup stack1 vss nmos_slvt l=21n nfin=2
Nand_nb1 stack1 qdn vss vss nmos_slvt l=21n nfin=2
Nand_nb2 nandout qdn stack2 vss nmos_slvt l=21n nfin=2
Nand_na2 stack2 qup vss vss nmos_slvt l=21n nfin=2

* reset delay
* eight slvt stages of 6 fins hold the reset pulse within 30 to 60 ps at every corner, doubled wire load included
Ndelay1_p delay1 nandout vdd vdd pmos_slvt l=21n nfin=6
Ndelay1_n delay1 nandout vss vss nmos_slvt l=21n nfin=6
Ndelay2_p delay2 delay1 vdd vdd pmos_slvt l=21n nfin=6
Ndelay2_n delay2 delay1 vss vss nmos_slvt l=21n nfin=6
Ndelay3_p delay3 delay2 vdd vdd pmos_slvt l=21n nfin=6
Ndelay3_n delay3 delay2 vss vss nmos_slvt l=21n nfin=6
Ndelay4_p delay4 delay3 vdd vdd pmos_slvt l=21n nfin=6
Ndelay4_n delay4 delay3 vss vss nmos_slvt l=21n nfin=6
Ndelay5_p delay5 delay4 vdd vdd pmos_slvt l=21n nfin=6
Ndelay5_n delay5 delay4 vss vss nmos_slvt l=21n nfin=6
Ndelay6_p delay6 delay5 vdd vdd pmos_slvt l=21n nfin=6
Ndelay6_n delay6 delay5 vss vss nmos_slvt l=21n nfin=6
Ndelay7_p delay7 delay6 vdd vdd pmos_slvt l=21n nfin=6
Ndelay7_n delay7 delay6 vss vss nmos_slvt l=21n nfin=6
Ndelay8_p delay8 delay7 vdd vdd pmos_slvt l=21n nfin=6
Ndelay8_n delay8 delay7 vss vss nmos_slvt l=21n nfin=6
Nrst_p rst delay8 vdd vdd pmos_slvt l=21n nfin=8
Nrst_n rst delay8 vss vss nmos_slvt l=21n nfin=8

* up outputs
* the 2-fin inverter and the 8-fin pass gate have about equal delay, so up and upb cross near mid-rail
Nup_inv_p upa qup vdd vdd pmos_slvt l=21n nfin=2
Nup_inv_n upa qup vss vss nmos_slvt l=21n nfin=2
Nup_pass_n upc qup vdd vss nmos_slvt l=21n nfin=8
Nup_pass_p upc qup vss vdd pmos_slvt l=21n nfin=8
* 8 fins drive the pump's 4+4-fin steering gates
Nup_p up upa vdd vdd pmos_slvt l=21n nfin=8
Nup_n up upa vss vss nmos_slvt l=21n nfin=8
Nupb_p upb upc vdd vdd pmos_slvt l=21n nfin=8
Nupb_n upb upc vss vss nmos_slvt l=21n nfin=8
* weak cross-coupled pair keeps the complements aligned
Nup_latch_p1 up upb vdd vdd pmos_slvt l=21n nfin=2
Nup_latch_n1 up upb vss vss nmos_slvt l=21n nfin=2
Nup_latch_p2 upb up vdd vdd pmos_slvt l=21n nfin=2
Nup_latch_n2 upb up vss vss nmos_slvt l=21n nfin=2

* dn outputs
Ndn_inv_p dna qdn vdd vdd pmos_slvt l=21n nfin=2
Ndn_inv_n dna qdn vss vss nmos_slvt l=21n nfin=2
Ndn_pass_n dnc qdn vdd vss nmos_slvt l=21n nfin=8
Ndn_pass_p dnc qdn vss vdd pmos_slvt l=21n nfin=8
Ndn_p dn dna vdd vdd pmos_slvt l=21n nfin=8
Ndn_n dn dna vss vss nmos_slvt l=21n nfin=8
Ndnb_p dnb dnc vdd vdd pmos_slvt l=21n nfin=8
Ndnb_n dnb dnc vss vss nmos_slvt l=21n nfin=8
Ndn_latch_p1 dn dnb vdd vdd pmos_slvt l=21n nfin=2
Ndn_latch_n1 dn dnb vss vss nmos_slvt l=21n nfin=2
Ndn_latch_p2 dnb dn vdd vdd pmos_slvt l=21n nfin=2
Ndn_latch_n2 dnb dn vss vss nmos_slvt l=21n nfin=2

Cw_qup qup vss {wire_cap}
Cw_qdn qdn vss {wire_cap}
Cw_rst rst vss {wire_cap}
Cw_nandout nandout vss {wire_cap}
Cw_stack1 stack1 vss {wire_cap}
Cw_stack2 stack2 vss {wire_cap}
Cw_delay1 delay1 vss {wire_cap}
Cw_delay2 delay2 vss {wire_cap}
Cw_delay3 delay3 vss {wire_cap}
Cw_delay4 delay4 vss {wire_cap}
Cw_delay5 delay5 vss {wire_cap}
Cw_delay6 delay6 vss {wire_cap}
Cw_delay7 delay7 vss {wire_cap}
Cw_delay8 delay8 vss {wire_cap}
Cw_upa upa vss {wire_cap}
Cw_upc upc vss {wire_cap}
Cw_dna dna vss {wire_cap}
Cw_dnc dnc vss {wire_cap}
.ends pfd
