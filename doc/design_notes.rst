Design notes
============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures are from schematic runs at the corner named.

Ring
----

No oscillation at first
   Stage 1 took the outputs of stage 4 uncrossed, which made two even loops that latched. Stage 1 now takes the complement of stage 4 into its true inverter and the true output into its complement.

Latched state held with weak cross-coupling
   With the cross-coupled inverters at a third of the main inverters the state with true equal to complement was stable at tt, and at 0.4 it was stable at ss 105 °C. The ratio is now 2/3, which leaves the latched state unstable at every corner (the ring_startup bench starts from it).

Ring too fast on lvt devices
   lvt inverters put the ring far above 3.2 GHz at the planned current, with vring near 0.37 V. rvt inverters of 728 fins at twice the minimum length give 3.2 GHz at 2.0 mA with vring at 0.41 V.

Hold pull-up from vring could not win
   A pmos with its source on vring would need more fins than the main nmos to hold ph4 high while disabled, so the hold pull-up is fed from vdd.

Start-up decks aborted at t = 0
   An .ic on vring gave "timestep too small" at ss −40 °C. The start-up bench sets initial conditions on the phases only.

Disabled ring draws current
   With enable low the ring_enable deck draws 1.13 mA from vdd at tt (operating point at 25 °C), with vring at 0.34 V and ph4 at only 0.41 V. The hold pull-up on ph4 fights the complement nmos of stage 1, and the ring's pmos devices conduct backwards from ph4 into vring. On enable vring collapses and ph0 makes one lone pulse before the ring starts. The ring still starts at every corner (ring_enable bench), but the current while disabled is not fixed yet.

Start-up counted on a lone pulse
   At 105 °C the lone pulse at enable was first counted as the ring's first full-swing cycle, 0.07 to 0.11 ns after enable. The start-up measure now asks for three full-swing cycles in a row, each within twice the length of the one before.

No disabled operating point when cold
   The operating point with enable low does not converge at −40 °C at any corner, with node sets from the tt result or without the load copies. The ring_enable deck therefore starts from zero with ``uic`` and holds enable low for 3 ns. It also needs ``cshunt=2e-15``, because without it the run stopped near 50 ns at tt with "timestep too small".


Phase detector and charge pump
------------------------------

UP and DN currents did not match with plain mirrors
   UP and DN differed by 14 to 16 % across the window, and longer channels did not help on these models. A quarter-scale replica of both sources with a small loop now sets the UP gate so that UP matches DN at every vctrl (worst 2.1 % at ss).

Idle buffer offset at high input
   The lvt mirror load pushed the input pair into triode, giving 12 mV of offset at 0.5 V (tt) and 45 mV at 0.48 V (ss). slvt loads and an output device at the load's current density bring it under 1.5 mV.

Reset pulse sensitive to wire load
   A delay line of 1-fin inverters moved the reset pulse from 53 to 71 ps at ss with the doubled wire load. Eight 6-fin stages and flops of double size give 50.6 ps (57.8 ps doubled).

Steering complements crossed too high
   UP and its complement crossed at 0.45 to 0.52 V, so both steering paths were off at once. A 2-fin inverter against an 8-fin pass gate with a weak cross-coupled pair moves the crossing to 0.26 to 0.33 V.

Operating point of the PFD at ff
   With the final reset chain the operating point does not converge at ff. Benches set an initial condition of zero on both flop outputs.

Idle buffer lost vctrl when hot
   With 48 output fins the idle node trailed vctrl by more than 5 mV above 0.40 V at ss 105 °C while it sourced the dn current, because node b fell and squeezed the input device. The output device now has 72 fins and runs at the load's 1.3 µA a fin. That extends the buffer's range to 0.46 V at ss 105 °C and removes the idle-state systematic offset (−1.1 to +0.03 mV at tt 105 °C). The offset while dn is on rose from 1.8 to 3.1 mV at 105 °C.

Pump current sets the low end of the window
   The up and dn currents match, but both fall about 4.4 % per 100 mV below mid-window because of the dn source's output conductance, and reach −5 % at 0.244 to 0.262 V. That is why window codes below 0 are not decoded (the ring bench's block ranges). Doubling every ibias-fed length to 84 nm raised that edge by only about 10 mV, so it was reverted.

Pump replicas under mismatch
   The replicas that match UP to DN were 4 and 12 fins against sources of 26 and 78. With 10 mV/√nfin on every device of the phase detector, pump, idle buffer and filter, 20 seeds gave a static offset of 20.2 ps at tt as mean plus 3σ, against 15 ps. Offsetting one device at a time by 1σ at mid-window moved the offset by 3.3 ps for the dn replica, 2.4 ps for the up replica, 1.4 and 0.9 ps for the two sources and 0.8 ps for the idle buffer, and the whole phase detector moved it by only 0.23 ps. Each replica is now a full copy of its source and switches (26 and 78 fins, 6-fin always-on gates), and the replica loop's capacitor grows from 100 fF to 650 fF with the replica's gm. The figure is now 11.7 ps at tt, 12.8 ps at ss and 11.2 ps at ff (pump_mismatch bench, sim on 2cd52c2), for 58 µA more supply current at tt. The model bench gave the same bandwidth and phase margin as before at tt and ss within 0.1 MHz and 0.1° (sim on 2cd52c2).

Leakage across the window
   The model bench reads the leakage into vctrl at VL and VH as well as at mid-window, and the share of it onto vint. At tt it is under 0.6 nA everywhere, about 0.02 ps of offset against the 68 µA pump (model bench, sim on 2cd52c2). The vint share rests on a drop of about 1 µV across the filter resistor, so it is a rough value.

Band bias
---------

Dead band before a hop's current moves
   A parked steering gate must cross an exponential tail of about 0.1 V before the unit current moves by 2 %. At the ramp's rate that took 0.6 to 3 µs, and parking the gate closer would leak current from every unit that is off. Each unit now has an inverter supplied from rail that kicks the gate across the dead band at the code edge. Rail tracks the dead band within ±6 mV over every corner and temperature, and the ramp current is a copy of J_ref, so the delay is now 0.04 to 0.30 µs (band_hop bench, schematic, every corner at both temperature ends).

Asymmetric kick
   The turn-off side of the steering gate has a short, nearly quadratic start, so a kick sized for turning on jumped the current by 5 to 9 % of the step when turning off. The extra kick charge (27 fF through a pass device) is now coupled only while th is high, and that node rests at rail otherwise. The jump of a down hop is now 1.3 to 2.7 % of the step.

Unit device count
   Each thermometer unit had 12 devices: two mirrors, a steering pair, a four-device ramp generator and the four-device kick of the two entries above. The 31 units were 372 of the loop deck's 958 devices, and ngspice evaluates each one on every Newton iteration. The kick now comes from charge sharing. The ramp switches sit next to the gate and the current sources next to their rails, so each source holds a small capacitor at its rail between hops (19 fF at rail, 38 fF at vss, with 162 fF on the gate). At the code edge the switch shares that charge with the gate, a step of 10 % of rail for turn-off and 19 % for turn-on, the same fractions that the kick gave. The off-side steering device was dropped too. Its gate sat at a fixed tap, so it took current only once mid had risen near vdd, after the switch had passed 90 % of its turn-off, and a DC sweep gives nearly the same current against gate voltage with one switch. The unit now has 7 devices, the band bias 262 instead of 417 and the loop deck 803. A held oscillator run at band 14, tt, dropped from 539 to 384 devices and about 30 % in CPU time at the same iteration count. Off units no longer burn their current to ground, which saves about 0.28 mA at band 14, tt. Their mid now rests at vdd, so they leak 1.4 to 2 times more at rest, which lifts band 0 by 0.13 % at ff 105 °C. Band 0 after enable reads 0.30 % fast at ss 105 °C against 0.007 % before, probably because rail is still settling at 250 ns. Hop delays are 0.03 to 0.30 µs, 10–90 % times 3.58 to 10.16 µs and peak slope ratios up to 1.20 (band_hop bench, schematic, tt, ss and ff, and ss and ff at their other temperature end, signoff sims on 8159e54).

Trapezoidal ringing in the hop bench
   With a real edge driver on the code line, trapezoidal integration rang undamped at ±1.5 mV and pumped charge into the nanoampere ramp nodes. The ff down hop read 2.5 µs, or 3.0 µs with a 5 ns step limit, against 4.4 µs with an ideal source. Gear integration with ``chgtol=1e-16`` gives 4.23 µs with 20 ns and 5 ns step limits alike, so the band_hop deck uses it. The deck has no oscillator, because the ring there is its measured load line.

