.subckt band_bias vctrl th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 slew_bypass en vring icp vdd vss params: scale=0.9 rvi=136k

* bias reference
Xbeta en nbias pbias vdd vss beta_reference

* bypass inverter
Nbypass_n bypass_b slew_bypass vss vss nmos_rvt l=21n nfin=2
Nbypass_p bypass_b slew_bypass vdd vdd pmos_rvt l=21n nfin=2

* supply ladder, 28 segments
Rladder_top vdd ladder_ref {9*5k*res_scale}
Rladder_mid ladder_ref cascode_bias {6*5k*res_scale}
Rladder_bot cascode_bias ladder_foot {13*5k*res_scale}
Nladder_en ladder_foot en vss vss nmos_rvt l=21n nfin=8 $ about 1 kohm, which lifts the taps by 0.3 %

* ladder filter
Rtap_filter ladder_ref ref_tap {1meg*res_scale} $ the tap moves by 0.17 mV at most when the bypass opens
Ctap_filter ref_tap vss {0.2p*cap_scale} $ kept small, because the ladder charges it at enable
Ntap_bypass_n ladder_ref slew_bypass ref_tap vss nmos_slvt l=21n nfin=4
Ntap_bypass_p ladder_ref bypass_b ref_tap vdd pmos_slvt l=21n nfin=4

* reference amplifier
* The amplifier forces the 19/28 tap across rref, so J_ref*rvi is a fixed fraction
* of vdd. The master vsd (9/28 of vdd) matches the units at mid-range vring.
Nref_tail ref_tail nbias vss vss nmos_rvt l=42n nfin=400 $ 100 uA at tt, so the 20 pF gate filter settles in bypass within the enable wait
Nref_in_fb ref_diode ref_sense ref_tail vss nmos_slvt l=42n nfin=20 $ 2.5 uA a fin: the offset, and with it J_ref, depends on this density
Nref_in ref_drive ref_tap ref_tail vss nmos_slvt l=42n nfin=20 $ matches Nref_in_fb
Nref_load_diode ref_diode ref_diode vdd vdd pmos_slvt l=42n nfin=20 $ 2.5 uA a fin, as the pair
Nref_load ref_drive ref_diode vdd vdd pmos_slvt l=42n nfin=20 $ matches Nref_load_diode
Nref_master ref_sense ref_drive vdd vdd pmos_slvt l=42n nfin=4 $ 4 fins at 4.6 uA, the unit density
Rref ref_sense vss {rvi*0.204*res_scale}
Cref_comp ref_drive vdd {250f*cap_scale} $ scaled with the amplifier's gm to hold the loop bandwidth
Nref_off ref_drive en vdd vdd pmos_rvt l=21n nfin=1 $ holds the mirrors off while disabled

* slew boost
* while ref_sense is below about half of vdd the master is nearly off and the amplifier
* can only slew, so the inverter adds a second tail. it lets go at about three quarters of
* J_ref, before the loop settles, and is off in operation, where ref_sense is 19/28 of vdd.
Nboost_p boost ref_sense vdd vdd pmos_rvt l=21n nfin=1 $ equal fins put the threshold near vdd/2
Nboost_n boost ref_sense vss vss nmos_rvt l=21n nfin=1 $ equal fins put the threshold near vdd/2
Nboost_tail ref_tail boost boost_foot vss nmos_rvt l=21n nfin=8 $ adds up to 65 uA while slewing
Nboost_en boost_foot en vss vss nmos_rvt l=21n nfin=8 $ no boost current while disabled, when ref_sense is low

* reference gate filter
* the mirror gates leak up to about 1.5 nA at 105 C, so the 2 us time constant is built
* from a low resistance and a large capacitor, so that gref moves little when the bypass opens.
Rgref_filter ref_drive gref {100k*res_scale} $ the leakage drops 0.2 mV at most
Cgref_filter gref vdd {20p*cap_scale} $ 2 us with Rgref_filter, an 80 kHz corner
Ngref_bypass_n ref_drive slew_bypass gref vss nmos_slvt l=21n nfin=64 $ wide, so gref follows ref_drive as the 20 pF slews
Ngref_bypass_p ref_drive bypass_b gref vdd pmos_slvt l=21n nfin=64 $ wide, so gref follows ref_drive as the 20 pF slews

