.subckt cp_buffer inp out vbn vdd vss

* tail
* at the density of the pump's bias diode, 5.6 uA
Ntail tail vbn vss vss nmos_lvt l=42n nfin=2

* input pair
* 16 fins at 0.18 uA each keep vgs near 0.15 V, so the tail still works at an input of 0.19 V at ss
Nin_p b inp tail vss nmos_slvt l=42n nfin=16
Nin_n a out tail vss nmos_slvt l=42n nfin=16

* mirror load
* slvt loads hold a and b high enough for an input of 0.5 V
Nload_a a a vdd vdd pmos_slvt l=42n nfin=2
Nload_b b a vdd vdd pmos_slvt l=42n nfin=2

* output stage
* the 100 uA sink covers the 72 uA that the idle node must take while only dn is on
Nout_n out vbn vss vss nmos_lvt l=42n nfin=36
* 72 fins run at the load's 1.3 uA a fin, so a and b sit at one voltage and the systematic offset cancels.
* 48 fins let idle trail vctrl by over 5 mV above 0.40 V at ss 105 C while sourcing the dn current
Nout_p out b vdd vdd pmos_slvt l=42n nfin=72

* compensation
Rzero b comp {1.5k*res_scale}
Ccomp comp out {25f*cap_scale}

Cw_tail tail vss {wire_cap}
Cw_a a vss {wire_cap}
Cw_b b vss {wire_cap}
Cw_comp comp vss {wire_cap}
.ends cp_buffer