Bands faster with the slew bypass on
   The bands ran 0.23 to 0.49 % faster with slew_bypass high (ring bench, schematic, worst at ss 105 °C in band 0), over the project's 0.3 % row at ss and at 105 °C. The unit mirrors draw their gate leakage, up to about 1.5 nA at 105 °C, through the J_ref gate filter (then 500 kΩ with 4 pF), and the bypass shorts it. The drop across the 5 MΩ tap filter came from the benches' ``rshunt=1e10``, not from a device, because without rshunt the tap moved by 0.02 mV. The gate filter is now 100 kΩ with 20 pF, which keeps its 2 µs time constant and 80 kHz corner, and the tap filter is 1 MΩ with 0.2 pF. The bands now run 0.057 to 0.090 % faster with the bypass on (ring bench, schematic, every corner at −40 and 105 °C, `signoff sim` runs of this commit). The gate filter's noise at 1 MHz fell from 7.2 to 3.8 nV/√Hz at tt (``.noise`` of the band bias alone at band 16).

Settling at enable
   The 20 µA tail of the J_ref amplifier slewed ref_drive at about 2 mV/ns, so the band bias settled within 0.4 % only 243 ns after enable at ss −40 °C, just inside the sequencer's 100-cycle wait of 250 ns, and a 20 pF gate filter would have slewed five times slower. The amplifier is now five times wider at the same current density (100 µA at tt), and an inverter on ref_sense adds a second tail of up to 65 µA while the master is nearly off. It is off in operation, where ref_sense sits at 19/28 of vdd. With the 8-fin bypass switches gref lagged ref_drive by up to 90 mV and settled in 275 ns, so the switches are 64 fins. Settling to 0.4 % now takes 184 ns at ss −40 °C, 197 ns at ss 105 °C, 124 ns at tt −40 °C and 78 ns at ff −40 °C (scratch deck of the band bias alone at band 0 with the ring_enable enable driver, ``uic`` start). The band bias draws about 68 µA more.

V-to-I tail in triode inside the window
   The V-to-I tail's drain sits below the model's saturation voltage for vctrl under 0.28 to 0.31 V at every corner, and at 105 °C the cascode is below its own across the whole window. The loop still holds the sense node within 1.5 mV of vctrl, the band current's gain stays within 20 % of its mid-window value from 0.10 V up to 0.43 to 0.53 V, and the Kvco ratio across the window is at most 1.09 (ring bench). The upper limit comes from the cascode and master, which raise the gain when hot, and it is why window code +1 is not decoded.

Enable row too loose
   The ring_enable row asked only for 1.2 GHz, 80 % of the slowest band 0 (1.48 GHz at ss −40 °C). A band bias still 5 % low at the end of the sequencer's 250 ns wait, about 1.5 band steps, would have passed it while the search's first trial decided wrong. The bench now also runs band 0 held at its operating point, at the same vctrl and with slew_bypass high as the sequencer holds it, with the enable run's options and 8 ps step, and a row holds the difference to 0.5 %. The held run must use the same options because the enable deck's 2 fF cshunt alone reads band 0 1.7 % slow at ss −40 °C (1.479 GHz against 1.505 GHz without it). From 240 to 250 ns after enable band 0 is within 0.116 % of the held run at every corner and temperature end, worst at ss −40 °C, where it is fast (ring_enable bench, sim on cc85b77).

Comparators and loop filter
---------------------------

Hysteresis in the comparator latch
   A NAND latch driven straight from the StrongARM nodes loaded them differently in its two states and gave ±5.4 mV of hysteresis. Inverters ahead of a NOR latch bring it under 0.5 mV.

A wider input pair raised the offset
   64-fin inputs gave 10.1 mV at 3σ at ff against 9.3 mV for 48 fins, because the latch sets the offset at high common mode. The pair stays at 48 fins.

Mid-window tap too slow for precharge
   The ladder alone has an 11 to 16 ns time constant on the 9.2 pF of the filter, so vmid is buffered.

Operating point of the window comparator at ff
   The operating point of the comparator with the loop filter does not converge at ff, and nodesets do not help. Benches of it start from zero and let the vmid buffer settle first.

Simulator's capacitor in the latch
   The 5 fF across the StrongARM's latch nodes that let the settling run's 10 ps steps converge (Kickback onto the window edges, under Loop integration) slowed every latch's regeneration about 2.5 times, and a drawn latch would have paid for it. The cell no longer has it. The settling run and the comparator bench's runs under its settings carry the same 5 fF across each latch as a declared simulation aid in the deck, and the transistor decks (2 ps steps) and the model bench's trip-point staircases (3 ps) run through without it. At 0 mV of overdrive the decision now takes 49 to 89 ps on the transistor runs' settings against 134 to 362 ps with the capacitor, and 209 to 546 ps under the settling run's settings, inside the 1.25 ns half period. The kickback reads 0.15 to 0.39 mV as before (comparator bench sims at −40 and 105 °C, at ss on 626df27 and at tt and ff on the same cell and bench before they were committed).

Divider
-------

Operating point of the divider
   Some decks stopped with "timestep too small" at the first time point. The divider benches ramp the supply and select lines over 100 ps and start from zero.

Inverted TSPC outputs
   A TSPC output dips at an edge on which it stays high, and an inverted copy of that dip could discharge a first stage. Only outputs that never stay high across an edge of their own clock are inverted.

Band logic
----------

Wide d_cosim ports hang ngspice
   The Icarus bridge takes at most 32 bits a port, and a wider port hung ngspice with no message. The logic's outputs are split over two vectors.

Bridge delays
   d_cosim's default 1 ns output delay appeared in the loop. Every bridge and the d_cosim instance have their delays set.

Sampling the feedback count
   A testbench whose feedback edges fell on the falling reference edge hid the coincidence of edges in lock. The Gray-coded feedback counter is sampled on the falling reference edge, and the tests put feedback edges on the rising edge with ±15 ps of jitter.

Logic left reset in band 0
   The logic held band 0 for two reference edges after reset while the band bias started at the preset band. Reset now loads the preset band into the band register and the thermometer flops. d_cosim hands the pins to the logic one bridge delay after time zero, after a reset asserted at time zero has taken effect, so the decks hold reset high for the first 10 ps and assert it once the preset pins are valid.

Lock declared a window late
   The lock detector spent its first window after search_done taking a start count, so lock came three windows (0.48 µs) after the search, against two in the lock-time budget. The settling run at tt showed it: search done at 0.80 µs, lock at 1.28 µs. The first window now starts on the cycle on which enable is seen.

Search started for one cycle on a force release
   The search start read the new band_force_enable in the same cycle in which the sequencer saw the change, so a one-cycle search began before the restart cleared it. The search start is now blocked, and the search held idle, in the cycle in which the change is seen.

One CTRL write hopped before its restart
   Enable and track_enable crossed through plain two-flop synchronizers and restart through a pulse synchronizer, so they arrived at different times, and a CTRL write with track_enable and restart allowed one tracking hop before the restart took effect. Every CTRL bit, the restart and the forced band now cross together through one handshake, and hops are blocked while the sequencer holds the search idle.

Whole transistor loop settles higher than the settling run
   ``make loop_full`` at tt locked at 1.124 µs, as the settling run does, but vint settled at 0.44 V in band 16 against 0.387 V in the settling run, and it reached 0.54 V in band 15 before the hop against about 0.50 V. At Kvco of 0.72 GHz/V that is about 1.2 % of ring frequency, so the ring in the whole loop ran slower at a given vctrl than the fitted ring, although the held oscillator runs and the transistor run's handover agree with the fit within 0.1 %. The cause is not found yet. The run used the circuits before the hop kick and the wider idle buffer, and started its band bias from the operating point at the preset band with the slew bypass on.
   The rerun with the circuits of 998fada (C1 at 10.8 pF, the seven-device unit, the pump started from its operating point) locked at 1.124 µs after the same hop and settled with vctrl at 0.3834 V and vint at 0.3833 V, 2.5 mV under the loop bench's lock state at tt (0.3859 V), so the gap no longer shows. Which of the changes removed it was not isolated.

Real-number model
-----------------

