Design review
=============

The plan was reviewed before any circuit was simulated, and reviewed again later by reading the plan and the specification. Each finding below is a failing case worked by hand, with the fix that went into the design and the run or test that covers it now. "Not built yet" means that the part that would show the case does not exist yet, and the case stands on the pending list under that part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A loop designed for a 10 MHz crossover has a closed-loop bandwidth of 16.3 MHz at tt and up to 21.9 MHz over the passive spread, so the upper bandwidth limit fails everywhere.
     - high
     - The loop is designed for a 10 MHz closed-loop bandwidth (6.9 MHz crossover): R 7 kΩ, C1 9 pF, C2 0.23 pF and Icp·Kvco/N of 6.0 kA·Hz/V, with the loop-gain error held to ±15 %.
     - model bench rows bandwidth_low, bandwidth_high and phase_margin at every corner, with the passives at both extremes. They fail: the measured loop gain spreads from 4.9 to 6.9 kA·Hz/V, more than the ±15 % planned (pending list, design notes).
   * - 2
     - A slew limiter on a unit's switch gate moves the current only while the gate crosses about 0.1 V of its swing, so a hop ramps in under 1 µs and the hop phase error reaches 76 to 270 ps.
     - high
     - The hop ramps the unit's current, with a 10–90 % time of at least 3 µs and a peak slope within 1.3 times that of a linear 4 µs ramp.
     - band_hop bench rows hop_ramp_time and hop_slope at every corner, on the ring's measured load line. Model row ramp_phase_error.
   * - 3
     - A J_ref that follows the beta multiplier makes the fine range per band step shrink when hot, leaving gaps between bands and hops that alternate.
     - high
     - J_ref is forced from a vdd ladder tap across a resistor matched to R_vi, so the fine range per step is a ratio of resistors and taps.
     - ring bench rows band_overlap and band_step at both temperature ends of every corner. `make crossings` runs each block's shortest bench at the four crossings into doc/margins.rst. It has not run in full (pending list).
   * - 4
     - The search decides on an unsettled vint at ss, stops on a wrong band and never locks.
     - high
     - Each trial band precharges vctrl and vint to mid-window, decides against an inner window W/8 inside each edge, and a closing stage waits 4·R·C1 before any ±1 step.
     - The precharge switch and the inner window are in the loop filter and the window comparator. The closing stage runs in the loop bench. The logic bench sweeps the target over every band position in quarter steps with the models of all three corners, and the model bench gives the lock time at ss.
   * - 5
     - A loop bench that presets the band nearest below 3.2 GHz often locks without a hop, and a slewed hop in a transistor run would cost about 68 CPU-minutes a corner.
     - medium
     - The loop bench presets the highest band that misses 3.2 GHz at the top of the window by a quarter step, so the closing stage must make an unslewed hop. Slewed hops are judged on the band bias and in the model.
     - loop bench rows band_hop_in_loop, lock_typical and lock_corners: the settling run hops once at tt, ss and ff, and the two-run form locks at each.
   * - 6
     - The J node carries the fine current and cannot be filtered, and its diode noise mirrored into the ring gives 4.8 to 5.5 ps of jitter, above the 4 ps limit.
     - high
     - Each unit has two mirror devices switched together, one on the filtered J_ref gate and one on the fast fine gate.
     - dac_unit. noise bench row random_jitter at every corner, with each source's share printed: the J_ref path gives 0.46 to 0.50 ps and the fine path 1.76 to 2.13 ps, 2.01 to 2.37 ps in all (estimates from sensitivities and device noise, signoff sims on c404db6). The fine path is over its planned 1.2 ps (design notes).
   * - 7
     - Window codes that moved each edge inward narrowed the window below the vint step of a hop, so a hop near the upper edge bounced back every 5.1 µs.
     - medium
     - The window code moves the centre only. The width is a fixed fraction of vdd.
     - window_comparator. The logic bench runs the decoded window code (code 0 only, review finding L6).
   * - 8
     - Transistor loop runs at three corners plus the doubled-load reruns add up to 150 CPU-minutes or more, so CI cannot stay near 30 minutes.
     - medium
     - Doubled-load reruns and crossing runs are make targets with recorded results. CI runs each bench once a corner.
     - CI wall time in the README. `make wire_loads` reruns every bench at every corner with 0.30 fF of wire through its own configuration, and `make crossings` runs the crossings, both outside CI. Only the divider and ring_startup at tt have run at 0.30 fF so far, and three crossings of ring_startup and band_hop, on c2b83c3; doc/margins.rst now holds the CI run at 0.15 fF and ``make loop_crossings`` at the four crossings, and leaves those older runs out. The down hop's slope at ss with R and C at −20 % failed there (1.344 against 1.3) and now reads 1.13 with an lvt up switch in the unit, and its delay at −40 °C with R and C at +20 % still fails at tt and ff (design notes, pending list).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An even loop of eight inverters has a static state with alternating levels. Weak cross-coupling may hold it after enable, so the ring never starts.
     - high
     - While enable is low one stage is held with opposite outputs, and the cross-coupled inverters are two thirds of the main inverters. That leaves the latched state unstable at every corner (at ss 105 °C it held at 0.4 of the main size and escaped at 0.5).
     - ring_startup bench and its project row, every corner at −40 and 105 °C, started from the latched state.
   * - 2
     - The search decides its first trial before the heavily filtered J_ref has settled, so it keeps a wrong bit and ends two or more bands off.
     - high
     - While slew_bypass is high, switches bypass the J_ref gate filter and the ladder filter. The band bias then settles within 0.5 % in 105 ns at tt, 137 ns at ss and 87 ns at ff from enable, inside the sequencer's 0.25 µs wait.
     - Settling measured on the band bias alone (schematic, not a committed bench). The sequencer waits 100 reference cycles (250 ns). The ring_enable bench reads band 0 at the end of that wait at every corner and temperature end, and the band bias settles in about 220 ns at ss −40 °C (design notes). The model does not model this settling.
   * - 3
     - A lasting frequency error of about 1 % gives 63 or 64 counts in every window and never raises loss of lock.
     - medium
     - The lock detector keeps a running difference of feedback and reference cycles from the moment of lock and raises loss_of_lock when it reaches two. Single-count sampling errors do not accumulate.
     - Logic testbench case with a feedback 1 % slow (make test).
   * - 4
     - After the reference stops, every status bit in the reference domain freezes and STATUS keeps reporting lock.
     - medium
     - The reference monitor in the pclk domain clears locked and search_done and sets the sticky loss_of_lock when the reference is missing.
     - Logic bench case "missing reference" with the model of each corner: the reference stops in lock, and STATUS must show locked and search_done clear and loss_of_lock and ref_missing set within the monitor's bound, and hold them (logic bench row logic_bench, CI run).
   * - 5
     - In lock the feedback edges coincide with the reference edges that close each count window, so jitter makes windows read 63, 64 or 65 and lock is declared late.
     - medium
     - The Gray-coded feedback counter is sampled on the falling reference edge, half a period from its changes in lock.
     - Logic testbench case with the feedback edges on the rising reference edge and ±15 ps of jitter, every window counting exactly 64 over 100 windows (make test). Swept skew between the clocks is not covered yet.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The whole loop on transistors costs 6.7 CPU-seconds a simulated ns at tt and needs at least 1.2 µs to declare lock, so no loop row gets a figure within a bench's 30 minutes.
     - high
     - The loop bench uses the two-run form at every corner. The settling run replaces the ring, its output buffers and the divider by a model fitted to the bench's own oscillator and divider runs at the corner, and the transistor run starts the whole loop on transistors in the settled state for ten reference cycles.
     - loop bench rows lock_typical, lock_corners, band_hop_in_loop, static_phase_error and power, met at tt, ss and ff in the runs that the README names. The whole run to lock on transistors (make loop_full) locked at tt at 1.124 µs after one hop (band 15 to 16) and held lock for 100 ns, in 185 CPU-minutes (9.0 CPU-seconds a simulated ns, against 6.7 at the first landing with no shunt capacitance and no logic). The goal of 3 CPU-seconds a simulated ns is not met.
   * - L2
     - The loop deck stops at 65 ns at tt with "timestep too small".
     - high
     - A step that lands inside a fast logic edge lets Newton settle on a false point with a device's internal node far outside the supplies, and no single node causes it (design notes). The transistor decks cap the step at 2 ps with KLU and the default charge tolerance, and run without shunt capacitance at every corner. The settling run, whose fitted divider drives fb from an ideal edge, still runs with 2 fF on every node, chgtol=1e-16 and a 10 ps step limit.
     - loop bench settling and transistor runs at every corner, which ran through in the runs that the README names.
   * - L3
     - The tracker's hold-off ends before a slewed hop has completed, and the ramp current follows the beta reference.
     - high
     - The ramp current is a copy of J_ref, and charge shared from the ramp sources' own nodes steps each unit's gate across its dead band at the code edge. The current moves 0.03 to 0.30 µs after the code changes and ramps from 10 to 90 % in 3.58 to 10.16 µs over every corner and temperature end. The hold-off is 5400 reference cycles (13.5 µs), 1.25 times the slowest case (ss, −40 °C, down hop: 0.27 µs, 10.16 µs and 4·R·C1 of 0.36 µs), with no cycle to spare.
     - band_hop bench rows hop_ramp_time, hop_slope and hop_delay at every corner. The RTL testbenches check the hold-off count (a hop one cycle early is refused, one on time is taken). The model row ramp_phase_error is in the model bench.
   * - L4
     - The band_hop bench hops while the J_ref filter still settles, and its run with the real ring takes hours.
     - medium
     - The bench starts the band bias from its own operating point with slew_bypass low, hops once it has settled, and loads vring with the ring's load line, which it measures at the corner with three held oscillator runs. It takes about one CPU-minute a corner.
     - band_hop bench rows at every corner. The other temperature end of each corner was run once by hand (README).
   * - L5
     - ring_startup cannot fail on a latched ring, and the chip's own enable sequence is not benched.
     - high
     - ring_startup starts from the latched state with enable high from time zero. A second deck, ring_enable, enables the real band bias at band 0 together with the ring and reads band 0 when the sequencer's wait ends.
     - ring_startup and ring_enable_startup rows at both temperature ends of every corner. The planted fault ring_pairs_weak puts the cross-coupled inverters at 284 fins in place of 484 (0.39 of the main ones). With it the ring stays in the latched state at 105 °C at tt, ss and ff, with ph0 and ph4 both at 0.332 V at ss, so ring_startup gives no value and the row fails (signoff sims of the patched copy). At −40 °C the ring still starts, at 3.9 to 4.1 GHz.
   * - L6
     - Window codes move the window outside the measured range of the pump, the V-to-I and its cascode.
     - medium
     - The ring bench measures the pump's, the idle buffer's, the V-to-I's and the comparators' ranges at every corner and temperature end. Codes −1 and −2 put the lower edge below the pump's range and code +1 puts the upper edge past the V-to-I's range at 105 °C, so only code 0 is decoded, and the register refuses the others. Code 0 itself lies up to 6.5 mV outside the pump's ±5 % range at ss (design notes).
     - ring bench (block ranges and window margin, printed at every corner). RTL testbench cases for the refused codes. The logic bench runs the decoded code.
   * - L7
     - The loop bench's start is not the state that it claims. The logic holds band 0 for two reference edges after reset, and the probe that places the reference has no reference edge.
     - medium
     - Reset loads the preset band into the band register. Enable is high from time zero. The settling run places its first fb edge by the model's phase, with the reference 100 ps ahead. The transistor run starts from a state taken 1.5 ns before the first fb edge of a start run whose reference is held low, with both phase detector outputs checked low there. It takes the reference from the first fb edge of a probe run from that state, which has no reference edge before it, and places the source by the reference buffer's delay measured in the settling run.
     - Logic testbench reset cases (make test). The loop bench log prints the lead of the first reference edge and fails when the logic leaves reset in another band than the preset.
   * - L8
     - The fine path is not linear when cold, so Kvco varies about 3× across the window at ss −40 °C.
     - high
     - No circuit change. The 3× reading came from ring runs started with uic, whose first step kicks the band bias's reference filter by an amount that depends on vctrl (design notes). From held starts the ratio of the two halves of the window is 1.05 to 1.09.
     - ring bench row kvco_ratio at both temperature ends of every corner.
   * - L9
     - The bands run faster with slew_bypass high, so the frequency steps when the search ends.
     - medium
     - The cause was the unit mirrors' gate leakage through the J_ref gate filter, which the bypass shorts (design notes). The gate filter is now 100 kΩ with 20 pF (the same 2 µs) and the tap filter 1 MΩ, and the J_ref amplifier is five times wider with a slew boost, so the bias still settles inside the sequencer's wait at enable. The shift fell from 0.23 to 0.49 % to 0.057 to 0.090 %.
     - ring bench row bypass_shift at both temperature ends of every corner. ring_enable and band_hop rows at every corner.
   * - L10
     - The divider has no bench of its own at 3.6 GHz, ratios 6 to 9, at the slow corner.
     - medium
     - A divider bench drives every ratio from a buffered clock at the ring's top frequency at the corner, which it measures itself, and searches for the highest frequency at which every ratio still counts.
     - divider bench rows divider_count and divider_margin at every corner. The search stops at three times the ring's top frequency, so the margin is a lower bound.

