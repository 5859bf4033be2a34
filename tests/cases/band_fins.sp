* band bias sizes for the fin-sum test: scale 0.5, units 3 to 30 round to no fins
.subckt band_bias vctrl th0 th1 th2
+ vdd vss params: scale=0.5 rvi=136k
Nbase_ref base_mid gref vdd vdd pmos_slvt l=42n nfin={floor(400*scale+0.5)}
Nbase_fine base_mid gfine vdd vdd pmos_slvt l=42n nfin={floor(200*scale+0.5)}
Xunit0 th0 gref gfine vring vdd vss dac_unit nref={floor(20*scale+0.5)} nfine={floor(10*scale+0.5)}
Xunit1 th1 gref gfine vring vdd vss dac_unit nref={floor(21.2*scale+0.5)} nfine={floor(10.6*scale+0.5)}
Xunit2 th2 gref gfine vring vdd vss dac_unit nref={floor(39.4*scale+0.5)} nfine={floor(19.7*scale+0.5)}
Xunit3 th3 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit4 th4 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit5 th5 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit6 th6 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit7 th7 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit8 th8 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit9 th9 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit10 th10 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit11 th11 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit12 th12 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit13 th13 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit14 th14 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit15 th15 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit16 th16 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit17 th17 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit18 th18 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit19 th19 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit20 th20 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit21 th21 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit22 th22 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit23 th23 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit24 th24 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit25 th25 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit26 th26 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit27 th27 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit28 th28 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit29 th29 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
Xunit30 th30 gref gfine vring vdd vss dac_unit nref={floor(0.4*scale+0.5)} nfine={floor(0.2*scale+0.5)}
.ends band_bias
