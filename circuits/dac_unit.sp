.subckt dac_unit th gref gfine pramp nramp rail out vdd vss params: nref=10 nfine=5 nswitch=16 rdeg=533 cramp=162f cshare_down=38f cshare_up=15f

* current mirrors
Nref mid gref vdd vdd pmos_slvt l=42n nfin={nref} $ 4.6 uA a fin at tt mid-window
Nfine mid gfine vdd vdd pmos_slvt l=42n nfin={nfine} $ one fine fin for every two reference fins

* steering switch
* A second device on a fixed gate would take current only once mid rises near vdd,
* after the switch has passed 90 % of its turn-off, so the switch alone steers. An off
* unit's mirrors rest in triode with mid near vdd and draw nothing.
* The degeneration is scaled inversely to the unit current, so every unit steers
* over the same gate range and ramps in the same time.
Rdeg mid src {rdeg*res_scale}
Non out ramp src vdd pmos_rvt l=21n nfin={nswitch} $ about 3 uA a fin at full steer

* ramp generator
* The steering gate is charged and discharged at a few nanoamps, so the unit current
* moves over microseconds. In bypass, pramp and nramp go to the rails and the same
* devices switch the gate within nanoseconds.
* The switches sit next to the gate, so each source holds its share capacitor at its
* own rail between hops. At the code edge the switch shares that charge with the gate,
* which steps the gate across the dead band between its resting level and the first
* 2 % of the steer. The turn-on step is a fraction of rail, as the dead band is. The
* turn-off share stops once the up switch's vsg nears its threshold, so that step grows
* when hot, where the ss unit current already moves from the first millivolts.
Nup_source up_mid pramp rail vdd pmos_rvt l=21n nfin=2 $ 2 fins for bypass speed from the clamp rail
Nup_switch ramp th up_mid vdd pmos_lvt l=42n nfin=2 $ lvt: the share stops near this vsg, so the kick varies less over temperature. 42 nm halves the leak onto an on unit's gate
Ndown_switch ramp th down_mid vss nmos_rvt l=21n nfin=1
Ndown_source down_mid nramp vss vss nmos_rvt l=21n nfin=1
Cramp ramp vss {cramp*cap_scale}
Cshare_up up_mid vss {cshare_up*cap_scale} $ kicks the gate by 31 mV at ss -40 C and 53 mV at ss 105 C, under the 61 mV that jumped the down hop
Cshare_down down_mid vss {cshare_down*cap_scale} $ 19 % of rail, the turn-on dead band, a longer tail

* wire load
Cwire_mid mid vss {wire_cap}
Cwire_src src vss {wire_cap}
Cwire_up_mid up_mid vss {wire_cap}
Cwire_down_mid down_mid vss {wire_cap}
Cwire_ramp ramp vss {wire_cap}
.ends dac_unit