Review of the model landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The loop bench costs 87 to 99 CPU-minutes a corner in one chain, and CI takes 101 to 111 minutes against a limit of 120, so the benches still to come cannot land.
     - high
     - Partly built. The model bench runs six bands at mid-window and interpolates the rest, and runs its block runs four at a time. No simulator setting made the whole transistor deck cheaper without stopping a run or moving its figures, so the thermometer unit went from 12 devices to 7 (loop deck 958 to 803, an oscillator deck about 30 % cheaper), and every ngspice run takes one of eight slots, so that a sign-off run no longer holds two or three runs a core. The step runs run beside the settling run again, from the bench's own lock state. The ring runs now take four slots each, so the loop bench at ff starts sooner. The clean-clone CI run on 659ac65 took 86 minutes and the official run on 584359b 68. The clean-clone run on 503cb6b, with the ring mismatch and noise benches added and background runs beside it, took 98 minutes and failed, because the model bench ran past its 60-minute limit (now 120). CI stays over the 75-minute aim.
     - Pending list, row ci_time. README, CI time, with the bench table of the run on 503cb6b. Design notes, entries on the loop bench's CI budget, the model bench's cost, the cost of the loop decks, the unit's device count and the runs held to one a core.
   * - M2
     - The model gives every band the tuning shape of band 16, while the fractional tuning falls with band, so the loop gain is about 16 % off at either end of the band range.
     - high
     - Each band takes its own shape, interpolated from bands 0, 16 and 31 at both temperature ends and checked against bands 8 and 24. The phase margin at ss then fell to 49.65°. The band bias's icp mirror now runs at four times J, and from band 16 on a switched reference fin trims the pump, its replica loop and the idle buffer by about 10 %. The model measures the pump in each trim state. The phase margin is 51.0° at ss, 54.6° at tt and 54.4° at ff, with bandwidths of 7.76 to 13.40 MHz (sims before the seven-device unit). A trim by band does not reach the planned 1.25×, because the two resistor extremes use bands about eight codes apart.
     - Model bench rows bandwidth_low, bandwidth_high and phase_margin, and the spread of Icp·Kvco/N for each resistor extreme. Tests test_each_band_takes_its_own_shape, test_shape_check_finds_a_band_off_the_interpolation and test_loop_cases_take_each_band_trim_state, and the model test's ring gain of bands 0, 8, 24 and 31 and its pump current in bands 16 and 24.
   * - M3
     - The settling run stops 102.5 ns after lock is declared, before the lock detector judges another window, so holding lock cannot fail.
     - medium
     - The settling run holds lock for three lock-detector windows after lock is declared, with no band change and the offset's spread over the last window at most 2 ps, and `locked` is 1 only then. In the CI run on cb11326 the count errors were 0 and the spreads 0.15 to 0.20 ps at tt, ss and ff.
     - loop bench row lock_typical and its figures hold_windows, hold_count_error_max and hold_offset_spread_ps at every corner. Tests in test_lock_hold.py.
   * - M4
     - The static phase error has no mismatch run, and the 4:26 and 12:78 replica pairs alone give about 9 % σ of current mismatch, about 14 ps at 3σ on the reset pulse at ss.
     - medium
     - The pump mismatch bench runs 20 fixed seeds with delvtrand of 10 mV/√nfin on every device of the phase detector, pump, idle buffer and filter. It found 20.2 ps at tt as mean plus 3σ, set by the replicas. Each replica is now a full copy of its source and switches. Leakage is read at VL and VH as well as mid-window.
     - pump_mismatch bench row pump_offset_mismatch at every corner (11.7, 12.8 and 11.2 ps at tt, ss and ff, sim on 2cd52c2). Model bench leakage prints.
   * - M5
     - The ring_enable row (1.2 GHz) passes a band bias still 5 % low when the sequencer's wait ends.
     - medium
     - The bench compares band 0 read 240 to 250 ns after enable with a held run of band 0 at the same vctrl, slew_bypass high, with the same simulator options and step.
     - ring_enable bench row ring_enable_settled (at most 0.5 %, either sign) at both temperature ends of every corner, beside ring_enable_startup.
   * - M6
     - The model's temperature ramp only warms, and a down hop plays the up hop's table backwards, so a cooling die and the measured down hop are never run.
     - medium
     - The model takes both hops from one slewed run of the band_hop deck on the ring's load line, and cools from 105 to −40 °C at every ratio. The down hop has its own rows, and the hold-off of 5400 cycles covers the slower of the two (ss, −40 °C, down). lock_time is the slowest lock over every ratio and both temperature ends.
     - band_hop bench rows hop_down_ramp_time, hop_down_slope and hop_down_delay. Model bench rows cooling_phase_error and cooling_loss_of_lock (14.6 ps worst, at ss, model bench sim on 60191e3). Tests test_hop_tables_keep_each_direction_apart, test_worst_case_picks_the_slowest_lock_in_either_order and `make model-hop-test`.
   * - M7
     - The phase margin is taken with a wrapped phase, and the README's whole-loop run to lock predates four circuit changes.
     - low
     - The phase margin is read from the phase unwrapped from −180° at low frequency. `make loop_full` was rerun on 584359b on one core beside the other work and was stopped at 744 ns, before lock, when the working session ended, so the README's whole-loop figure still predated those changes. It was rerun with the circuits of 998fada, locked at 1.124 µs after one hop and held 102 ns (136.7 CPU-minutes).
     - Test test_margin_below_minus_180_is_not_wrapped. README results table.
   * - M8
     - At ss −40 °C with R and C +20 % the transistor start run's first fb edge came at 0.53 ns, before the snapshot point, so the bench stopped without a transistor run.
     - medium
     - The snapshot is taken before the first fb edge after the ring has settled, wherever the divider's start state puts it, and a phase detector set by an earlier edge is cleared with one reference pulse. At that crossing the start run's first fb edge came at 0.524 ns, the run was repeated with the pulse, and the lock state was found after two trials.
     - loop bench at ss, −40 °C, 0.665 V, R and C +20 % (signoff sim on 44e4c8b, stopped after the lock state). Test of measure.snapshot_edge.

