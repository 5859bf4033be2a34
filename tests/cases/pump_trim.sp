.subckt band_bias vctrl th0 th1 icp vdd vss params: scale=0.9
Nicp_ref icp gref vdd vdd pmos_slvt l=42n nfin=8
Ntrim12_inv_n trim12_b th11 vss vss nmos_rvt l=21n nfin=1
Ntrim12_inv_p trim12_b th11 vdd vdd pmos_rvt l=21n nfin=1
Ntrim12_ref trim12_mid gref vdd vdd pmos_slvt l=42n nfin=1
Ntrim12_switch icp trim12_b trim12_mid vdd pmos_slvt l=21n nfin=2
Ntrim24_inv_n trim24_b th23 vss vss nmos_rvt l=21n nfin=1
Ntrim24_inv_p trim24_b th23 vdd vdd pmos_rvt l=21n nfin=1
Ntrim24_ref trim24_mid gref vdd vdd pmos_slvt l=42n nfin=1
Ntrim24_switch icp trim24_b trim24_mid vdd pmos_slvt l=21n nfin=2
.ends band_bias
