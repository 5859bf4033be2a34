* kimsett band bias tracking hop on the ring's measured load
* kimsett/hop.py fills in the fields between at signs for the corner and runs the deck in its
* own folder, once with slew_bypass low for the slewed hops and once with it high. The model
* bench runs the slewed hops too, for the model's hop tables.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/band_bias.sp
.param wire_cap=@WIRE_CAP@
* Gear integration, because trapezoidal steps ring undamped on the driven code line
* and the ringing pumps charge into the nanoampere ramp nodes. With trap the down hop
* read 2.5 us at ff and 3.0 us with a 5 ns step limit, against 4.2 us with gear at either limit.
* chgtol keeps gear from stepping across the code edges.
.options method=gear rshunt=1e10 chgtol=1e-16

* supply and control drivers
* Each control input comes from a source through 100 ohm and two inverters,
* so the band bias sees real edges.
vsupply vdd 0 {vdd}

.subckt edge_driver in out vdd vss
rsource in in_r 100
nfirst_n mid in_r vss vss nmos_rvt l=21n nfin=4
nfirst_p mid in_r vdd vdd pmos_rvt l=21n nfin=6
nsecond_n out mid vss vss nmos_rvt l=21n nfin=4
nsecond_p out mid vdd vdd pmos_rvt l=21n nfin=6
cw_mid mid vss {wire_cap}
cinput in_r vss 5f
.ends edge_driver

venable_source enable_source 0 {vdd}
vbypass_source bypass_source 0 @BYPASS@
vhop_source hop_source 0 @HOP@
xenable_driver enable_source enable vdd 0 edge_driver
xbypass_driver bypass_source slew_bypass vdd 0 edge_driver
xhop_driver hop_source th@UNIT@ vdd 0 edge_driver

* loop filter held at mid-window
vcontrol control_source 0 @VCTRL@
rcontrol control_source vctrl 7k
ccontrol vctrl 0 0.23p

* band code
@THERMOMETER@
xbias vctrl th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19
+ th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 slew_bypass enable vring_bias icp vdd 0 band_bias
vsense vring_bias vring 0

* charge pump bias input
nicp icp icp 0 0 nmos_rvt l=42n nfin=8

* ring load
* This behavioural load stands for the ring, whose own transistors would take hours
* over these microseconds. It is the straight line of the ring's average current against
* vring, measured by short oscillator runs at this corner around the hop, and cring
* holds the charge that the ring draws each cycle.
bring vring 0 i = max(@RING_CONDUCTANCE@*(v(vring) - @RING_KNEE@), 0)
cring vring 0 @RING_CAPACITANCE@

cw_vring vring 0 {wire_cap}
cw_vring_bias vring_bias 0 {wire_cap}
cw_icp icp 0 {wire_cap}
cw_vctrl vctrl 0 {wire_cap}
cw_enable enable 0 {wire_cap}
cw_slew_bypass slew_bypass 0 {wire_cap}
cw_hop th@UNIT@ 0 {wire_cap}

* start from the band bias's own operating point
@BIAS_START@

.tran @STEP@ @STOP@ 0 @MAX_STEP@
.control
set wr_singlescale
set wr_vecnames
run
wrdata hop.dat v(th@UNIT@) v(vring) i(vsense)
quit
.endc
.end
