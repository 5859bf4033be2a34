.subckt charge_pump up upb dn dnb ibias vctrl vdd vss

* bias diode
* 15 fins at 2.8 uA each, twice the minimum length like every source it feeds
* With 15 fins here and 25 and 75 in the sources, against 16, 26 and 78, the pump is 2.6 % stronger. That
* makes up part of its loss of charge into the loop filter (6 % at ss, none at ff) and leaves the highest
* bandwidth at ff its room, and the idle buffer and replica loop gain 6.7 %.
Nbias ibias ibias vss vss nmos_lvt l=42n nfin=15

* dn source and steering
* 25 fins give 6.6 J, 1.67 x icp, for a phase margin over 50 deg at ss 105 C near VL with R and C at -20 %
Ndn_source dn_drain ibias vss vss nmos_lvt l=42n nfin=25
* 6+6-fin gates keep the switch drop near 20 mV anywhere in the window
Ndn_on_n dn_drain dn vctrl vss nmos_slvt l=21n nfin=6
Ndn_on_p dn_drain dnb vctrl vdd pmos_slvt l=21n nfin=6
Ndn_idle_n dn_drain dnb idle vss nmos_slvt l=21n nfin=6
Ndn_idle_p dn_drain dn idle vdd pmos_slvt l=21n nfin=6

* up source and steering
* 75 slvt fins keep the source saturated with 0.2 V across it at ss
Nup_source up_drain vbp vdd vdd pmos_slvt l=42n nfin=75
Nup_on_p up_drain upb vctrl vdd pmos_slvt l=21n nfin=6
Nup_on_n up_drain up vctrl vss nmos_slvt l=21n nfin=6
Nup_idle_p up_drain up idle vdd pmos_slvt l=21n nfin=6
Nup_idle_n up_drain upb idle vss nmos_slvt l=21n nfin=6

* replica at the pump's size
* Each replica copies its source and switches in full, because the replica pairs set the match of up
* to dn, and at 4:26 and 12:78 fins they left 6.4 ps sigma of static offset at tt. It draws 70 uA at tt.
Ndn_replica dn_replica ibias vss vss nmos_lvt l=42n nfin=25
Ndn_replica_n dn_replica vdd replica vss nmos_slvt l=21n nfin=6
Ndn_replica_p dn_replica vss replica vdd pmos_slvt l=21n nfin=6
Nup_replica up_replica vbp vdd vdd pmos_slvt l=42n nfin=75
Nup_replica_p up_replica vss replica vdd pmos_slvt l=21n nfin=6
Nup_replica_n up_replica vdd replica vss nmos_slvt l=21n nfin=6
* dominant pole of the replica loop
* scaled with the up replica's gm, which grew 6.5 times with its size
Creplica replica vss {650f*cap_scale}

* replica loop
* the pair splits its tail between two pmos diodes, and the diode on vbp sets the up current, so the replica node settles at vctrl and up matches dn across the window
* 16 slvt fins per side keep the pair working down to vctrl of 0.24 V at ss
Nloop_tail loop_tail ibias vss vss nmos_lvt l=42n nfin=2
Nloop_sense loop_dummy replica loop_tail vss nmos_slvt l=42n nfin=16
Nloop_ref vbp vctrl loop_tail vss nmos_slvt l=42n nfin=16
* 3 fins carry half the tail at the up source's current density
Nloop_dummy loop_dummy loop_dummy vdd vdd pmos_slvt l=42n nfin=3
Nloop_diode vbp vbp vdd vdd pmos_slvt l=42n nfin=3

* idle branch buffer
Xidle_buffer vctrl idle ibias vdd vss cp_buffer

Cw_dn_drain dn_drain vss {wire_cap}
Cw_up_drain up_drain vss {wire_cap}
Cw_idle idle vss {wire_cap}
Cw_vbp vbp vss {wire_cap}
Cw_dn_replica dn_replica vss {wire_cap}
Cw_up_replica up_replica vss {wire_cap}
Cw_replica replica vss {wire_cap}
Cw_loop_tail loop_tail vss {wire_cap}
Cw_loop_dummy loop_dummy vss {wire_cap}
.ends charge_pump
