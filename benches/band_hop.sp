band bias tracking hop on the ring, run and measured by benches/band_hop.py

.param wire_cap=0.15f
.include circuits/band_bias.sp

* supply and control drivers
* Each control input comes from a pulse source through 100 ohm into two
* inverters, so the band bias sees real edges.
vsupply vdd 0 pwl(0 0 2n {vdd})

.subckt edge_driver in out vdd vss
Rsource in in_r 100
Nfirst_n mid in_r vss vss nmos_rvt l=21n nfin=4
Nfirst_p mid in_r vdd vdd pmos_rvt l=21n nfin=6
Nsecond_n out mid vss vss nmos_rvt l=21n nfin=4
Nsecond_p out mid vdd vdd pmos_rvt l=21n nfin=6
Cwire_mid mid vss {wire_cap}
Cinput in_r vss 5f
.ends edge_driver

venable enable_src 0 pwl(0 0 10n 0 10.02n {vdd})
vbypass bypass_src 0 pwl(0 {vdd} 0.5u {vdd} 0.50002u 0 17.6u 0 17.60002u {vdd})
vhop hop_src 0 pwl(0 0 0.8u 0 0.80002u {vdd} 10.4u {vdd} 10.40002u 0 17.7u 0 17.70002u {vdd})
Xenable_drv enable_src en vdd 0 edge_driver
Xbypass_drv bypass_src slew_bypass vdd 0 edge_driver
Xhop_drv hop_src th14 vdd 0 edge_driver
Cload_en en 0 1f
Cload_bypass slew_bypass 0 1f
Cload_th14 th14 0 1f

* loop filter node held at mid-window
vcontrol vctrl_src 0 {0.5*vdd}
Rcontrol vctrl_src vctrl 7k
Ccontrol vctrl 0 0.23p

* band code 14, th14 toggles
vhigh code_high 0 {vdd}
Xbias vctrl code_high code_high code_high code_high code_high code_high code_high
+ code_high code_high code_high code_high code_high code_high code_high th14
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ slew_bypass en vring_bias icp vdd 0 band_bias

* charge pump bias input, its nmos diode
Nicp_diode icp icp 0 0 nmos_rvt l=42n nfin=4
Cicp icp 0 2f

* ring on vring, current sensed in series
vsense vring_bias vring 0
Xring vring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring
Cph0 ph0 0 2f
Cph1 ph1 0 2f
Cph2 ph2 0 2f
Cph3 ph3 0 2f
Cph4 ph4 0 2f
Cph5 ph5 0 2f
Cph6 ph6 0 2f
Cph7 ph7 0 2f

* transient from zero
* The deck starts from zero with uic and a supply ramp, because the operating
* point of the whole deck does not converge. A tight chgtol keeps trap from
* taking steps across the control edges that Newton then cannot recover from.
* Only the average ring current is measured, so the step limit is 25 ps.
.options method=gear rshunt=1e10 chgtol=1e-16
.tran 10n 17.8u 0 25p uic

.end
