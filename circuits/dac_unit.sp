.subckt dac_unit th gref gfine pramp nramp rail vfix out vdd vss params: nref=10 nfine=5 npair=16 rdeg=533 cramp=170f ckick=14f ckick_up=27f

* current mirrors
Nref mid gref vdd vdd pmos_slvt l=42n nfin={nref} $ 4.6 uA a fin at tt mid-window
Nfine mid gfine vdd vdd pmos_slvt l=42n nfin={nfine} $ one fine fin for every two reference fins

* steering pair
* The degeneration is scaled inversely to the unit current, so every unit steers
* over the same gate range and ramps in the same time.
Rdeg_on mid src_on {rdeg*res_scale}
Rdeg_off mid src_off {rdeg*res_scale}
Non out ramp src_on vdd pmos_rvt l=21n nfin={npair} $ about 3 uA a fin at full steer
Noff vss vfix src_off vdd pmos_rvt l=21n nfin={npair}

* ramp generator
* The steering gate is charged and discharged at a few nanoamps, so the unit current
* moves over microseconds. In bypass, pramp and nramp go to the rails and the same
* devices switch the gate within nanoseconds.
Nup_switch up_mid th rail vdd pmos_rvt l=21n nfin=2
Nup_source ramp pramp up_mid vdd pmos_rvt l=21n nfin=2 $ 2 fins for bypass speed from the clamp rail
Ndown_source ramp nramp down_mid vss nmos_rvt l=21n nfin=1
Ndown_switch down_mid th vss vss nmos_rvt l=21n nfin=1
Cramp ramp vss {cramp*cap_scale}

* start kick
* The code edge, swung between vss and rail, steps the gate across the dead band
* between its resting level and the first 2 % of the steer, so the current starts to
* move at once. rail tracks that dead band over process and temperature.
* Turning on crosses an exponential tail, turning off a much shorter one, so the
* kick_up share is passed only while th is high, and kick_up rests at rail in
* between. The slow kick edge lets the pass devices open or close before it moves.
Nkick_n kick th vss vss nmos_rvt l=21n nfin=1 $ one fin: a slow edge on kick
Nkick_p kick th rail vdd pmos_rvt l=21n nfin=1 $ one fin: a slow edge on kick
Ckick kick ramp {ckick*cap_scale} $ 14 fF: 8 % of rail, the turn-off dead band
Ckick_up kick kick_up {ckick_up*cap_scale} $ with ckick, 19 % of rail, the turn-on dead band
Nkick_pass kick_up th ramp vss nmos_rvt l=21n nfin=1 $ carries only the kick charge
Nkick_rest kick_up th rail vdd pmos_rvt l=21n nfin=1 $ carries only the kick charge

* wire load
Cwire_mid mid vss {wire_cap}
Cwire_src_on src_on vss {wire_cap}
Cwire_src_off src_off vss {wire_cap}
Cwire_up_mid up_mid vss {wire_cap}
Cwire_down_mid down_mid vss {wire_cap}
Cwire_ramp ramp vss {wire_cap}
Cwire_kick kick vss {wire_cap}
Cwire_kick_up kick_up vss {wire_cap}
.ends dac_unit