Passive extremes paired with the wrong blocks
   The model bench scaled only the filter's R at its resistor extremes, while the pump and ring tables came from block runs at the corner's own res_scale, so at ss R ×0.8 was paired with blocks measured at ×1.2. Every resistor of the design is scaled by the one res_scale, and Icp·Kvco/N goes as 1/R_vi, so such a pairing describes no die. The bandwidth spread about 2.6× over the corners (6.09 to 15.7 MHz). The bench now measures the pump, the bands and the fine path's shape at each resistor extreme at both temperature ends, and pairs them with the filter's R at the same extreme. Capacitors stay at both extremes in the loop cases only, because no block table depends on cap_scale in steady state. The highest bandwidth then fell to 11.0 to 11.7 MHz.

Loop gain spreads more than planned
   The plan allowed ±15 % on Icp·Kvco/N around 6.0 kA·Hz/V. Within one resistor extreme the model bench measures a spread of 1.7 to 1.9× (4.3 to 8.8 kA·Hz/V over both extremes). Temperature is the largest term, because the ring's log slope d ln f/dV is 17 to 25 % lower at 105 °C. Next is vctrl: Icp rises 15 to 20 % across the window, about 8 % of it from J and the rest from the dn source's output conductance at the low edge, and the log slope rises 20 to 28 % at the top of the window when hot. N and the band enter only through the vctrl at which the loop locks. With the extremes paired the phase margin was still 49.6° at ss (N = 6, 105 °C, vctrl 0.286 V, R and C ×0.8). The pump now copies J 6.5 times instead of 6 (26 and 78 fins), which gives 50.9° there and bandwidths of 7.7 to 12.5 MHz over the corners (model bench, schematic, before the J_ref filter change). 27 fins would give 51.4°, but they put the idle buffer 5.1 mV off vctrl at the top of the window at ss 105 °C with R ×0.8. A larger C1 raises the margin but drops the lowest bandwidth under 7 MHz at ss (scratch predictions from the measured tables). The margin at ss is under 1°.

Loss of lock on the hop into band 0
   In the model's −40 to 105 °C ramp at ff with N = 6, tracking hopped from band 1 to band 0 at 75 °C and the logic raised loss of lock in the same cycles. The tracker's limit flag needed only the 16-cycle run outside the window at an end band, and vint stays below the window for the microseconds that the new band's current takes to slew in. The loop then settled in band 0 at vint 0.35 V, inside the window, so band 0 does reach 2.4 GHz there. The limit flag now also waits for the hop's hold-off to expire, as a hop does. The model's ramp at ff gives no loss of lock with the committed parameter files, and the RTL test of the hop into band 0 covers both sides of the hold-off.

Model overshot the transistors on a phase step
   The first comparison at tt, with a 5 ps step limit on the step runs and before the J_ref filter and pump changes, missed both agreement rows. On the 50 ps phase step the model overshot by 11.6 ps against 9.05 ps on transistors (28.3 %), and on the frequency step it settled in 135 ns against 170 ns (20.8 %). The step runs now use the loop decks' 2 ps limit, the pump copies J 6.5 times, and the J_ref filter is 100 kΩ with 20 pF. Each of these moves the model's parameters and the transistors together, because the loop bench measures the model's blocks on the same deck. In the CI run on f4a2604 the phase step gives 10.6 % at tt (overshoot 12.5 ps against 11.3 ps), 3.0 % at ss and 4.9 % at ff, and the frequency step 8.3 %, 9.2 % and 13.0 %. Which change closed the gap was not isolated, because each step run costs about 25 CPU-minutes.

Static variables in the model
   In Verilator a declaration with an initializer inside an always block is static, so it was initialized only once and the model computed NaN. Those declarations are automatic.

Delays rounded to picoseconds
   With a 1 ps time unit Verilator rounded every delay to whole picoseconds, which quantized the phase error. The model runs with a 1 fs time unit.

APB read one edge late
   The register block puts read data out in the setup phase, and the model's testbench sampled it one edge late and read zero. The testbenches drive and sample APB on the falling pclk edge. A restart also takes several reference cycles to cross, so software must wait for search_done to clear before it polls for lock, or it reads the lock from before the restart.

Tools
-----

Inline comments in netlists
   A size note introduced by ``*`` after a device line is read as a parameter and aborts the deck. Size notes use ``$``.

Silent aborts
   With a control block, ngspice exits with code 0 after "timestep too small", and a control block that ends without ``quit`` runs the analyses twice. The bench runner fails on any error line and refuses decks without ``quit``.

Logs that filled the disk
   A CI run stopped after 27 minutes with an exception inside signoff, because the disk had filled. The held oscillator starts wrote an ``.ic`` for every node of the start run, the models' internal drain and source nodes (``n.xbias.nbase_fine#di``) among them. ngspice ignores those, but prints the whole ``.ic`` line once for each, so every oscillator log grew to 30 MB and one CI run wrote 21 GB. The held starts now leave internal nodes out, the runner fails a run whose log shows an initial condition on a missing node, and each start run's raw file is deleted once its last point is read. A ring bench run at tt now leaves 28 MB.

Tests that rebuilt the logic under a running loop bench
   With the tests moved beside the sign-off, the first clean-clone CI run on 998fada hung. The test target rebuilt the d_cosim logic (``build/rtl/kimsett_ctrl_cosim.vvp``) while the loop bench's settling probe at tt was loading it, so Icarus read a half-written file ("Program not runnable, 81 errors"), d_cosim saw no ports, and ngspice waited with no CPU and no end. Every other bench had finished after 50 minutes, and the loop bench at tt would have waited for its 150-minute limit. The check now builds the logic once before the tests and the sign-off start, and neither of them rebuilds it. The runner also watches the log of every co-simulating run and stops it at once on that message, so a logic build that cannot load fails its bench in seconds.

Loop integration
----------------

No operating point with the band bias attached
   ngspice found no operating point for the band bias with the ring or the whole loop attached, and often none for the band bias alone. With 10 GΩ from every node to ground (``rshunt=1e10``, at most 50 pA a node) the band bias alone converges, with vring held at 0.41 V. The oscillator and loop decks start from that operating point as initial conditions with ``uic``. The supply node must be among them, or the 4 pF filter capacitors to vdd lift the mirror gates by a full supply at the first step.

Newton failures blamed on the beta reference
   Oscillator runs aborted with "timestep too small" and named the beta reference's nbias node, at a smooth point of every waveform. A charge tolerance of ``1e-16`` hid it at tt but not at ff −40 °C, and feeding the mirror tails from a second diode only made it rarer. The cause was elsewhere. The aux branches of phases 1 to 7 drove nothing but their 0.15 fF wire, trapezoidal steps rang on those nodes, and the BSIM-CMG gate-current model returned NaN at the overshoot. ngspice names the first NaN node in its node order, which was nbias. Each aux branch now carries a copy of the divider's clock gate, which also loads every phase alike, and the oscillator decks run with trapezoidal integration and the default charge tolerance.

Stiff nodes in the loop
   The loop deck still aborted at reference edges with the default charge tolerance, again on NaN, with the reference input node named first. The loop deck keeps ``chgtol=1e-16``, which makes the step control see nodes with little charge, and gives the reference a 20 fF trace and the logic's inputs a gate load each. Finding the remaining stiff nodes would let it drop that option.

Stiff nodes in the phase detector flops
   With preset band 15 at tt the loop run aborted at 65.4 ns with "timestep too small", even with ``chgtol=1e-16``, just after a falling edge of fb. With ``ngdebug`` set, ngspice reports the reference input node as NaN, which is again only the first node in its order. The stiff nodes are in the phase detector's TSPC flop: the precharge node x and the evaluate stack node mid are driven by 4- and 6-fin slvt devices, carry nothing but their 0.15 fF wire, and switch within a few picoseconds at every fb edge. The divider and phase detector alone, clocked through an output buffer, abort in the same way within 100 ns at 6 to 8 of 8 clock periods between 298 and 319 ps, and at none without the phase detector. A 2 fF load on x removes every abort in that deck and one on mid leaves one. This locates the nodes but is no fix, because a drawn flop has nothing like that capacitance there. A 1-fin precharge device, which still has half a reference period to precharge x, leaves one abort at a rising fb edge while mid discharges. Not fixed yet.