* fine v-to-i
* The tail falls into triode at the bottom of the vctrl range (0.19 V) and
* limits the pair current at the top. The pair only compares its two currents,
* so the loop holds fine_sense at vctrl over the whole range.
Nvi_in_fb vi_diode fine_sense vi_foot vss nmos_slvt l=42n nfin=2
Nvi_in gfine vctrl vi_foot vss nmos_slvt l=42n nfin=2
Nvi_tail vi_foot nbias vss vss nmos_rvt l=42n nfin=16 $ 4 uA limit
Nvi_load_diode vi_diode vi_diode vdd vdd pmos_slvt l=42n nfin=2
Nvi_load gfine vi_diode vdd vdd pmos_slvt l=42n nfin=2
Nvi_master fine_top gfine vdd vdd pmos_slvt l=42n nfin=2 $ 1.3 uA a fin at mid-window
Nvi_cascode fine_sense cascode_bias fine_top vdd pmos_slvt l=21n nfin=32 $ wide, so it stays near saturation up to vctrl = VH
Rvi fine_sense vss {rvi*res_scale}
Nvi_off gfine en vdd vdd pmos_rvt l=21n nfin=1

* ramp clamp rail
* The clamp sits one lvt vsg below vdd, above the off edge of the steering switch
* at every corner, so a gate ramp ends just past the steering window.
Nrail rail rail vdd vdd pmos_lvt l=21n nfin=64 $ wide: sources the gate charge of a bypass step
Nrail_sink rail nbias vss vss nmos_rvt l=42n nfin=2
Crail rail vss {0.2p*cap_scale}

* ramp bias from J_ref
* The ramp current is a copy of J_ref divided down to nanoamps, so the ramp time
* follows R*C like the filters here and stays flat over temperature.
Nramp_copy ramp_copy gref vdd vdd pmos_slvt l=42n nfin=1 $ one reference fin, 4.6 uA at tt
Nramp_split ramp_copy ramp_copy vss vss nmos_rvt l=42n nfin=24 $ 1/24 of the copy in each fin below
Npramp_sink pramp_bias ramp_copy vss vss nmos_rvt l=42n nfin=1 $ 0.19 uA
Npramp_diode pramp_bias pramp_bias rail vdd pmos_rvt l=21n nfin=62 $ 2/62 into the 2-fin up source, whose share capacitor is the smaller
Nnramp_sink nramp_mirror ramp_copy vss vss nmos_rvt l=42n nfin=1 $ 0.19 uA, turned to a pmos source below
Nnramp_mirror nramp_mirror nramp_mirror vdd vdd pmos_rvt l=42n nfin=1 $ 1:1
Nnramp_source nramp_bias nramp_mirror vdd vdd pmos_rvt l=42n nfin=1 $ 1:1
Nnramp_diode nramp_bias nramp_bias vss vss nmos_rvt l=21n nfin=25 $ 1/25 into the 1-fin down source
Npramp_pass pramp_bias bypass_b pramp vss nmos_lvt l=21n nfin=1
Npramp_fast pramp slew_bypass vss vss nmos_rvt l=21n nfin=2
Cpramp pramp rail {0.1p*cap_scale}
Nnramp_pass nramp_bias bypass_b nramp vss nmos_lvt l=21n nfin=1
Nnramp_fast nramp bypass_b vdd vdd pmos_rvt l=21n nfin=2
Cnramp nramp vss {0.1p*cap_scale}

* charge pump bias, J without band weight
Nicp_ref icp gref vdd vdd pmos_slvt l=42n nfin=8 $ four times J, so that one reference fin trims by about 10 %
Nicp_fine icp gfine vdd vdd pmos_slvt l=42n nfin=4

* pump trim
* The ring's log slope falls with band, so from band 16 on one more reference fin raises
* icp, and the pump, its replica loop and the idle buffer with it, by about 10 %.
Ntrim16_inv_n trim16_b th15 vss vss nmos_rvt l=21n nfin=1
Ntrim16_inv_p trim16_b th15 vdd vdd pmos_rvt l=21n nfin=1
Ntrim16_ref trim16_mid gref vdd vdd pmos_slvt l=42n nfin=1
Ntrim16_switch icp trim16_b trim16_mid vdd pmos_slvt l=21n nfin=2
Cwire_trim16_b trim16_b vss {wire_cap}
Cwire_trim16_mid trim16_mid vss {wire_cap}

