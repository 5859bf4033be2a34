# Real-number model

The real-number model describes every analog block of Kimsett in SystemVerilog, and `kimsett_model_top` joins the blocks with the band logic (`kimsett_ctrl`). It is built with Verilator 5 (`--timing`) and runs event by event. Between reference edges, feedback edges and pump changes, the loop filter's two state equations are solved in closed form, and the oscillator phase is integrated in closed form with its frequency linearised around the vctrl of the last event. A 200 µs temperature ramp takes about one CPU-second.

Every number comes from a parameter file that the model bench (`benches/model.py`) writes from its own transistor runs at the corner. The model reads the file at time zero. A missing, repeated, unknown or non-finite entry stops it with `$fatal`, and so does any lookup outside the span that its bench measured.

## Blocks

| Module | Equations |
|---|---|
| `kimsett_pfd_model` | UP rises on the reference edge and DN on the feedback edge. The second edge resets both at once. |
| `kimsett_pump_model` | While one branch is on it drives Icp_up(vctrl) or −Icp_dn(vctrl) of the trim state that the thermometer code selects, looked up again whenever vctrl may have moved 10 mV. At reset a charge kick brings the cycle's charge to Icp·(Δt − offset) outside the dead zone and to zero inside it. The vctrl leakage is added at every change. |
| `kimsett_filter_model` | C2·dvctrl/dt = I − (vctrl − vint)/R and C1·dvint/dt = (vctrl − vint)/R, solved in closed form. Precharge holds both nodes at the measured mid-window level. |
| `kimsett_oscillator_model` | Phase in ring cycles, integrating f(band, vctrl, T) = F(band, T)·S(band, vctrl, T). log F and log S are interpolated linearly in temperature between −40 and 105 °C, and log S linearly in band position between the two nearest shape bands. |
| `kimsett_divider_model` | The feedback edge rises one divider delay after the phase reaches the next multiple of N (6 + div_sel) and stays high for 1 ns. |
| `kimsett_comparator_model` | On each reference edge vint is compared with the measured trip points (full or inner window), moved by the window code in ladder taps. The outputs change one comparator delay later. |
| `kimsett_band_bias_model` | Each thermometer unit follows the hop ramp measured in its own direction from its code change, delay included. A unit that turns back before its ramp ends starts the other direction's ramp from where it stands. With slew_bypass high it switches at once. A fractional band position interpolates log F between codes. |

## Parameters

Each line holds a name and its values. A table carries its own grid, whose first and last points are the span that was measured.

| Name | Values | Source in the model bench |
|---|---|---|
| vdd_v, temp_cold_c, temp_hot_c | one each | corner supply, ends of the temperature range |
| pump_trim_band | one a trim state | the first band of each trim state of the pump, from band 0, read from the trim switches in the band bias's netlist |
| pump_vctrl_v, pump_up_a, pump_down_a | table, one row a trim state | DC sweep of the band bias, pump and loop filter, from 30 mV below ground to 30 mV above vdd, with the band bias in the first band of each trim state, scaled by the pump's gain into the loop filter (below) |
| pump_offset_s, dead_zone_s | one each | charge per cycle of the phase detector and pump at seven offsets, mid-window, into the loop filter |
| vctrl_leakage_cold_a, vctrl_leakage_hot_a | one each | the same sweep with both branches off, at −40 and 105 °C |
| band_cold_hz, band_hot_hz | 32 each | held oscillator runs of every band at mid-window, slew_bypass low |
| shape_band | three | the shape bands 0, 16 and 31 |
| shape_vctrl_v, shape_cold, shape_hot | table, one row a shape band | each shape band against vctrl, relative to its own mid-window frequency. Band 16 is run over the whole grid, bands 0 and 31 from 0.28 to 0.75 of vdd, and beyond that their rows follow band 16's slope in log f |
| divider_delay_s | one | phase 0 to fb in the transistor divider run at ratio 8 |
| window_high_v, window_low_v, inner_high_v, inner_low_v | one each | comparator trip points from staircases of vint, 1 mV steps |
| window_step_v, comparator_delay_s, precharge_v | one each | one ladder tap (vdd/28), clock to output, the buffered mid-window level |
| loop_r_ohm, loop_c1_f, loop_c2_f | one each | 7 kΩ, 10.8 pF and 0.23 pF at the corner's res_scale and cap_scale |
| hop_up_time_s, hop_up_share, hop_up_delay_s, hop_up_rise_s | table and one each | ring current of a slewed hop from band 14 to 15 on the band_hop bench's deck, with the ring's measured load line at the corner, as the share of the step against time from the code change, with the 10 % time and the 10–90 % time |
| hop_down_time_s, hop_down_share, hop_down_delay_s, hop_down_rise_s | table and one each | the hop back down from band 15 to 14 in the same run |
| vctrl_span_v | two | the span in which both the pump and the oscillator were measured |