Settling run needs shunt capacitance
   The settling run (fitted ring and divider, every other block as transistors) stopped with "timestep too small" at the first reference or fb edge with a 10 ps step limit, with and without ``chgtol=1e-16``, with trapezoidal and with Gear integration, and with the 1-fin precharge device in the flops. A lone StrongARM comparator started from rest stops in the same way at 57 ps with its tail node named, and runs to the end with a 1 ps step limit. The settling run ran with ``cshunt=1e-15`` (1 fF from every node to ground), ``chgtol=1e-16`` and a 10 ps step limit at tt and ss. It stopped within 40 ns with 0.1 fF or 0.5 fF, or with a 15 or 20 ps limit, and at ff it stopped with 1 fF too. The bench first retried with 2 fF, but the retry's log still held the first attempt's "timestep too small", and signoff voided the run. The settling run now has one setting at every corner: 2 fF, ``chgtol=1e-16`` and a 10 ps limit. The extra 2 fF is many times the wire load, so the phase detector and comparators of the settling run are slower than on the chip. That run is judged only on the hop, the band and lock, and the static phase error and power come from the transistor run, which carries no shunt capacitance. Not fixed at its cause yet.

Newton iterates far outside the supplies at fast edges
   The loop decks stopped with "timestep too small" whenever one step landed inside a fast logic edge (fb, refclk and the flops and comparators that they clock, 5 to 15 ps). In a deck with one 4-fin inverter driven by the fitted divider, fb moved 0.52 V in one 10 ps step, and in the next step Newton settled on a false solution with the pmos's internal source node at about −11 kV. The kit's card ties that node to its pin through a 1 mΩ minimum series resistance, and the relative convergence test accepts the point. The run then ended in NaN. No single node causes it, because 2 fF on any one of 38 nodes of the phase detector path left the abort in place, which is why the earlier entries found no circuit fix. The transistor decks now cap the step at 2 ps, under every such edge, with the default charge tolerance and KLU. That removed nearly every rejected step (0 against 454 in a 3 ns run) and cut the whole transistor deck's cost from 10.2 to 7.8 CPU-seconds a simulated ns at tt, and the transistor runs run through at every corner without shunt capacitance. The settling run keeps 2 fF on every node, because its fitted divider drives fb's output stage from an ideal edge that its 10 ps steps can straddle, and a 2 ps cap there would cost about 100 CPU-minutes at ff. Feeding the fitted divider through its own 2-fin stage with ``trtol=2`` ran 60 ns at ff without shunt capacitance at 1.4 times the cost, and is the lead for removing it.

Divider oscillator point stopped at ff
   The clean-clone CI run of commit 59fa3f9 stopped the model bench at ff: the oscillator run with the transistor divider at band 16 and mid-window ended 8.1 ns in with "timestep too small", naming the band bias's ladder node. The deck reproduces it exactly, and KLU alone moves the stop to 8.9 ns. As in the loop decks, a 4 ps step had landed inside a divider edge. The measured run of every divider point now takes the transistor decks' 2 ps limit with KLU and the default charge tolerance, and that point then runs through (61 against 73 CPU-seconds) with 8 ring cycles in each fb period. The ring and model benches have not been rerun with it.

Shunt capacitance in ``make loop_full``
   ``make loop_full`` took the settling run's options, so every node of the whole transistor loop carried 2 fF. Over 12 ns from the same start its ring ran 0.42 % slow against a run with tight tolerances, and its fb edge sat about 130 ps off its phase-0 edge. From Kvco that is about a third of the 50 mV by which its vint settled above the settling run's (an estimate, because loop_full has not been rerun). It now takes the transistor run's options.

Model started off lock in the step runs
   The held oscillator runs settle the band bias with slew_bypass low, but in the loop the bias keeps part of the faster bypassed state for microseconds after the search, so the step model started 0.08 to 0.3 % off lock and its phase step never settled within 5 ps. The locked band of the step set is now scaled to the ring's own frequency in the step probe, before any reference edge, keeping its slope, and a scale over 1 % stops the bench.

Reference buffer delay differs between decks
   The reference buffer's delay reads 12.1 ps in the whole transistor deck against 21.1 ps in the settling probe at tt, where every node carries 2 fF. The step probe times the buffer with one reference edge after its first fb edge, and the step runs place the reference by that delay. The transistor run and the step runs place their reference by the step probe's delay (12.2 ps at tt).

Logic not loaded under a path with capitals
   ngspice lowercases the path in the d_cosim ``sim_args``, so logic built under a folder with capitals was never loaded. The log said "mismatched XSPICE/co-simulator input counts: 12/0", and the settling run ran 40 CPU-minutes before the bench failed on the band after reset. The bench runner now fails a run at once on that line.

Logic input loads with shorted drains
   The logic's input loads, single transistors with drain and source on a rail, gave "singular matrix" at their internal nodes in the settling deck (``ngate_fb_p#di``). The loop decks load each logic input with an inverter.

Start-up edge on fb in the transistor run
   With every node at zero, the divider's output stage made an fb edge within 3 ps. The phase detector took it as a feedback edge, held DN with no reference edge to clear it, and vctrl fell by 0.3 V in the probe run. The transistor deck starts fb low and the inner node of the output stage high, so the first fb edge is the divider's own.

Short oscillator runs read the bands low
   Oscillator decks started from the band bias's operating point, found with vring held at 0.41 V, with ``uic``. Frequencies read from 1.5 to 3.5 ns came out 1 to 2 % low with slew_bypass high and 2 to 3 % low with it low (band 16, tt). The cause is the kick at the start of ``uic`` runs (next entry). Each oscillator run now starts from a held state, as the next entry describes, and is read from 0.5 to 2.5 ns. At band 16, vctrl 0.3889 V, tt, it reads 3.2010 GHz with slew_bypass high, against 3.2015 GHz for the whole transistor loop from the settled state at that vctrl (scratch runs), and 0.5 to 2.5 ns agrees with 4 to 8 ns within 0.02 %. The ring bench's band step fell from 5.28 % to 3.43 % worst and the lowest band at VL rose from 2.28 to 2.36 GHz worst (ff, 105 °C), because the kick differed from band to band.

Kick at the start of uic runs
   Under ``uic`` the BSIM-CMG models' internal drain and source nodes start at zero, whatever the initial conditions of the nodes around them. Their first 10 fs step pulls every mirror drain down (the unit's mid node and vring fell to 0.018 V) and couples into the band bias's reference gate filter (500 kΩ and 4 pF, 2 µs), which moved by about 4.5 mV. The ring current was then 1.942 mA instead of 2.003 mA at tt, about 3 % low, for microseconds. This was the frequency error that the transistor run inherited: its ring ran about 2 % slower than the fitted ring, so fb fell behind by 15 to 45 ps a cycle and the offsets never changed sign. The fitted ring itself matches the transistors within 0.1 % in frequency against current. Fix: a start run with ``uic`` gives only the running state of the ring, buffers, divider and phase detector. The band bias's nodes, vctrl and vint are replaced by a settled state (the settling run's last values in the loop, the band bias's operating point in the oscillator runs), and the run that is measured starts from all of them as ``.ic`` without ``uic``. Its operating point holds every node and solves the internal nodes with them, so no step is kicked. The transistor run's ring then runs within 0.1 % of the fitted ring at the handover at every corner (loop bench, schematic). The settling run still starts with ``uic`` from the band bias's operating point, so its band bias carries the decaying kick, and vctrl at lock may sit a few millivolts away from where a settled band bias would put it (not measured). The transistor run takes over that state as it is.

Reference placed by the buffer's delay
   The transistor run placed the reference source 10 ps ahead of the offset that refclk was to have, allowing for half its 20 ps edge only. The reference buffer adds 21 ps at tt (26 ps at ss, 18 ps at ff), and in a scratch run at tt fb trailed refclk by 12 ps in the first cycle instead of 30 ps. The settling run had the same fault in a larger form: the model's phase put the first fb edge 107 to 142 ps after 1 ns, and the reference led it by 181 ps at ss, 199 ps at tt and 224 ps at ff instead of 100 ps. A 2.5 ns probe of the settling deck, with one reference edge after the first fb edge, now gives that edge and the buffer's delay. The settling run places its reference source by them and fails if the lead is more than 20 ps from 100 ps, and the transistor run places its reference by the same delay. The settling runs' leads are now 100.1 to 100.2 ps (loop bench at tt, ss and ff).

XSPICE cuts the time step
   With the d_cosim logic present, ngspice reduces the truncation tolerance to 1 for the whole circuit, which doubled the loop's run time. ``xtrtol=7`` keeps the usual tolerance.