* base unit, always on
* scale multiplies every unit fin count, so it re-centres the ring current
* without moving icp. At 0.9 the lowest band reaches 2.4 GHz at ff -40 C and the
* highest 3.6 GHz at ss 105 C with about the same margin.
Nbase_ref base_mid gref vdd vdd pmos_slvt l=42n nfin={floor(226*scale+0.5)}
Nbase_fine base_mid gfine vdd vdd pmos_slvt l=42n nfin={floor(113*scale+0.5)}
Rbase base_mid base_src {5333/(226*scale)*res_scale}
Nbase_on vring vss base_src vdd pmos_rvt l=21n nfin={floor(1.6*226*scale+0.5)}

* thermometer units, each 4.5 % of the current below it
Xunit0 th0 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(10.170*scale+0.5)} nfine={floor(5.085*scale+0.5)} nswitch={floor(16.272*scale+0.5)} rdeg={5333/(10.170*scale)}
Xunit1 th1 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(10.628*scale+0.5)} nfine={floor(5.314*scale+0.5)} nswitch={floor(17.004*scale+0.5)} rdeg={5333/(10.628*scale)}
Xunit2 th2 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(11.106*scale+0.5)} nfine={floor(5.553*scale+0.5)} nswitch={floor(17.769*scale+0.5)} rdeg={5333/(11.106*scale)}
Xunit3 th3 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(11.606*scale+0.5)} nfine={floor(5.803*scale+0.5)} nswitch={floor(18.569*scale+0.5)} rdeg={5333/(11.606*scale)}
Xunit4 th4 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(12.128*scale+0.5)} nfine={floor(6.064*scale+0.5)} nswitch={floor(19.405*scale+0.5)} rdeg={5333/(12.128*scale)}
Xunit5 th5 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(12.674*scale+0.5)} nfine={floor(6.337*scale+0.5)} nswitch={floor(20.278*scale+0.5)} rdeg={5333/(12.674*scale)}
Xunit6 th6 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(13.244*scale+0.5)} nfine={floor(6.622*scale+0.5)} nswitch={floor(21.190*scale+0.5)} rdeg={5333/(13.244*scale)}
Xunit7 th7 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(13.840*scale+0.5)} nfine={floor(6.920*scale+0.5)} nswitch={floor(22.144*scale+0.5)} rdeg={5333/(13.840*scale)}
Xunit8 th8 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(14.463*scale+0.5)} nfine={floor(7.231*scale+0.5)} nswitch={floor(23.140*scale+0.5)} rdeg={5333/(14.463*scale)}
Xunit9 th9 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(15.114*scale+0.5)} nfine={floor(7.557*scale+0.5)} nswitch={floor(24.182*scale+0.5)} rdeg={5333/(15.114*scale)}
Xunit10 th10 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(15.794*scale+0.5)} nfine={floor(7.897*scale+0.5)} nswitch={floor(25.270*scale+0.5)} rdeg={5333/(15.794*scale)}
Xunit11 th11 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(16.504*scale+0.5)} nfine={floor(8.252*scale+0.5)} nswitch={floor(26.407*scale+0.5)} rdeg={5333/(16.504*scale)}
Xunit12 th12 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(17.247*scale+0.5)} nfine={floor(8.624*scale+0.5)} nswitch={floor(27.595*scale+0.5)} rdeg={5333/(17.247*scale)}
Xunit13 th13 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(18.023*scale+0.5)} nfine={floor(9.012*scale+0.5)} nswitch={floor(28.837*scale+0.5)} rdeg={5333/(18.023*scale)}
Xunit14 th14 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(18.834*scale+0.5)} nfine={floor(9.417*scale+0.5)} nswitch={floor(30.135*scale+0.5)} rdeg={5333/(18.834*scale)}
Xunit15 th15 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(19.682*scale+0.5)} nfine={floor(9.841*scale+0.5)} nswitch={floor(31.491*scale+0.5)} rdeg={5333/(19.682*scale)}
Xunit16 th16 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(20.568*scale+0.5)} nfine={floor(10.284*scale+0.5)} nswitch={floor(32.908*scale+0.5)} rdeg={5333/(20.568*scale)}
Xunit17 th17 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(21.493*scale+0.5)} nfine={floor(10.747*scale+0.5)} nswitch={floor(34.389*scale+0.5)} rdeg={5333/(21.493*scale)}
Xunit18 th18 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(22.460*scale+0.5)} nfine={floor(11.230*scale+0.5)} nswitch={floor(35.936*scale+0.5)} rdeg={5333/(22.460*scale)}
Xunit19 th19 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(23.471*scale+0.5)} nfine={floor(11.735*scale+0.5)} nswitch={floor(37.554*scale+0.5)} rdeg={5333/(23.471*scale)}
Xunit20 th20 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(24.527*scale+0.5)} nfine={floor(12.264*scale+0.5)} nswitch={floor(39.243*scale+0.5)} rdeg={5333/(24.527*scale)}
Xunit21 th21 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(25.631*scale+0.5)} nfine={floor(12.815*scale+0.5)} nswitch={floor(41.009*scale+0.5)} rdeg={5333/(25.631*scale)}
Xunit22 th22 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(26.784*scale+0.5)} nfine={floor(13.392*scale+0.5)} nswitch={floor(42.855*scale+0.5)} rdeg={5333/(26.784*scale)}
Xunit23 th23 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(27.990*scale+0.5)} nfine={floor(13.995*scale+0.5)} nswitch={floor(44.783*scale+0.5)} rdeg={5333/(27.990*scale)}
Xunit24 th24 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(29.249*scale+0.5)} nfine={floor(14.625*scale+0.5)} nswitch={floor(46.798*scale+0.5)} rdeg={5333/(29.249*scale)}
Xunit25 th25 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(30.565*scale+0.5)} nfine={floor(15.283*scale+0.5)} nswitch={floor(48.904*scale+0.5)} rdeg={5333/(30.565*scale)}
Xunit26 th26 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(31.941*scale+0.5)} nfine={floor(15.970*scale+0.5)} nswitch={floor(51.105*scale+0.5)} rdeg={5333/(31.941*scale)}
Xunit27 th27 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(33.378*scale+0.5)} nfine={floor(16.689*scale+0.5)} nswitch={floor(53.405*scale+0.5)} rdeg={5333/(33.378*scale)}
Xunit28 th28 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(34.880*scale+0.5)} nfine={floor(17.440*scale+0.5)} nswitch={floor(55.808*scale+0.5)} rdeg={5333/(34.880*scale)}
Xunit29 th29 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(36.450*scale+0.5)} nfine={floor(18.225*scale+0.5)} nswitch={floor(58.319*scale+0.5)} rdeg={5333/(36.450*scale)}
Xunit30 th30 gref gfine pramp nramp rail vring vdd vss dac_unit nref={floor(38.090*scale+0.5)} nfine={floor(19.045*scale+0.5)} nswitch={floor(60.944*scale+0.5)} rdeg={5333/(38.090*scale)}

