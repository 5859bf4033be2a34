.subckt kimsett ref refclk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb comp_hi comp_lo th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 slew_bypass precharge inner div_sel0 div_sel1 win0 win1 enable vdd vss

* reference and phase detector
xrefbuf ref refclk vdd vss ref_buffer
xpfd refclk fb up upb dn dnb vdd vss pfd

* charge pump and loop filter
xcp up upb dn dnb icp vctrl vdd vss charge_pump
xfilter vctrl vint vmid precharge vdd vss loop_filter

* window comparators on the buffered reference
xwindow vint refclk inner win0 win1 vmid comp_hi comp_lo vdd vss window_comparator

* band bias and ring
xbias vctrl th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 slew_bypass enable vring icp vdd vss band_bias
xring vring enable p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring

* output buffers; aux of phase 0 clocks the divider
xbuffer0 p0 ph0 aux0 vdd vss output_buffer
xbuffer1 p1 ph1 aux1 vdd vss output_buffer
xbuffer2 p2 ph2 aux2 vdd vss output_buffer
xbuffer3 p3 ph3 aux3 vdd vss output_buffer
xbuffer4 p4 ph4 aux4 vdd vss output_buffer
xbuffer5 p5 ph5 aux5 vdd vss output_buffer
xbuffer6 p6 ph6 aux6 vdd vss output_buffer
xbuffer7 p7 ph7 aux7 vdd vss output_buffer

xdivider aux0 div_sel0 div_sel1 enable fb vdd vss divider

* divider input copies on the other phases
* Every aux branch then carries the divider's clock gate, so the phases are loaded
* alike and no aux node is left with only its wire load.
Nload1_p vdd aux1 vdd vdd pmos_rvt l=21n nfin=3
Nload1_n vss aux1 vss vss nmos_rvt l=21n nfin=4
Nload2_p vdd aux2 vdd vdd pmos_rvt l=21n nfin=3
Nload2_n vss aux2 vss vss nmos_rvt l=21n nfin=4
Nload3_p vdd aux3 vdd vdd pmos_rvt l=21n nfin=3
Nload3_n vss aux3 vss vss nmos_rvt l=21n nfin=4
Nload4_p vdd aux4 vdd vdd pmos_rvt l=21n nfin=3
Nload4_n vss aux4 vss vss nmos_rvt l=21n nfin=4
Nload5_p vdd aux5 vdd vdd pmos_rvt l=21n nfin=3
Nload5_n vss aux5 vss vss nmos_rvt l=21n nfin=4
Nload6_p vdd aux6 vdd vdd pmos_rvt l=21n nfin=3
Nload6_n vss aux6 vss vss nmos_rvt l=21n nfin=4
Nload7_p vdd aux7 vdd vdd pmos_rvt l=21n nfin=3
Nload7_n vss aux7 vss vss nmos_rvt l=21n nfin=4

* wire load of the nets between blocks
cw_refclk refclk vss {wire_cap}
cw_up up vss {wire_cap}
cw_upb upb vss {wire_cap}
cw_dn dn vss {wire_cap}
cw_dnb dnb vss {wire_cap}
cw_icp icp vss {wire_cap}
cw_vctrl vctrl vss {wire_cap}
cw_vint vint vss {wire_cap}
cw_vmid vmid vss {wire_cap}
cw_vring vring vss {wire_cap}
cw_p0 p0 vss {wire_cap}
cw_p1 p1 vss {wire_cap}
cw_p2 p2 vss {wire_cap}
cw_p3 p3 vss {wire_cap}
cw_p4 p4 vss {wire_cap}
cw_p5 p5 vss {wire_cap}
cw_p6 p6 vss {wire_cap}
cw_p7 p7 vss {wire_cap}
cw_aux0 aux0 vss {wire_cap}
cw_aux1 aux1 vss {wire_cap}
cw_aux2 aux2 vss {wire_cap}
cw_aux3 aux3 vss {wire_cap}
cw_aux4 aux4 vss {wire_cap}
cw_aux5 aux5 vss {wire_cap}
cw_aux6 aux6 vss {wire_cap}
cw_aux7 aux7 vss {wire_cap}
.ends kimsett