The loop bench writes a smaller step set for its step responses in lock. It holds the pump, leakage, divider and loop filter entries above, measured as the model bench measures them, and the locked band in place of the oscillator tables. Its pump tables are a single row, measured with the band bias in the locked band, and it has no pump_trim_band. A file that holds step_band is read as a step set, and an entry of the other set stops the model. In a step set vctrl_span_v is the pump table's span, and the ring's own table limits it further.

| Name | Values | Source in the loop bench |
|---|---|---|
| step_band | one | the band that the settling run locked in |
| step_temp_c | one | the corner's temperature, the only one at which the ring may be asked |
| step_vctrl_v, step_frequency_hz | table | held oscillator runs of that band, slew_bypass low, at the window edges and 25 mV either side of the settled vctrl, scaled to the frequency at which the transistor ring starts the step runs (at most 1 %), because the loop's band bias keeps part of its bypassed state for microseconds after the search |

## Benches

The model bench prints bw_min_mhz, bw_max_mhz and pm_min_deg from the loop's transfer function with the same equations, half a reference period of sampling delay included. The phase margin is read from the phase unwrapped from −180° at low frequency. It takes every divide ratio, every band that reaches N·400 MHz inside the window at any temperature on a 5 °C grid, and R and C each at 0.8 and 1.2 of nominal, and it prints the case behind each figure and the spread of Icp·Kvco/N over all cases. The cases that set the three figures are then measured in a confirming pass of at most four passes. Each case's band is run at its resistor extreme on the shape grid around its lock at both temperature ends, and then at the case's own temperature 5 mV either side of its lock, in held runs of 10 ns whose rising edges are fitted by least squares. The lock and Kvco come from the straight line through that pair, which holds a lock up to 10 mV from its centre, because the grid's lock, which mixes the two temperature ends, can miss by about 6 mV at the temperatures between them. The pump's charge per cycle into the loop filter is run at the same case (its band, lock vctrl, R, C and temperature) at four offsets, and the mean of its up and down slopes over the DC current of the pump tables there is that case's pump gain into the filter. A figure stands on a measured case only when both runs hold it. interpolated_cases counts the cases that set a figure and are still not measured when the pass ends, and the bench prints each row's pump gain (bw_min_pump_gain, bw_max_pump_gain, pm_min_pump_gain), their spread (pump_gain_min, pump_gain_max) and the corner's own (pump_gain_corner). The other cases only rank the candidates. They take the pump gain interpolated in temperature between the charge runs at the same R and C, and a case of a measured band takes the Kvco correction of its measured neighbour, so that a measured case does not hand its row to a neighbour whose correction is still missing. The pass may run 96 oscillator points and 12 charge runs, enough for three cases in each of four passes: two move a case onto a measured band and measure it, and two more follow a row that a pair hands on, when the pair shows its case's lock outside the window and the case drops out. Bands 0, 6, 12, 18, 24 and 31 are run at mid-window at each temperature end and resistor extreme, and the other bands come from a cubic in log frequency against the log of the reference fins that feed the ring at that band. The bench prints the fit's error at the bands that it leaves out (16 at every extreme, 8 and 24 at the corner's own resistance) and stops above 0.1 %. The shape bands are run at each resistor extreme. Bands 8 and 24 are run across the window at the corner's own resistance and compared with the interpolated shape. shape_error_pct is the worst error of the frequency and shape_tuning_error_pct the worst error of the tuning from mid-window, as a share of that tuning. ramp_peak_error_ps and ramp_lol_count come from the model with the logic, locked at −40 °C and heated to 105 °C in 200 µs with tracking on, at every divide ratio. cooling_peak_error_ps and cooling_lol_count come from the same runs locked at 105 °C and cooled to −40 °C, where the hops go down. The ramp scenario takes its ends from `+ramp_from` and `+ramp_to`, −40 and 105 °C unless given. lock_time_us runs from reset release to the locked output, search included. It is the slowest of the locks at every divide ratio and at both ends of the temperature range, and the bench prints that case. settled_peak_error_ps and settled_mean_error_ps are the worst of the same runs over the 2 µs after lock. The testbench drives APB as software would: DIVIDE, then CTRL.enable (and track_enable for the ramp), then STATUS is polled.

The step scenario (`+scenario=step`) needs a step set. It forces the band through BAND with the ring off, stops the free-running reference, gives the loop filter the vctrl and vint of `+vctrl` and `+vint`, and enables the ring. The reference is then driven edge by edge, each edge leading the fb edge by `+offset_ps` until edge `+edge`, from which it comes 50 ps earlier (`+step=phase`) or runs 0.25 % faster (`+step=frequency`). Every reference and fb edge is printed in picoseconds. The loop bench compares these edges with those of the whole transistor loop started in the same state.

`make model-test` runs the model without the logic on `tests/cases/model_round.txt`. `make model-hop-test`, which it runs first, checks that the band bias model follows the up table on a hop up, the down table on a hop down, turns a hop back from where it stands and switches at once in bypass. The model test then checks the ring gain of bands 0, 8, 24 and 31, each with its own shape, the up current of a second pump in band 16 and in band 24, which the round file trims by 25 %, the settled phase error against the offset and leakage, a 100 ps reference phase step and a 0.5 % frequency step, and that each bad parameter file in `tests/cases/` stops the model. `make model-step-test`, which it runs first, builds the model with the logic and checks the step scenario on `tests/cases/model_step_round.txt` against the second-order loop of the same gain: the offset before the step, where each step is applied, the overshoot, settling time and peak within 15 %, and that another band or a full set stops it. `make model_params` runs the model bench at tt, ss and ff and keeps each corner's parameter file in `model/params/` for the logic bench. `make model_plot` draws lock from reset and the temperature ramp from a model bench run at ss. The lock it draws is the slowest of that run's locks.

## Limits

The pump's charge per cycle is measured twice, into vctrl held by a source and into the loop filter with vctrl free. Into the filter vctrl steps by the pulse's charge over the shunt capacitor, the steering node follows it and hands its share to the idle branch when the pulse ends, and the charge per ps of offset comes out about 5 % under the held figure, which matches the DC current. Every pump current table is scaled by the ratio of the two slopes, and the file's title line gives it. The loop cases of the model bench take the unscaled DC tables instead, with the gain measured at each row's case (Benches). The reset pulse of the phase detector is not modelled as a pulse. Its effect on the charge is carried by the measured offset. The pump tables and the hop ramps are measured at the corner's temperature only, and the bands are measured with slew_bypass low, so the search runs about 0.3 % slow (ring bench note on the bypass shift). Window codes other than 0 move the measured trip points by whole ideal ladder taps. Below 0.28 and above 0.75 of vdd, at least 50 mV outside the window, the shapes of bands 0 and 31 follow band 16's slope in log f, so only transients that leave the window see a shape that was not run there. The ring starts at zero phase when enable rises, and the band bias's settling after enable is not modelled.
