.subckt div23 fin fout p modin modout rst vdd vss

* swallow request and inverted taps
* a tspc output dips low at a clock edge when it stays high, and an inverted copy of that dip would discharge a first stage.
* only fout and modin are inverted here, because neither stays high across an edge of its own clock.
Nreqp1 request_b modin vdd vdd pmos_rvt l=21n nfin=1 $ minimum size, the modin-to-swallow path still closes at 11 ghz at ss
Nreqp2 request_b p vdd vdd pmos_rvt l=21n nfin=1
Nreqn1 request_b modin request_stack vss nmos_rvt l=21n nfin=1
Nreqn2 request_stack p vss vss nmos_rvt l=21n nfin=1
Nmodinp modin_b modin vdd vdd pmos_rvt l=21n nfin=1
Nmodinn modin_b modin vss vss nmos_rvt l=21n nfin=1
Nfoutp fout_b fout vdd vdd pmos_rvt l=21n nfin=1 $ one fin keeps the load on the dynamic fout node low
Nfoutn fout_b fout vss vss nmos_rvt l=21n nfin=1

* toggle flop, fout next = nor(fout, swallow)
Ntogglep1 toggle_pull1 fout vdd vdd pmos_rvt l=21n nfin=3 $ 3 fins: three pmos in series must charge the first node within half a 4.5 ghz period
Ntogglep2 toggle_pull2 swallow toggle_pull1 vdd pmos_rvt l=21n nfin=3
Ntogglep3 toggle_first fin toggle_pull2 vdd pmos_rvt l=21n nfin=3
Ntogglen1 toggle_first fout vss vss nmos_rvt l=21n nfin=1
Ntogglen2 toggle_first swallow vss vss nmos_rvt l=21n nfin=1
Ntogglep4 toggle_second fin vdd vdd pmos_rvt l=21n nfin=2
Ntogglen3 toggle_second toggle_first toggle_foot2 vss nmos_rvt l=21n nfin=2 $ 2 fins: the evaluate stack sets clock-to-output delay
Ntogglen4 toggle_foot2 fin vss vss nmos_rvt l=21n nfin=2
Ntogglep5 fout toggle_second vdd vdd pmos_rvt l=21n nfin=3 $ 3 fins: fout clocks the next cell, about 20 fins of gate
Ntogglen5 fout fin toggle_foot3 vss nmos_rvt l=21n nfin=2
Ntogglen6 toggle_foot3 toggle_second vss vss nmos_rvt l=21n nfin=2
Ntogglereset fout rst vss vss nmos_rvt l=21n nfin=1

* swallow flop, swallow next = fout and p and modin
Nswallowp1 swallow_pull1 fout_b vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: two pmos in series
Nswallowp2 swallow_pull2 request_b swallow_pull1 vdd pmos_rvt l=21n nfin=2
Nswallowp3 swallow_first fin swallow_pull2 vdd pmos_rvt l=21n nfin=2
Nswallown1 swallow_first fout_b vss vss nmos_rvt l=21n nfin=1
Nswallown2 swallow_first request_b vss vss nmos_rvt l=21n nfin=1
Nswallowp4 swallow_second fin vdd vdd pmos_rvt l=21n nfin=1
Nswallown3 swallow_second swallow_first swallow_foot2 vss nmos_rvt l=21n nfin=1
Nswallown4 swallow_foot2 fin vss vss nmos_rvt l=21n nfin=1
Nswallowp5 swallow swallow_second vdd vdd pmos_rvt l=21n nfin=1 $ one fin: swallow loads only two gates
Nswallown5 swallow fin swallow_foot3 vss nmos_rvt l=21n nfin=1
Nswallown6 swallow_foot3 swallow_second vss vss nmos_rvt l=21n nfin=1
Nswallowreset swallow rst vss vss nmos_rvt l=21n nfin=1

* end-of-cycle flop, modout next = modin and nor(fout, swallow)
Nendp1 end_pull1 modin_b vdd vdd pmos_rvt l=21n nfin=3 $ 3 fins: four pmos in series
Nendp2 end_pull2 fout end_pull1 vdd pmos_rvt l=21n nfin=3
Nendp3 end_pull3 swallow end_pull2 vdd pmos_rvt l=21n nfin=3
Nendp4 end_first fin end_pull3 vdd pmos_rvt l=21n nfin=3
Nendn1 end_first modin_b vss vss nmos_rvt l=21n nfin=1
Nendn2 end_first fout vss vss nmos_rvt l=21n nfin=1
Nendn3 end_first swallow vss vss nmos_rvt l=21n nfin=1
Nendp5 end_second fin vdd vdd pmos_rvt l=21n nfin=2
Nendn4 end_second end_first end_foot2 vss nmos_rvt l=21n nfin=2
Nendn5 end_foot2 fin vss vss nmos_rvt l=21n nfin=2
Nendp6 modout end_second vdd vdd pmos_rvt l=21n nfin=2 $ 2 fins: modout feeds the previous cell or the fb buffer
Nendn6 modout fin end_foot3 vss nmos_rvt l=21n nfin=2
Nendn7 end_foot3 end_second vss vss nmos_rvt l=21n nfin=2
Nendreset modout rst vss vss nmos_rvt l=21n nfin=1

Cw1 request_b vss {wire_cap}
Cw2 request_stack vss {wire_cap}
Cw3 modin_b vss {wire_cap}
Cw4 fout_b vss {wire_cap}
Cw5 swallow vss {wire_cap}
Cw6 toggle_pull1 vss {wire_cap}
Cw7 toggle_pull2 vss {wire_cap}
Cw8 toggle_first vss {wire_cap}
Cw9 toggle_second vss {wire_cap}
Cw10 toggle_foot2 vss {wire_cap}
Cw11 toggle_foot3 vss {wire_cap}
Cw12 swallow_pull1 vss {wire_cap}
Cw13 swallow_pull2 vss {wire_cap}
Cw14 swallow_first vss {wire_cap}
Cw15 swallow_second vss {wire_cap}
Cw16 swallow_foot2 vss {wire_cap}
Cw17 swallow_foot3 vss {wire_cap}
Cw18 end_pull1 vss {wire_cap}
Cw19 end_pull2 vss {wire_cap}
Cw20 end_pull3 vss {wire_cap}
Cw21 end_first vss {wire_cap}
Cw22 end_second vss {wire_cap}
Cw23 end_foot2 vss {wire_cap}
Cw24 end_foot3 vss {wire_cap}
.ends div23
