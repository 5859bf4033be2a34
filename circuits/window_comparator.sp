.subckt window_comparator vint clk inner win0 win1 vmid comp_hi comp_lo vdd vss

* ladder, vdd/28 a segment
* 175 ohm segments draw about 0.1 mW at 0.7 V
Rladder1 vss tap1 {175*res_scale}
Rladder2 tap1 tap2 {175*res_scale}
Rladder3 tap2 tap3 {175*res_scale}
Rladder4 tap3 tap4 {175*res_scale}
Rladder5 tap4 tap5 {175*res_scale}
Rladder6 tap5 tap6 {175*res_scale}
Rladder7 tap6 tap7 {175*res_scale}
Rladder8 tap7 tap8 {175*res_scale}
Rladder9 tap8 tap9 {175*res_scale}
Rladder10 tap9 tap10 {175*res_scale}
Rladder11 tap10 tap11 {175*res_scale}
Rladder12 tap11 tap12 {175*res_scale}
Rladder13 tap12 tap13 {175*res_scale}
Rladder14 tap13 tap14 {175*res_scale}
Rladder15 tap14 tap15 {175*res_scale}
Rladder16 tap15 tap16 {175*res_scale}
Rladder17 tap16 tap17 {175*res_scale}
Rladder18 tap17 tap18 {175*res_scale}
Rladder19 tap18 tap19 {175*res_scale}
Rladder20 tap19 tap20 {175*res_scale}
Rladder21 tap20 tap21 {175*res_scale}
Rladder22 tap21 tap22 {175*res_scale}
Rladder23 tap22 tap23 {175*res_scale}
Rladder24 tap23 tap24 {175*res_scale}
Rladder25 tap24 tap25 {175*res_scale}
Rladder26 tap25 tap26 {175*res_scale}
Rladder27 tap26 tap27 {175*res_scale}
Rladder28 tap27 vdd {175*res_scale}

* control inverters
Ninnerbp innerb inner vdd vdd pmos_rvt l=21n nfin=2
Ninnerbn innerb inner vss vss nmos_rvt l=21n nfin=2
Ninnerp innerd innerb vdd vdd pmos_rvt l=21n nfin=2
Ninnern innerd innerb vss vss nmos_rvt l=21n nfin=2
Nwin0bp win0b win0 vdd vdd pmos_rvt l=21n nfin=2
Nwin0bn win0b win0 vss vss nmos_rvt l=21n nfin=2
Nwin0p win0d win0b vdd vdd pmos_rvt l=21n nfin=2
Nwin0n win0d win0b vss vss nmos_rvt l=21n nfin=2
Nwin1bp win1b win1 vdd vdd pmos_rvt l=21n nfin=2
Nwin1bn win1b win1 vss vss nmos_rvt l=21n nfin=2
Nwin1p win1d win1b vdd vdd pmos_rvt l=21n nfin=2
Nwin1n win1d win1b vss vss nmos_rvt l=21n nfin=2

