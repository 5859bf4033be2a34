.subckt loop_filter vctrl vint vmid precharge vdd vss

* series zero and integrating capacitor
Rzero vctrl vint {7k*res_scale}
Cint vint vss {10.8p*cap_scale} $ 20 % over the 9 pF of a 10 MHz design, for phase margin at the low-gain end

* shunt capacitor
* 0.03 pF of the 0.23 pF is left for the charge-pump output, its buffer input and the v-to-i gate,
* an estimate until those loads are measured
Cshunt vctrl vss {0.20p*cap_scale}

* precharge complement
Nprechbp prechb precharge vdd vdd pmos_rvt l=21n nfin=4
Nprechbn prechb precharge vss vss nmos_rvt l=21n nfin=4
Nprechp prech prechb vdd vdd pmos_rvt l=21n nfin=8
Nprechn prech prechb vss vss nmos_rvt l=21n nfin=8

* precharge switches
Nintn vint prech vmid vss nmos_lvt l=21n nfin=96 $ 96 fins: about 130 ohm at ss, lvt keeps the off leakage near 2 nA
Nintp vint prechb vmid vdd pmos_lvt l=21n nfin=96
Nctrln vctrl prech vmid vss nmos_lvt l=21n nfin=8 $ 8 fins: about 0.4 ns with the shunt capacitor at ss
Nctrlp vctrl prechb vmid vdd pmos_lvt l=21n nfin=8

Cw1 prechb vss {wire_cap}
Cw2 prech vss {wire_cap}
.ends loop_filter