Loop run far over budget
   The plan budgeted 25 CPU-minutes a corner for about 600 devices at 6 ps steps. The deck holds about 830 devices, the steps average 2.6 ps, and a simulated nanosecond costs 6.7 CPU-seconds at tt, so the 1.2 µs needed for lock would take over two CPU-hours. The device count (31 units of 8 devices, 158 in the divider, 149 in the comparators) and the edge rates that set the step are the levers. The loop rows now use the two-run form instead (next entry).

Settling run with a fitted ring and divider
   The settling run replaces the ring, its output buffers and the divider by a model fitted at the corner, and keeps every other block as transistors. The model draws a current that is a straight line in vring, runs at a frequency that is a quadratic in log-log of that current, and divides its phase by 8 after the divider's measured delay. At tt the fit over 11 oscillator runs from 1.0 to 2.7 mA misses none by more than 0.07 %, and the run reaches lock in 1.24 µs of simulated time for about 23 CPU-minutes. The transistor run at first started its band bias from its own operating point, and the ring then ran about 2 % slower than in the settling run at the same band and vctrl, so fb fell behind by 25 to 45 ps a cycle and the offsets never changed sign. The band bias now starts from its state at the end of the settling run. Even so, in the clean-clone CI run fb fell behind by 45 ps in the first cycle and 20 ps in the last at tt (+67 to +277 ps), and by about 18 ps a cycle at ss, so the ring on transistors runs 1 to 2 % slower than the fitted ring in its first 30 ns, and the offsets of 30 ps each way never change sign. A scratch run of twenty cycles from the same tt state shows no start-up transient. The offset settles near +325 ps while the filter takes about +20 fC every cycle, so the loop on transistors is ramping vctrl up. The ring on transistors therefore needs a higher vctrl than the settling run to reach 3.2 GHz from the state that is handed over. The cause was the kick at the start of ``uic`` runs (entry above), which the transistor run now avoids.

Band scale and charge pump ratio
   The ring's frequency grows as about the 0.68 power of its current, so a 4.5 % current step is about 3 % in frequency and Kvco is 0.78 GHz/V at 3.2 GHz rather than 1.15 GHz/V. The unit fins are scaled by 0.9 to centre the range between the lowest band at ff −40 °C and the highest at ss 105 °C, and the charge pump copies J six times instead of four (about 62 µA), which restores Icp·Kvco/N to about 6 kA·Hz/V.

Fine path read as not linear when cold
   The ring bench, started with ``uic``, read the V-to-I as moving the frequency by about 9 % from VL to the window centre and by about 3 % from the centre to VH at ss −40 °C, against an even split at 105 °C, so Kvco looked to change by about three times across the window. From held starts (the kick at the start of ``uic`` runs, above) the median band moves by 2.6 % over the lower half and 2.5 % over the upper half at −40 °C, and by 2.1 % and 2.2 % at 105 °C, at every corner (ring bench, schematic). The nonlinearity was the kick, which depended on vctrl. No circuit change was made. The ring row that would hold the ratio of Kvco across the window is not built yet.

Preset band chosen in the wrong state
   The first loop run at tt settled in its preset band without a hop. The preset had been chosen from oscillator runs with slew_bypass low, but the closing stage holds it high, and then the bands ran about 1 % faster (band 16 at VH: 3.200 GHz against 3.169 GHz). Most of that difference was the kick at the start of ``uic`` runs, from which the bypassed filters recover quickly and the unbypassed ones do not. From a held start the shift is 0.29 % at band 16, vctrl 0.3889 V, tt (3.2010 against 3.1918 GHz, scratch runs). Its cause is gate leakage across the band bias's filters (Band bias, above). The loop bench measures the bands with slew_bypass high, as the closing stage holds it.

Loop bench over its CI budget
   With the step runs waiting for the settling run and starting from its handover, the bench took 87 to 99 CPU-minutes a corner in one chain. Step runs beside the settling run, from a lock state that the bench finds itself, with a hold of three lock-detector windows, shortened the chains to 48 to 51 CPU-minutes (settling) and 40 to 48 (steps) but take 125 to 140 CPU-minutes a corner in all (signoff sim at ss and ff on 299e467, at tt on the same code a day earlier, on a machine with about ten other runs). In a clean-clone CI run of that form a day earlier the ring runs took six of the eight benches that signoff starts at once and the loop bench at ff started 19 minutes late. The sequential form then failed at ss in CI (next entry). A clean-clone run with the two chains, the pump's start from its operating point aside, took 166 minutes on cb11326, about 900 CPU-minutes of its own benches with about 250 CPU-minutes of other runs beside it, so the bench kept its one chain until the CPU came down. With the seven-device unit, the pump started from its operating point and the runs of every bench held to one a core (next entries), the two chains are back. In the clean-clone CI run on 659ac65 the bench took 91 to 111 CPU-minutes a corner, with chains of 36 to 43 and 29 to 36, and CI took 86 minutes.

One chain drifts at ss
   The one-chain bench with the pump's start from its operating point ported to it was run at ss (on a branch of 70ccac6). The transistor ring from the settling run's handover ran 0.12 % fast (3.2038 GHz), and the step set is scaled to it, so the model itself drifted by about −3 ps a cycle before the step and its phase step overshot by 24.4 ps against 8.75 ps from the two-chain lock state. A handover a tenth of a per cent off cannot give the agreement rows their meaning, which is why the lock state iterates vctrl to within 0.01 %. The run was stopped after the model's steps, when its settling run, transistor run and step block runs had taken 41.7 CPU-minutes.

Runs held to one a core
   signoff starts about eight benches at once and several of them run two to four ngspice runs side by side, so a sign-off run held two to three runs a core. Eight copies of a held oscillator run beside about nine other runs each took 5.7 to 6.0 CPU-seconds against 5.0 alone, and the step runs of the CI run on cb11326 took 11.5 CPU-seconds a simulated ns against 7.8 on a quieter machine. Every ngspice run of the project now first takes one of as many slots as the machine has cores, through lock files in build/slots, and waits while all are held.

Snapshot at the crossing where it failed
   At ss, −40 °C, 0.665 V with R and C +20 %, the lock state's start run gave its first fb edge at 0.524 ns, before the snapshot for the edge at 3.187 ns. The bench ran it again with one reference pulse after that edge, took the snapshot and found the lock state in band 21 at 0.3609 V after two trials, 0.0017 % from 3.2 GHz (signoff sim on 44e4c8b with ``--at`` for the temperature, supply and passives). The run was stopped there.

Phase step agreement from the settling run's handover
   The CI run on 4e98b28, whose step runs started from the settling run's handover, read 366 % on the phase step at ss and failed. CI keeps no run folders, and the run was not repeated in that form, so its cause is not traced. The two-chain form starts the step runs from the bench's own lock state instead, with vctrl iterated until the ring runs within 0.01 % of 3.2 GHz and eight cycles before each step (next entry).

Phase step agreement at ss from the lock state
   From the lock state the phase step at ss first read 25.7 %: overshoot 6.96 ps on transistors against 8.75 ps in the model, settling 146 against 167 ns (signoff sim on 299e467). The offsets before the step were +0.65, −1.58, −2.65, −2.89, −2.88, −2.82, −2.74 and −2.65 ps, so the transistor loop took a phase jump of about 3 ps in its first two cycles and then corrected it. The step figures are taken from the mean of those eight offsets, 2.2 ps under the loop's own offset, and as the jump decayed the later offsets rose by up to that much, which took about 1.8 ps off the overshoot. The start run had left the charge pump's replica loop unsettled (its replica node at 0.144 V against a vctrl of 0.343 V at the snapshot), so the up current was off in the first cycles. In the two-chain form the pump now starts from its own operating point, idle at the lock state's vctrl with the band bias (1b9875e, not in the one-chain bench). Twelve cycles from that start, without a step, drift by −0.1 ps a cycle with no jump at tt, ss and ff, and the step runs at ss read 9.08 % on the phase step and 9.18 % on the frequency step (signoff sim on 1b9875e). At tt the same start gave a phase step overshoot of 10.2 ps against 9.72 ps in the model and a frequency step peak of 44.6 ps against 42.5 ps, read from the offsets that the bench printed before it was stopped, against 16.9 % on the phase step in the CI run on cb11326.