* upper outer
Nmux1n tap18 win0b upper_outer_plus vss nmos_lvt l=21n nfin=32 $ 32 fins: through three in series the reservoir settles within 0.5 mV 44 ns after a one-tap change at ss
Nmux1p tap18 win0d upper_outer_plus vdd pmos_lvt l=21n nfin=32
Nmux2n tap19 win0d upper_outer_plus vss nmos_lvt l=21n nfin=32
Nmux2p tap19 win0b upper_outer_plus vdd pmos_lvt l=21n nfin=32
Nmux3n tap16 win0b upper_outer_minus vss nmos_lvt l=21n nfin=32
Nmux3p tap16 win0d upper_outer_minus vdd pmos_lvt l=21n nfin=32
Nmux4n tap17 win0d upper_outer_minus vss nmos_lvt l=21n nfin=32
Nmux4p tap17 win0b upper_outer_minus vdd pmos_lvt l=21n nfin=32
Nmux5n upper_outer_plus win1b upper_outer vss nmos_lvt l=21n nfin=32
Nmux5p upper_outer_plus win1d upper_outer vdd pmos_lvt l=21n nfin=32
Nmux6n upper_outer_minus win1d upper_outer vss nmos_lvt l=21n nfin=32
Nmux6p upper_outer_minus win1b upper_outer vdd pmos_lvt l=21n nfin=32
* upper inner
Nmux7n tap17 win0b upper_inner_plus vss nmos_lvt l=21n nfin=32
Nmux7p tap17 win0d upper_inner_plus vdd pmos_lvt l=21n nfin=32
Nmux8n tap18 win0d upper_inner_plus vss nmos_lvt l=21n nfin=32
Nmux8p tap18 win0b upper_inner_plus vdd pmos_lvt l=21n nfin=32
Nmux9n tap15 win0b upper_inner_minus vss nmos_lvt l=21n nfin=32
Nmux9p tap15 win0d upper_inner_minus vdd pmos_lvt l=21n nfin=32
Nmux10n tap16 win0d upper_inner_minus vss nmos_lvt l=21n nfin=32
Nmux10p tap16 win0b upper_inner_minus vdd pmos_lvt l=21n nfin=32
Nmux11n upper_inner_plus win1b upper_inner vss nmos_lvt l=21n nfin=32
Nmux11p upper_inner_plus win1d upper_inner vdd pmos_lvt l=21n nfin=32
Nmux12n upper_inner_minus win1d upper_inner vss nmos_lvt l=21n nfin=32
Nmux12p upper_inner_minus win1b upper_inner vdd pmos_lvt l=21n nfin=32
* lower outer
Nmux13n tap10 win0b lower_outer_plus vss nmos_lvt l=21n nfin=32
Nmux13p tap10 win0d lower_outer_plus vdd pmos_lvt l=21n nfin=32
Nmux14n tap11 win0d lower_outer_plus vss nmos_lvt l=21n nfin=32
Nmux14p tap11 win0b lower_outer_plus vdd pmos_lvt l=21n nfin=32
Nmux15n tap8 win0b lower_outer_minus vss nmos_lvt l=21n nfin=32
Nmux15p tap8 win0d lower_outer_minus vdd pmos_lvt l=21n nfin=32
Nmux16n tap9 win0d lower_outer_minus vss nmos_lvt l=21n nfin=32
Nmux16p tap9 win0b lower_outer_minus vdd pmos_lvt l=21n nfin=32
Nmux17n lower_outer_plus win1b lower_outer vss nmos_lvt l=21n nfin=32
Nmux17p lower_outer_plus win1d lower_outer vdd pmos_lvt l=21n nfin=32
Nmux18n lower_outer_minus win1d lower_outer vss nmos_lvt l=21n nfin=32
Nmux18p lower_outer_minus win1b lower_outer vdd pmos_lvt l=21n nfin=32
* lower inner
Nmux19n tap11 win0b lower_inner_plus vss nmos_lvt l=21n nfin=32
Nmux19p tap11 win0d lower_inner_plus vdd pmos_lvt l=21n nfin=32
Nmux20n tap12 win0d lower_inner_plus vss nmos_lvt l=21n nfin=32
Nmux20p tap12 win0b lower_inner_plus vdd pmos_lvt l=21n nfin=32
Nmux21n tap9 win0b lower_inner_minus vss nmos_lvt l=21n nfin=32
Nmux21p tap9 win0d lower_inner_minus vdd pmos_lvt l=21n nfin=32
Nmux22n tap10 win0d lower_inner_minus vss nmos_lvt l=21n nfin=32
Nmux22p tap10 win0b lower_inner_minus vdd pmos_lvt l=21n nfin=32
Nmux23n lower_inner_plus win1b lower_inner vss nmos_lvt l=21n nfin=32
Nmux23p lower_inner_plus win1d lower_inner vdd pmos_lvt l=21n nfin=32
Nmux24n lower_inner_minus win1d lower_inner vss nmos_lvt l=21n nfin=32
Nmux24p lower_inner_minus win1b lower_inner vdd pmos_lvt l=21n nfin=32
* centre
Nmux25n tap14 win0b centre_plus vss nmos_lvt l=21n nfin=8
Nmux25p tap14 win0d centre_plus vdd pmos_lvt l=21n nfin=8
Nmux26n tap15 win0d centre_plus vss nmos_lvt l=21n nfin=8
Nmux26p tap15 win0b centre_plus vdd pmos_lvt l=21n nfin=8
Nmux27n tap12 win0b centre_minus vss nmos_lvt l=21n nfin=8
Nmux27p tap12 win0d centre_minus vdd pmos_lvt l=21n nfin=8
Nmux28n tap13 win0d centre_minus vss nmos_lvt l=21n nfin=8
Nmux28p tap13 win0b centre_minus vdd pmos_lvt l=21n nfin=8
Nmux29n centre_plus win1b centre vss nmos_lvt l=21n nfin=8
Nmux29p centre_plus win1d centre vdd pmos_lvt l=21n nfin=8
Nmux30n centre_minus win1d centre vss nmos_lvt l=21n nfin=8
Nmux30p centre_minus win1b centre vdd pmos_lvt l=21n nfin=8

* inner window select
Nmux31n upper_outer innerb upper vss nmos_lvt l=21n nfin=32
Nmux31p upper_outer innerd upper vdd pmos_lvt l=21n nfin=32
Nmux32n upper_inner innerd upper vss nmos_lvt l=21n nfin=32
Nmux32p upper_inner innerb upper vdd pmos_lvt l=21n nfin=32
Nmux33n lower_outer innerb lower vss nmos_lvt l=21n nfin=32
Nmux33p lower_outer innerd lower vdd pmos_lvt l=21n nfin=32
Nmux34n lower_inner innerd lower vss nmos_lvt l=21n nfin=32
Nmux34p lower_inner innerb lower vdd pmos_lvt l=21n nfin=32

* edge reservoirs
Cupper upper vss {4.5p*cap_scale} $ 4.5 pF: the high pair's kickback, up to 1.4 fC at ff, dips upper by under 0.4 mV
Clower lower vss {2.5p*cap_scale} $ 2.5 pF: the low pair, at a lower common mode, kicks up to 0.8 fC