Review of the CI and model repairs landing
------------------------------------------

The landings after the model review were read with their CI figures, and the loop bench was run once at four crossings that the corners do not reach (ss at −40 °C, ff at 105 °C and 0.665 V, ss with R and C ×0.8, ff with R and C ×1.2).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The phase margin at ss is met by 1.1° (51.1°, N = 9, band 21, 95 °C, R and C ×0.8), on a band whose tuning shape is interpolated between bands 16 and 31 and never run. The interpolation's worst tuning error, 6.6 %, is worth about 1° there.
     - high
     - The model bench runs the band of each case that sets bw_min_mhz, bw_max_mhz and pm_min_deg at its resistor extreme and both temperature ends around its lock vctrl, recomputes those cases from the runs, repeats once where the worst case moves, and prints the interpolated and the measured figure. C1 is 10.8 pF, 20 % larger. The phase margin was 58.2°, 55.1° and 58.3° at tt, ss and ff and the bandwidths 7.46 to 12.77 MHz, all from measured bands (model bench sims on d3477ec). With the pump's gain into the loop filter in the model and the pump 2.6 % stronger (N8), they are 57.9°, 54.3° and 58.6° and 7.19 to 13.08 MHz (CI run on 58a0f40, the highest bandwidth from the model bench sim on 1bfe91b), and a case whose measured band does not reach its target inside the window is left out.
     - Model bench rows bandwidth_low, bandwidth_high and phase_margin, with bw_min_interpolated_mhz, bw_max_interpolated_mhz, pm_min_interpolated_deg and confirm_points beside them. Tests in test_confirm_pass.py, among them test_a_band_off_the_interpolation_moves_the_lowest_bandwidth_by_its_gain and test_a_measured_band_that_cannot_reach_the_target_leaves_the_cases.
   * - N2
     - The random-jitter row takes its loop from the committed model parameters at N = 8 alone, so a pump or filter change cannot move the loop-shaped share, and the lowest-bandwidth case is never evaluated.
     - medium
     - Not built yet.
     - Pending list, row review.
   * - N3
     - The tracker's hold-off comes from hop figures taken before the unit's turn-off path changed, and the model's hop tables are taken at the corner's temperature only, so no ramp sees a cold hop.
     - medium
     - Not built yet.
     - Pending list, rows review and crossings.
   * - N4
     - At ss the settling run needs both closing steps and declares lock at 1.52 µs against its 1.6 µs cut-off, because the preset follows the ideal window edges and not the comparators' trip points.
     - medium
     - The preset is the highest band that misses 3.2 GHz at the high comparator's trip point, measured by the comparator staircases in the same bench, and the band above must reach 3.2 GHz there and stay under it at the low trip point. The settling run's cut-off is the slowest lock of the three corners with one step (1.124 µs) plus three lock-detector windows, 1.604 µs, and the log gives the lock time against it. At ss the preset is band 22, the closing stage steps once to band 23 and lock comes at 1.124 µs with three windows to spare, and at ss −40 °C the same holds from band 20 to 21 (loop bench sims on 1ff7e69). ``make loop_crossings`` on edadf44 ran all four crossings: each locked at 1.123 to 1.124 µs after one closing step, with 3.00 windows to spare (README).
     - Project rows closing_one_step (band_hops at most 1) and lock_cutoff_room (lock_spare_windows at least 2) of the loop bench at every corner, and at the crossings through ``make loop_crossings``.
   * - N5
     - doc/margins.rst names a run folder outside the project and lists known crossing misses as missing rather than failing.
     - low
     - Not built yet.
     - Pending list, rows review and crossings.
   * - N6
     - The hop's 10–90 % time spans 3.6 to 10.4 µs against the specification's "about 4 µs", and the project rows bound it only from below and by its slope.
     - low
     - Not built yet.
     - Pending list, rows review and datasheet.
   * - N7
     - At ss −40 °C the settling run stops inside the high comparator's regeneration with "timestep too small", and the comparator's reference node moves 3.2 mV during a decision against the 0.5 mV that its mux claims.
     - high
     - The comparator bench bisects each comparator to its trip point and runs it 0, 0.1 and 1 mV past it, under the transistor runs' and the settling run's settings. The stop was reproduced there at every corner but ss 105 °C: a trapezoidal step of about twice the latch's regeneration time constant cannot converge. A 5 fF capacitor across the latch nodes keeps that constant near 8 ps at ff and above it elsewhere, and every run now completes. The edge reservoirs are 4.5 and 2.5 pF and their mux switches 32 fins, so the worst dip is 0.385 mV (ff, 105 °C) and a one-tap window change settles in 44 ns at ss (design notes). At ss −40 °C the loop bench's settling run completes, locks at 1.124 µs after one step and holds, and both steps agree within 6.6 % (loop bench sim beside this work, on the working tree before its commit). In ``make loop_crossings`` on edadf44 the ss −40 °C settling run completes, locks at 1.124 µs after one step (band 20 to 21) and holds three windows, and the steps agree within 7.1 and 5.8 %.
     - Project row comparator_kickback of the comparator bench at every corner at −40 and 105 °C, whose runs past the trip point under the settling run's settings must complete. Tests in test_comparator.py. The loop bench at ss −40 °C in ``make loop_crossings`` (README).
   * - N8
     - At ss −40 °C the frequency step agrees to 20.3 % and the phase step to 15.8 %, and with ff and R and C ×1.2 the transistor run ended before the transistors settled, so the figure is a bound.
     - medium
     - A transistor step run that has not settled with eight cycles of its record left is run again 1.3 times as long as the time it reached, at most twice and never past 200 cycles, and a step still unsettled fails the bench. Taken apart at ss, the ring's gain on transistors matched the model's (0.632 against 0.631 GHz/V) and matching the model's drift before the step to the transistors' moved its settling by under 1 ns, but the pump delivered about 6 % less charge into the loop filter than its DC current. The model and loop benches now measure that ratio and scale the model's pump by it, the pump's bias diode lost one fin to restore the loop gain, and the model's step starts with the transistors' drift. At ss −40 °C the frequency step's settling was set by the scatter of single fb periods (0.17 ps rms), and it is now read over four periods, which took the same runs from 28.2 to 10.2 % (design notes). In ``make loop_crossings`` on edadf44 the phase step agrees within 0.9 to 7.3 % and the frequency step within 2.2 to 5.8 % at the four crossings, 7.1 and 5.8 % at ss −40 °C and 3.4 and 2.6 % with ff and R and C ×1.2, and every step run settled inside its first record (README).
     - Loop bench sims at ss and ss −40 °C on 1ff7e69, in which the ss −40 °C steps were run again once, longer, and ``make loop_crossings`` on edadf44. Tests test_settled_in_record_needs_the_tail_after_settling, test_frequency_step_over_four_periods_reads_through_edge_jitter and test_pump_gain_of_a_loaded_pump. The agreement rows at the four crossings in doc/margins.rst and the README.