* wire load
Cwire_nbias nbias vss {wire_cap}
Cwire_pbias pbias vss {wire_cap}
Cwire_bypass_b bypass_b vss {wire_cap}
Cwire_ladder_ref ladder_ref vss {wire_cap}
Cwire_ladder_foot ladder_foot vss {wire_cap}
Cwire_ref_tap ref_tap vss {wire_cap}
Cwire_ref_tail ref_tail vss {wire_cap}
Cwire_ref_diode ref_diode vss {wire_cap}
Cwire_ref_drive ref_drive vss {wire_cap}
Cwire_ref_sense ref_sense vss {wire_cap}
Cwire_boost boost vss {wire_cap}
Cwire_boost_foot boost_foot vss {wire_cap}
Cwire_gref gref vss {wire_cap}
Cwire_vi_diode vi_diode vss {wire_cap}
Cwire_vi_foot vi_foot vss {wire_cap}
Cwire_gfine gfine vss {wire_cap}
Cwire_fine_sense fine_sense vss {wire_cap}
Cwire_fine_top fine_top vss {wire_cap}
Cwire_cascode_bias cascode_bias vss {wire_cap}
Cwire_rail rail vss {wire_cap}
Cwire_pramp_bias pramp_bias vss {wire_cap}
Cwire_nramp_bias nramp_bias vss {wire_cap}
Cwire_ramp_copy ramp_copy vss {wire_cap}
Cwire_nramp_mirror nramp_mirror vss {wire_cap}
Cwire_pramp pramp vss {wire_cap}
Cwire_nramp nramp vss {wire_cap}
Cwire_base_mid base_mid vss {wire_cap}
Cwire_base_src base_src vss {wire_cap}
.ends band_bias
