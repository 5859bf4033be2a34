.subckt half in out vdd vss
Nn out in vss vss nmos_slvt l=21n nfin=4
Np out in vdd vdd pmos_slvt l=21n
+ nfin=6
.ends half

.subckt pair a b vdd vss
* bias
Nbias t t vss vss nmos_lvt l=42n nfin=16 $ sixteen fins
Xleft a b vdd vss half
Xright b a vdd vss half
Cw a vss {wire_cap}
.ends pair