* centre buffer
* the output inverter runs at its trip point, so its crowbar current sets the quiescent current
* the series rc on vmid keeps the loop stable with the precharge switches open
Nbuftail buftail tap18 vdd vdd pmos_slvt l=21n nfin=4 $ gate on a ladder tap, so the bias tracks vdd
Nbufinfb bufmirror vmid buftail vdd pmos_slvt l=21n nfin=4
Nbufinref bufdrive centre buftail vdd pmos_slvt l=21n nfin=4
Nbufdiode bufmirror bufmirror vss vss nmos_rvt l=21n nfin=2
Nbufmirror bufdrive bufmirror vss vss nmos_rvt l=21n nfin=2
Nbufoutp vmid bufdrive vdd vdd pmos_rvt l=21n nfin=12 $ 12 fins: slews the loop filter's 10.8 pF integrating capacitor inside the precharge time
Nbufoutn vmid bufdrive vss vss nmos_rvt l=21n nfin=12
Rsnub vmid snub {300*res_scale} $ holds the loop gain under one at high frequency
Csnub snub vss {2p*cap_scale}

* clock buffer
Nclkbp clkb clk vdd vdd pmos_rvt l=21n nfin=4
Nclkbn clkb clk vss vss nmos_rvt l=21n nfin=4
Nclkp clkd clkb vdd vdd pmos_rvt l=21n nfin=12
Nclkn clkd clkb vss vss nmos_rvt l=21n nfin=12

* comparators
Xhigh clkd vint upper comp_hi high_n vdd vss strongarm
Xlow clkd lower vint comp_lo low_n vdd vss strongarm

* complement loads, matching the logic load on the outputs
Nhighlp high_load high_n vdd vdd pmos_rvt l=21n nfin=2
Nhighln high_load high_n vss vss nmos_rvt l=21n nfin=2
Nlowlp low_load low_n vdd vdd pmos_rvt l=21n nfin=2
Nlowln low_load low_n vss vss nmos_rvt l=21n nfin=2

Cw1 upper_outer_plus vss {wire_cap}
Cw2 upper_outer_minus vss {wire_cap}
Cw3 upper_outer vss {wire_cap}
Cw4 upper_inner_plus vss {wire_cap}
Cw5 upper_inner_minus vss {wire_cap}
Cw6 upper_inner vss {wire_cap}
Cw7 lower_outer_plus vss {wire_cap}
Cw8 lower_outer_minus vss {wire_cap}
Cw9 lower_outer vss {wire_cap}
Cw10 lower_inner_plus vss {wire_cap}
Cw11 lower_inner_minus vss {wire_cap}
Cw12 lower_inner vss {wire_cap}
Cw13 centre_plus vss {wire_cap}
Cw14 centre_minus vss {wire_cap}
Cw15 centre vss {wire_cap}
Cw16 innerb vss {wire_cap}
Cw17 innerd vss {wire_cap}
Cw18 win0b vss {wire_cap}
Cw19 win0d vss {wire_cap}
Cw20 win1b vss {wire_cap}
Cw21 win1d vss {wire_cap}
Cw22 tap1 vss {wire_cap}
Cw23 tap2 vss {wire_cap}
Cw24 tap3 vss {wire_cap}
Cw25 tap4 vss {wire_cap}
Cw26 tap5 vss {wire_cap}
Cw27 tap6 vss {wire_cap}
Cw28 tap7 vss {wire_cap}
Cw29 tap8 vss {wire_cap}
Cw30 tap9 vss {wire_cap}
Cw31 tap10 vss {wire_cap}
Cw32 tap11 vss {wire_cap}
Cw33 tap12 vss {wire_cap}
Cw34 tap13 vss {wire_cap}
Cw35 tap14 vss {wire_cap}
Cw36 tap15 vss {wire_cap}
Cw37 tap16 vss {wire_cap}
Cw38 tap17 vss {wire_cap}
Cw39 tap18 vss {wire_cap}
Cw40 tap19 vss {wire_cap}
Cw41 tap20 vss {wire_cap}
Cw42 tap21 vss {wire_cap}
Cw43 tap22 vss {wire_cap}
Cw44 tap23 vss {wire_cap}
Cw45 tap24 vss {wire_cap}
Cw46 tap25 vss {wire_cap}
Cw47 tap26 vss {wire_cap}
Cw48 tap27 vss {wire_cap}
Cw49 upper vss {wire_cap}
Cw50 lower vss {wire_cap}
Cw51 buftail vss {wire_cap}
Cw52 bufmirror vss {wire_cap}
Cw53 bufdrive vss {wire_cap}
Cw54 snub vss {wire_cap}
Cw55 clkb vss {wire_cap}
Cw56 clkd vss {wire_cap}
Cw57 high_n vss {wire_cap}
Cw58 low_n vss {wire_cap}
Cw59 high_load vss {wire_cap}
Cw60 low_load vss {wire_cap}
.ends window_comparator
