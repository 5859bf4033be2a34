.subckt beta_reference en nbias pbias vdd vss

* beta multiplier
* About 1 uA with the 8:1 pair in moderate inversion.
Nlow nbias nbias vss vss nmos_rvt l=42n nfin=4
Nhigh pbias nbias degen vss nmos_rvt l=42n nfin=32 $ 8:1 ratio sets the loop voltage across rdegen
Rdegen degen vss {70k*res_scale}
Nmirror_diode pbias pbias vdd vdd pmos_rvt l=42n nfin=4
Nmirror_out nbias pbias vdd vdd pmos_rvt l=42n nfin=4

* start-up
* The kick resistor hangs from en, so a disabled reference draws nothing and the
* kick can never fight the disable devices. Once running, nbias holds kick near vss.
Rkick en kick {2meg*res_scale}
Nkick_sense kick nbias vss vss nmos_rvt l=21n nfin=8 $ sinks the 0.35 uA kick current with kick near vss
Nkick pbias kick vss vss nmos_rvt l=21n nfin=1

* disable
Noff_p pbias en vdd vdd pmos_rvt l=21n nfin=2

* bias decoupling
Cnbias nbias vss {20f*cap_scale}
Cpbias pbias vdd {20f*cap_scale}

* wire load
Cwire_degen degen vss {wire_cap}
Cwire_kick kick vss {wire_cap}
.ends beta_reference