Phase margin with each band's own shape
   The fractional tuning across the window falls with band at every corner (ss 105 °C: band 0 −2.29/+2.47 % from mid-window to VL/VH, band 16 −2.00/+2.13 %, band 31 −1.70/+1.77 %). With each band's shape interpolated from bands 0, 16 and 31 (worst frequency error 0.08 % and worst tuning error 6.6 % of the tuning at bands 8 and 24, at ff), the spread of Icp·Kvco/N over band, ratio, temperature and the passive extremes is 2.08 at tt, 2.16 at ss and 1.98 at ff, against 1.7 to 1.9 with band 16's shape for all. The phase margin at ss falls to 49.65° (N = 9, band 21, 95 °C, R and C ×0.8), under its 50° row, and the bandwidths stay inside their rows (7.28 to 12.32 MHz at ss, 8.65 to 13.40 MHz at tt, 9.10 to 13.31 MHz at ff, model bench sims on 60191e3). The pump trim of the next entry brings it back over its row.

Pump trim from band 16
   The ring's log slope falls with band and when hot, and the locked band rises with temperature, so within one resistor extreme the loop gain is lowest at the hot end of each divide ratio's bands. The band bias's icp mirror now runs at four times J (8 reference and 4 fine fins, with the pump's bias diode at 16 fins, so the untrimmed pump current is unchanged). From band 16 on, a reference fin switched by th15 adds 9.6 % to icp at ss, 10.0 % at tt and 10.2 % at ff at mid-window (8.5 % at ss 105 °C with R ×0.8). The pump, its replica loop and the idle buffer scale together. The model bench measures the pump in each trim state at each temperature end and resistor extreme, and the loop cases, the model and the loop bench's step set take the locked band's state. The phase margin is 51.0° at ss (N = 9, band 21, 95 °C, R and C ×0.8), 54.6° at tt and 54.4° at ff, against 49.65°, 53.2° and 54.4° before. The bandwidths are 7.76 to 12.65 MHz at ss, 9.33 to 13.40 MHz at tt and 9.23 to 13.31 MHz at ff, and the lock time stays 2.24 µs (model bench sims on a6e0281, before the seven-device unit). Within one resistor extreme the spread of Icp·Kvco/N fell from 1.66 and 1.60 to 1.54 and 1.50 at ss, and from 1.51 to 1.39 at tt with R ×0.8.
   A trim by band cannot reach the planned 1.25× or 55°. The bands used with R ×0.8 lie about eight codes below those used with R ×1.2, so a band at the hot end of one ratio with R ×0.8, where the margin is lowest, is also the cold end of another ratio with R ×1.2, where the bandwidth is highest. At ss, band 16 is N = 8 at 105 °C with R ×0.8 and N = 7 at −40 °C with R ×1.2. From the measured tables, one bit of +11 % starting in any band from 12 to 16 predicts 51.4° at ss, one starting in bands 17 to 21 predicts 50.9°, and the best pair of bits that keeps the highest bandwidth under 13.95 MHz predicts 51.8°. Adding a 20 % larger C1 to the trim predicts 55.3° at ss and 58.4° at tt with 7.56 to 12.90 MHz, at a cost in lock time and settling that has not been run.
   The idle buffer's offset grows with its current. At ss, 105 °C, R ×0.8, at VH with only up on, the idle node trails vctrl by 6.32 mV in band 16 against 5.40 mV in band 15 (DC sweep), over the planned 5 mV before the trim too. The static offset under mismatch is 12.59 ps at ss, worst of VL, mid-window and VH (pump_mismatch bench, signoff sim on f6a0337).

Phase margin resting on an interpolated band
   The phase margin at ss was met by 1.1° (51.1°, N = 9, band 21, 95 °C, R and C ×0.8), and band 21's tuning there came from the interpolation between bands 16 and 31, whose worst tuning error is 6.6 % at bands 8 and 24. At about 0.15° a per cent of loop gain that error is the whole margin, and no run measured the case. The model bench now confirms its three loop rows. It finds the cases that set bw_min_mhz, bw_max_mhz and pm_min_deg from the interpolated shape, runs each one's band at its resistor extreme at both temperature ends on the shape grid around its lock vctrl (the points that span the ±5 mV difference that gives Kvco), and recomputes every case of that band from those points. Where the worst case then falls on a band or segment that is not measured, a second pass measures that one. The bench runs at most 16 new points in at most two passes, and it prints when it stops short. The budget was 12 until the ff run on 76df0a8 spent it on its first pass. In the sims on d3477ec the final worst cases were all measured, with 6 to 10 new points a corner and about 1 CPU-minute. The measured figures differ from the interpolated ones by at most 0.22 MHz (highest bandwidth at tt, band 1) and 0.10°.

Larger integrating capacitor
   C1 is now 10.8 pF, 20 % over the 9 pF of the 10 MHz design, which moves the filter's zero down against the crossover at the low-gain end. The figures below are from the model bench with each row's band measured (sims on d3477ec), against the interpolated figures with 9 pF (sims on 35d981c).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Phase margin, 9 pF
        - Phase margin, 10.8 pF
        - Bandwidth, 9 pF
        - Bandwidth, 10.8 pF
      * - tt
        - 54.4°
        - 58.2°
        - 9.21 to 13.47 MHz
        - 8.90 to 11.96 MHz
      * - ss
        - 51.1°
        - 55.1°
        - 7.80 to 12.84 MHz
        - 7.46 to 12.46 MHz
      * - ff
        - 54.4°
        - 58.3°
        - 9.23 to 13.31 MHz
        - 8.92 to 12.77 MHz

   The margin at ss sits at 55.1° (N = 9, band 21, 85 °C, R and C ×0.8), the lowest bandwidth at 7.46 MHz (the same case with C ×1.2) and the highest at 12.77 MHz (ff, N = 6, band 0, 20 °C, R and C ×0.8). The lowest and highest bandwidths stay 6.6 % and 8.8 % inside their rows, against the 10 % aimed at, because the loop gain spreads 1.73 to 1.92 times over band, ratio, temperature and the passive extremes, and the band from 7.7 to 12.6 MHz admits only 1.64. The lock time from reset stays 2.24 µs at every corner, and the warming and cooling ramps peak at 9.9 and 9.2 ps at tt, 8.4 and 14.6 ps at ss and 8.7 and 10.6 ps at ff. In the loop bench at ss the model's phase step settles in 156.8 ns against 177.0 ns on transistors and agrees to 11.4 %, and the frequency step to 8.8 %, so each step run on transistors lasts 85 to 88 reference cycles (signoff sim with the circuits and benches of d3477ec).
   The closing stage's 160-cycle wait was 4·R·C1 at ss with 9 pF and is now 3.7·R·C1 there (4.4 at tt). The loop bench's settling run at ss still steps twice and locks at 1.52 µs, as it did with 9 pF.
   The specification takes the capacitors as ideal. Drawn as an nmos_lvt gate, C1 would need about 200,000 fins at 0.054 fF a fin (an ac run of the kit's model at tt with 0.35 V on the gate), about 300 µm² at a 27 nm fin pitch and a 54 nm gate pitch, 50 µm² more than 9 pF. That gate capacitance moves from 0.036 to 0.061 fF a fin between 0.25 and 0.45 V, so it would need its own loop analysis before it stood in for the ideal part.

Two closing steps at ss
   The loop bench preset the highest band that missed 3.2 GHz at the ideal VH and then went one band lower while that band missed by less than a quarter of a step. At ss band 22 missed by 0.56 %, under a quarter of its 2.5 % step, so the preset was band 21, band 22 still missed, and the closing stage spent both of its steps (21 to 23) and declared lock at 1.524 µs against the 1.6 µs cut-off. The preset is now the highest band that misses at the high comparator's trip point, measured by the model bench's comparator staircases in the same bench, and the band above it must reach 3.2 GHz at that trip point and stay under it at the low one. At ss that is band 22, which misses by 0.51 %, so vint settles about 25 mV above the trip point and one step to band 23 follows. The settling run then locked at 1.124 µs with three lock-detector windows to spare (loop bench sim on 1ff7e69, the pump of that commit). The cut-off is now the slowest lock of the three corners with one step, 1.124 µs, plus three windows (1.604 µs).

Pump gain into the loop filter
   The transistor step runs settled 8 to 13 % slower than the model at ss. Taken apart on the ss phase step, the ring's gain from the fb periods against the mean vctrl of each period was 0.632 GHz/V against 0.631 GHz/V in the model's locked band, and matching the model's drift before the step to the transistors' (−0.104 ps a cycle) moved its settling by under 1 ns. The charge into the filter per ps of offset, read from vint and vctrl, was 55.5 µA against the 59.3 µA of the model's DC tables. The pump's own charge run gives 58.8 µA into vctrl held by a source and 54.6 to 55.8 µA through a probe into the loop filter with vctrl free, so the pump delivers about 6 % less charge into the filter than its DC current. vctrl steps by the pulse's charge over the 0.28 pF shunt capacitor during each pulse, and the steering node, which follows it, hands its share back to the idle branch when the pulse ends. The ratio is 0.943 at ss and 1.001 at ff. The model bench and the loop bench now run the pump's charge both ways and scale the model's pump tables by that ratio. With it the lowest bandwidth at ss fell from 7.46 to 7.11 MHz (model bench sim on 22cbdeb), so the pump's bias diode went from 16 to 15 fins, which lifts the pump, its replica loop and the idle buffer together. The lowest bandwidth is then 7.37 MHz at ss and the highest 13.50 MHz at ff, and the phase margin 54.8° at ss (model bench sims on fbcea14).

Frequency step read on single periods
   At ss −40 °C the frequency step agreed to 28.2 %, 120.4 ns of settling in the model against 167.8 ns on transistors, although the offsets of the two runs followed each other within 7 % (loop bench sim on 1ff7e69 at that crossing). The settling time was read on the frequency of every single fb period, whose 10 % band is 250 ppm or 0.62 ps of period. On transistors the change of offset from one cycle to the next scattered by 0.17 ps rms about its trend in the frequency step at ss −40 °C and 0.16 ps at ff, three times the scatter of the phase step at the same corner and of the frequency step at tt and ss, so a single period crossed the band edge 40 ns after the trend had. The frequency is now taken over each run of four fb periods, for the model and the transistors alike, and the same runs read 124.2 against 138.4 ns, 10.2 %. At ss the figure went from 9.3 to 7.6 %. The source of the scatter, numerical or in the circuit, was not isolated.

Kickback onto the window edges and a stop inside a slow decision
   The StrongARM's input pair draws its channel charge from its gates as the tail switches on, up to 1.4 fC an evaluation, and on the former 0.2 pF reservoirs this moved the window edge by 1.9 to 8 mV during the decision and left it up to 1.6 mV above its tap between decisions. The reservoirs are now 4.5 pF (upper) and 2.5 pF (lower), which hold the dip under 0.39 mV and the offset under 0.06 mV at every corner, and their mux switches are 32 fins wide, so a one-tap window change settles within 0.5 mV in 44 ns at ss, inside the closing stage's 400 ns wait. As MOS capacitors the added 6.6 pF take about 200 µm². The settling run stopped with "timestep too small" because a trapezoidal step of about twice the latch's regeneration time constant (5.1 ps at ss −40 °C and 3.1 ps at ff with the run's 2 fF a node) makes the step's matrix singular. The Newton iterate then diverges, and because ngspice starts each retry from that iterate and the kit's models evaluate it as it stands, every shorter step fails too. A comparator run within about 0.1 mV of the trip point under the settling run's settings stopped this way at every corner but ss 105 °C. A 5 fF capacitor across the latch nodes holds the time constant near 8 ps at ff and above it elsewhere, so the 10 ps step limit stays under twice it, and it leaves the common-mode discharge before regeneration as it was. ``trtol=1`` also removed every stop but cost 1.8 times the CPU of the settling run. The decision at 0 mV of overdrive now takes up to 362 ps on the transistor runs' settings (ss −40 °C), inside the 1.25 ns half period (comparator bench sims).