Review of the loop-gain and settling landings
---------------------------------------------

The landings that put the loop-gain rows on measured bands, the preset on the comparators' trip points, the comparator's edge reservoirs and the loop bench at four crossings were read with the figures of a clean-clone CI run, and the whole-loop run was started on the landed design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The confirming pass stops when its next pass needs more than its 16 points, and a row then stands on a case that is still interpolated, as bw_max at ff did (13.46 MHz). The measured gain is a chord over grid points 46 to 49 mV apart, which misreads the local slope by up to about 2.5 % against bw_min's 2.7 % margin.
     - medium
     - The budget is sized from need: three rows in each of six passes, each with one band's grid points (six) and the pairs about up to four near cases, give 252 oscillator points and 72 charge runs. A row whose case is not measured has its near cases measured together (within 1 % of its bandwidth or 0.25° of its margin), because measuring the worst case alone chased the row along the temperatures of band 21 at ss and across four bands at ff, where a pair showed its case's lock outside the window and each measured case came out above its estimate (design notes). Each case's Kvco and lock come from a pair of held 10 ns runs 5 mV either side of its lock at its own temperature, in place of the chord between grid points, and a pair holds a lock up to 10 mV from its centre. Project row loop_gain_cases_measured holds the count of row cases still interpolated to 0. The count reads 0 at tt, ss and ff, on cases measured in 2, 3 and 5 passes with 22, 34 and 42 oscillator points, and the rows read 7.19 MHz (ss), 12.67 MHz (ff) and 54.3° (ss) (clean-clone CI run on a55b7b8).
     - Project row loop_gain_cases_measured at every corner. Tests test_a_budget_short_of_the_worst_case_leaves_a_row_interpolated, test_the_budget_is_sized_from_the_rows_passes_and_points_of_a_case, test_cases_dropped_by_their_pairs_hand_the_row_on_and_later_passes_measure_it, test_near_cases_take_the_rows_unmeasured_cases_within_reach_worst_first, test_a_pair_gives_the_slope_at_its_centre_where_a_grid_chord_gives_another and test_the_confirmed_rows_take_the_slope_about_their_own_lock. The model bench's loop-gain rows at every corner.
   * - P2
     - The pump's charge into the loop filter per unit of its DC current is measured once a corner (band 16, mid-window) and applied to every case, while bw_min at ss is set near VL at 85 °C with C ×1.2, where it was never measured.
     - medium
     - Each case that sets a row gets its own charge run, in its band, at its lock vctrl, R, C and temperature, with four offsets; its gain is the mean of the up and down slopes over the DC current, and that row uses it. The other cases take the gain interpolated in temperature between the charge runs at the same R and C. The bench prints bw_min_pump_gain, bw_max_pump_gain, pm_min_pump_gain, pump_gain_min, pump_gain_max and the corner's pump_gain_corner. The rows' gains read 0.935 to 0.955 at tt against 0.956 at the corner's point, 0.931 to 0.956 at ss against 0.936, and 0.946 to 0.969 at ff against 1.004, where the corner's single figure had overstated the loop gain by 3 to 6 % (clean-clone CI run on a55b7b8). The confirming pass costs 11 to 34 CPU-minutes a corner, with 4 to 17 charge runs.
     - Tests test_each_row_takes_the_pump_gain_of_its_own_charge_run, test_cases_without_a_charge_run_take_the_gain_of_the_runs_nearest_in_temperature, test_charge_slopes_of_a_known_pump and test_case_charge_runs_the_slope_offsets_in_the_case_band_and_vctrl. The model bench's log and rows at every corner.
   * - P3
     - The StrongARM carries a 5 fF capacitor across its latch nodes only so that the settling run's 10 ps steps converge, and every chip would pay the slower regeneration (134 to 362 ps at 0 mV of overdrive).
     - medium
     - The cell no longer has it. The settling run's deck, and the comparator bench's runs under its settings, carry 5 fF across each latch as a declared simulation aid. At 0 mV of overdrive the decision takes 49 to 89 ps on the transistor runs' settings at every corner at −40 and 105 °C, and the kickback reads 0.15 to 0.39 mV (comparator bench sims). At ss −40 °C the loop bench's settling run completes, locks at 1.124 µs after one step (band 20 to 21) and holds three windows, and every loop row is met (``make loop_crossing_ss_cold`` on d579fc9).
     - Project row comparator_kickback of the comparator bench at every corner at −40 and 105 °C, whose runs under both settings must complete. Tests test_strongarm_cell_has_no_capacitor_but_its_wire_loads and test_settling_aid_lands_on_both_latches_of_the_window_comparator. The loop bench at every corner and at ss −40 °C.
   * - P4
     - The agreement rows compare the transistors with a model whose start is shifted until its drift matches theirs, so a model error that shows as drift cannot fail the row, and a match that misses its tolerance ends the bench with every loop row unmeasured.
     - medium
     - The rows read the model started from the lock state itself. The drift-matched step is printed beside them (phase_step_error_matched_pct, freq_step_error_matched_pct) as a diagnostic, and a match that misses its tolerance is printed and ends nothing. The README gives the reason for the frequency step's four-period reading and says that the cause of the single-period scatter was not found. At tt the rows read 2.97 and 1.32 % (3.46 and 1.20 % matched), and at ss −40 °C 7.66 and 6.29 % (7.11 and 5.77 %) (loop bench sim at tt and ``make loop_crossing_ss_cold``, on d579fc9).
     - Loop bench rows phase_step_agreement and frequency_step_agreement at every corner.
   * - P5
     - The loop bench presets only from below, so a target that band 0 reaches inside the window stops the bench, and the two margins of the choice are printed but held to nothing.
     - low
     - Where no band lies below the target, or either margin (vint's run past the trip point in the preset band, the next band's lock inside it) is under 5 mV, the preset comes from above and the closing stage steps down once. Both margins are printed as figures. At tt they read 62.8 and 64.5 mV and at ss −40 °C 53.4 and 66.0 mV, both from below.
     - Loop bench figures preset_step, preset_beyond_mv and preset_inside_mv, and project row closing_one_step. Tests in test_preset.py, among them test_preset_at_the_bottom_of_the_range_comes_from_above and test_preset_at_the_top_of_the_range_comes_from_below.
   * - P6
     - The README lost its Getting started section, its Tools table and its layout of the repository.
     - medium
     - All three are back, brought up to date with the tree, and the Tools table names signoff and says that only SIGNOFF PASS is signed off.
     - README
   * - P7
     - Statements no longer true: the whole-loop record, the pump's gain into the filter, the trip-point step, the confirming pass's budget, the window buffer's capacitor and the comparator's judge in the sign-off configuration.
     - low
     - Each statement was brought up to the tree, and ``make loop_full`` was run again on the current circuits (P9).
     - README, model/README.md, design notes, circuits/window_comparator.sp, signoff/kimsett.toml
   * - P8
     - The README gives only the fastest hop's 10–90 % time against the specification's "about 4 µs".
     - low
     - The README gives each corner's time up and down with the hold-off that follows. Centring the ramp on 4 µs at tt and narrowing its spread are not done.
     - README; pending list, rows review and datasheet
   * - P9
     - ``make loop_full`` stops within seconds, because its bench calls the loop bench's preset with the wrong arguments, and make reports success because the bench is piped through ``tee``.
     - high
     - One preset function, trip points included, serves the loop bench and ``make loop_full``, and the target keeps the bench's exit status. ``make loop_full`` on a62aab9, one core beside other runs, locked at 1.124 µs after one hop (preset band 15 to 16), held 102 ns with vctrl at 0.3834 V, vint at 0.3833 V and a mean offset of +0.47 ps, in 158.9 CPU-minutes, and make exited 0 (README).
     - Tests test_loop_full_setup_runs_through_the_shared_preset and test_loop_full_target_keeps_the_bench_status, and ``make loop_full`` recorded in the README.