Interpolated case kept after its band was measured
   In the CI run on 58a0f40 the highest bandwidth at ff, 13.46 MHz, came from N = 7, band 5, 30 °C, at vctrl 0.472 V, 0.5 mV under the window's top edge, and stayed interpolated after both confirming passes spent their 16 points. On its measured points band 5 runs slower there and does not reach 2.8 GHz inside the window at 30 °C, so the measured lock gave nothing and the case kept its interpolated lock, although that band does not lock at that ratio and temperature. A case whose band is measured on both sides of its interpolated lock and does not reach the target inside the window is now left out. At ff the highest bandwidth is then 13.08 MHz on a measured case (N = 6, band 0, 20 °C), with every worst case measured (model bench sim on 1bfe91b).

Confirming pass chasing a row
   With a budget for three cases in each of two passes, the model bench at ss ended with the lowest bandwidth and the phase margin on band 21 at 100 °C, which no pass had measured (interpolated_cases 2, model bench sim on a62aab9). Its pair at 85 °C had shown the lock outside the window and dropped that case, and the row passed to a neighbour. With four passes that each measured only the worst case, the same row went on to 90 °C, because each measured case came out about half a per cent above its estimate and handed the row to a neighbour estimated as close, and at ff the highest bandwidth went from band 5 (dropped) to bands 1, 20 and 0 and then to band 1 at −35 °C, still interpolated (model bench sims beside this work). A row whose case is not measured now has its near cases measured together: those within 1 % of its bandwidth or 0.25° of its margin, at most four, the worst first. A band's grid points span its case's lock by 10 mV on each side, so that they also hold its neighbours in temperature, and the pass may run six passes, 252 oscillator points and 72 charge runs. Every row then stood on a measured case: at ss after three passes, 7.19 MHz and 54.30° on band 21 at 105 °C and 11.39 MHz on band 16 at −40 °C, with 34 points and 17 charge runs; at ff after five passes, 8.57 MHz and 57.72° on band 11 at 105 °C and 12.67 MHz on band 19 at −40 °C, with 42 points and 9 charge runs; at tt after two, 8.55 MHz and 57.65° on band 2 at 105 °C and 11.62 MHz on band 1 at 10 °C, with 22 points and 4 charge runs (clean-clone CI run on a55b7b8; model bench sims of the same code before its commit gave the same rows). The confirming pass took 11 to 34 CPU-minutes and the model bench 40 to 58 a corner in that CI run, against 19 to 24 before, and the bench ran 75 minutes there, the spec stage's tail. Each pass waits for the one before it, so all the runs of a pass now start at once.

Model bench cost
   The model bench ran every band at mid-window at both temperature ends, 64 oscillator points, and its block runs one after another. It now runs bands 0, 6, 12, 18, 24 and 31 and takes the others from a cubic in log frequency against the log of the reference fins that feed the ring at each band. Against the ring bench's every band at the CI run's six corner and temperature runs, that fit misses the bands that it does not use by 0.08 % at most, and in the model bench it misses bands 8 and 16 by 0.06 % at most. The bench runs its block runs and oscillator points four at a time. At tt it took 21.7 CPU-minutes against 38.7 before and gave 8.41 to 12.50 MHz and 52.6° against 8.39 to 12.59 MHz and 52.6° (signoff sim on cd001d0). Each band's own shape, the measured down hop and the cooling ramp then brought it back to 32 to 40 CPU-minutes on a loaded machine.

Logic bench timed out in CI
   In the CI run on cb11326 the logic bench, about 7 CPU-minutes on its own, started beside the loop and model benches on a machine running about 20 runs, and signoff stopped it at its 10-minute time-out, so its three rows had no figure. Its time-out is now 30 minutes, and the Verilator builds of the model, its tests and the logic bench compile with four jobs.

Resistor scale missing from the corner
   The same CI run stopped the loop bench's step parameters at once with a missing ``res_scale``, because the model bench's pump runs, which the loop bench calls, now read the leakage onto vint through the filter resistor, and only the model bench set the corner's resistor scale. The corner now carries ``res_scale`` for every bench. The pump runs and the charge-per-cycle run were rerun from the loop bench's corner at tt after the fix.

Settling run that hangs after an error
   When a settling run with a 15 ps step limit stopped at ff after 58 ns, the deck's control block read the early end as lock and resumed. The resume restarted the run from time zero with the logic's simulation already spent, and ngspice sat at 1e-14 s for over 15 minutes, so the bench would have waited for its time-out. The settling and whole-loop decks now resume only when the last point shows lock, and otherwise write what they have, which the bench fails.

Cost of the loop and oscillator decks
   The whole transistor deck spends 92 % of its time evaluating its 958 BSIM-CMG instances (band bias 424, of which 372 in the 31 units, divider 158, comparators 149, phase detector 66), about 6 µs each with 3.4 to 3.8 Newton iterations at each 2 ps point. It rejects no steps, and KLU's factor and solve take 4 %. ngspice evaluates every OSDI instance on every iteration, so device bypass has no effect. A 3 ps limit is 29 % cheaper, but it moved the ring by 0.026 % and fb by 4 ps over 15 ns at tt and stopped at ff, and limits of 4 to 6 ps stopped at tt within 1.5 ns. The 2 ps run is itself 0.011 % off a 1 ps run in ring frequency. Looser Newton tolerances saved 3 to 6 % of iterations, but at ff they moved fb by 0.55 ps and one cycle's charge by 10 %. The settling run at tt takes 169,200 points and rejects 12 % more, many of them short steps at the reference and fb edges. A 15 ps limit there locked 0.5 ps later with vctrl and vint within 0.002 mV at 14 % less cost, but stopped at ff after 58 ns, and a 20 ps limit and the default charge tolerance stopped at tt within 75 ns. The ring's period wanders by about 0.1 % over about 2 ns, so a frequency-only oscillator point reads 0.5 to 2 ns (within 0.036 % of the 2.5 ns run at bands 0, 16 and 31 at every corner), while a 1 ns window missed by 0.067 %. Points that also average vring and the ring current keep 2.5 ns. All of these runs were made on a machine loaded with about ten other runs, so they are compared by iteration counts.

Ring start-up deck at its own wire load
   The ring_startup deck set its own ``.param wire_cap=0.15f``, so a rerun with doubled wire loads would have left it at 0.15 fF. It is now filled and run by ``benches/ring_startup.py`` like the other decks and takes the load from ``KIMSETT_WIRE_CAP``. It gives the same figures as before at tt, and a test fails any bench deck that sets the wire load itself.

Divider margin at doubled wire load
   With 0.30 fF of wire the divider still counts right at the ring's top frequency at tt. Ratios 7 and 9 miscount at 13.25 GHz and count right at 12.04 GHz, so the margin reads 150 % against 200 % (the search's cap) at 0.15 fF, well over the 25 % limit (divider sim at 0.30 fF, tt, schematic). The margins table marks it, because its margin shrank by more than a quarter.

Down hop jump at ss 105 °C with low passives
   At ss 105 °C with R and C at −20 %, the down hop's peak slope read 1.344 against its limit of 1.3, with a 10–90 % time of 4.48 µs. The peak sat at the code edge and not in the ramp, which peaks at 0.85. The up share capacitor kicked the gate by 61 mV. At ss hot the mirror has about 0.16 V of headroom, so the unit current moves from the first millivolts, and the kick alone moved about 4.5 % of the step within 100 ns. At −40 °C the same crossing read 0.84 with a 31 mV kick. The share stops once the up switch's vsg nears its threshold, and rail rises when hot, so the kick grows with temperature twice over (up_mid stopped at 0.23 V at −40 °C and 0.11 V at 105 °C). A smaller share capacitor alone could not meet both rows with margin, because tt −40 °C has the softest turn-off and needs the kick for the delay row (16 fF gave 1.14 and 0.48 µs). The up switch is now lvt at 42 nm, which stops the share at 0.19 V and 0.08 V, and the share capacitor is 15 fF. The kick is now 31 mV at −40 °C and 53 mV at 105 °C, and the crossing reads 1.13. The worst down delay is 0.40 µs at tt −40 °C, against 0.35 µs before. The lvt switch leaks onto the gates of units that are on, which slows the up ramp at ss 105 °C by 2 % and the slewed bands by up to 0.012 % at 105 °C (band_hop bench, schematic, tt, ss and ff at −40 and 105 °C and the ss crossing, signoff sims on 3bb6197).

Down hop delay at −40 °C with high passives
   With R and C at +20 % the down hop's delay is 0.80 µs at tt −40 °C and 1.10 µs at ff −40 °C, against 0.5 µs. It was 0.74 and 1.04 µs before the up switch change. A higher R lowers the unit current and vring, so the turn-off dead band grows while the ramp slows. The kick is rail less a threshold and does not follow that. With an rvt switch the kick would need about 23 fF there and under 17 fF at ss 105 °C with low passives, so a size alone cannot meet both crossings, and resting an on unit's gate near its turn-off edge instead of at ground is the likely fix. Not fixed yet (band_hop bench, schematic, sims on 3bb6197 and c300b62).

Noise bench reading the run's start
   The first kick's baseline took every crossing from the start of the run, whose period had not yet settled, and gave 10.2 rad/pC where its neighbours gave 6. Each window before and after a kick is now at most three cycles long.

Gap in the kick phases
   The ring ran 0.07 % slow at tt, so thirty-two kicks that each stepped by 1/32 of a cycle left a tenth of the cycle unkicked. Each group now steps by 1/30 of a cycle, so its kicks cover a little more than one cycle.

Device noise read as zero
   The first device-noise deck summed its ammeter chain into a node that nothing drove, so every device read about 1e-22 A/√Hz and the ring's share came out as 1e-19 %. The noise output is now the chain's last node, and the bench fails when a device kind's largest white density is under the shot noise of 1 µA.

Supply ripple through the band bias
   The supply_jitter stretch row is missed at every corner, 6.7 to 16.2 ps against 3 ps. At tt, 10 mV at 100 MHz moves the ring current by 19 µA, which accounts for 9.5 of the 9.85 ps before the loop. The units' steering switch sits in triode, so the mirrors' output conductance reaches the ring. Biasing the switch as a cascode, or regulating vring, is the likely fix, and neither has been tried (noise bench sims on c404db6).

Fine path over its budget
   The fine path gives 1.76 to 2.13 ps against its planned 1.2 ps, although the random_jitter row passes at 2.0 to 2.4 ps. At tt the V-to-I's master device gives 70 % of it and R_vi 17 %, because its 2.6 µA is mirrored about 100 times into the ring. Four times the V-to-I current would halve the master's share. Not changed yet.

Whole-loop run without the pump's start state
   ``make loop_full`` stopped at once with a KeyError, because the loop bench's start snapshot now also carries the charge pump's operating point and the whole-loop bench did not give one. It now takes the pump's operating point at the preset band and mid-window, as the loop bench does. The rerun on 584359b ran on one core beside the other work and was stopped at 744 ns, before lock, when the working session ended.

Whole-loop run stopped at its preset
   ``make loop_full`` stopped within seconds, because benches/loop_full.py still called the loop bench's preset with two arguments after the preset took the comparators' trip points as a third, and no test reached that call. The make target piped the bench through ``tee``, so make reported success. The preset now runs its own comparator staircases and is the one function that both benches call, the target keeps the bench's exit status with ``pipefail``, and a test runs the whole-loop set-up through the preset with stubbed runs.

Preset from below only
   The loop bench preset the highest band that missed 3.2 GHz at the high trip point. A target that band 0 reaches inside the window had no such band and stopped the bench, and the two margins of the choice were printed but held to nothing, so a margin inside the trip point's reading could give zero or two closing steps. Where no band lies below, or either margin is under 5 mV, the preset now comes from above and the closing stage steps down once. At tt the preset is band 15 with margins of 62.8 and 64.5 mV, and at ss −40 °C band 20 with 53.4 and 66.0 mV.

Model bench past its time limit
   In the clean-clone CI run on 503cb6b the model bench had not ended after its 60-minute limit at any corner, so every model row gave no value and the pump fault had nothing to catch. Its runs take 24 to 32 CPU-minutes, but they wait for the machine's slots behind the loop, ring and ring_enable runs, and the ring mismatch and noise benches now share them too. The bench now has 120 minutes, as the loop bench has 150.

Latched ring read as an error
   Once the start-up deck ran from a script, a ring that stayed latched made its edge measures fail, the runner voided the run, and the bench stopped. signoff counts a stopped bench as an error, not as a failed row, so the planted ring fault was not counted as caught in the CI run on 503cb6b. The deck now also measures the output's highest and lowest level from 4 to 6 ns. When the output never crosses half the supply the bench reads 0 GHz, and the row fails. An output that crosses but gives fewer than five edges still stops the bench. The clean figures did not change (ring_startup sims on fe9afcd), and the patched copy reads 0 GHz at ss 105 °C.

Pump offset under mismatch at ss cold
   At the crossing ss −40 °C the pump mismatch bench reads 15.55 ps as mean plus 3σ of its 20 seeds, against 15 ps, while ss at 105 °C reads 12.6 ps (pump_mismatch sim at the crossing on c2b83c3, schematic). Its cause has not been looked at yet, and it is not fixed. Larger replicas or a shorter reset pulse are the levers that the bench names.

