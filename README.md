# Kimsett

Kimsett is a 3.2 GHz clock PLL for the DDR PHY of a memory controller, designed on the ASAP7 predictive FinFET kit at 0.7 V ±5 % from −40 to 105 °C. It multiplies a 400 MHz reference by 6 to 9 and delivers eight ring phases 45° apart, so that the PHY can place its write clock and DQS on quarter cycles. The oscillator range is split into 32 bands. A window on the loop-filter voltage selects the band, by a search at start-up and by single-code hops while the die warms, and a tracking hop ramps its unit current over about 4 µs so that the loop follows it as a frequency ramp.

Every analog block is a hand-written SPICE subcircuit on the kit's transistors, and the band logic is synthesisable SystemVerilog that acts in the transistor runs through ngspice's d_cosim.

## Block diagram

```
 ref ─►┌────────────┐ refclk ┌─────┐ up/dn ┌──────────────┐ vctrl ┌─────────────┐
       │ ref_buffer │───────►│ pfd │──────►│ charge_pump  │──────►│ loop_filter │
       └────────────┘        └─────┘       │ + cp_buffer  │       └──────┬──────┘
                                ▲ fb       └──────▲───────┘              │ vint
                                │                 │ icp                  ▼
 ┌─────────┐ clock  ┌───────────────┐ ph0..7 ┌────┴──────┐ vring ┌───────────────────┐ comp_hi/lo ┌───────────┐
 │ divider │◄───────│ output_buffer │◄───────│   ring    │◄──────│ band_bias         │            │ window_   │
 │ 2/3 x3  │  aux0  │      x8       │        └───────────┘       │ beta reference,   │            │ comparator│
 └────┬────┘        └───────────────┘                            │ J_ref, V-to-I,    │            └─────┬─────┘
      │ fb                                                        │ 31 units + ramp   │◄── th[30:0] ──┐  │
      └──────────────────────────────────────────────────────────►└───────────────────┘   slew_bypass │  │
                                                                   band logic (kimsett_ctrl, RTL) ◄────┴──┘
```

## Results

All figures are from schematic runs with the kit's BSIM-CMG models, every net loaded with 0.15 fF of wire, except that the loop's settling run replaces the ring, its output buffers and the divider by a model fitted at the corner. Each figure names the run that made it. The ring and loop figures are from the clean-clone CI run of the committed benches, and `signoff sim` runs of the same benches at each corner printed the same figures. Rows not yet met, and parts not yet built, are listed in `signoff/pending`, which CI prints.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Lowest frequency, lowest band at VL | ≤ 2.4 GHz | 2.355 GHz worst (ff, 105 °C) | ring bench, `signoff sim signoff/kimsett.toml ring`, every corner at −40 and 105 °C |
| Highest frequency, highest band at VH | ≥ 3.6 GHz | 3.914 GHz worst (ss, 105 °C) | ring bench, as above |
| Largest band step | ≤ 8 % | 3.44 % worst (ff, −40 °C) | ring bench, as above |
| Smallest band overlap | ≥ 30 % of a step | 54.4 % worst (ss, 105 °C) | ring bench, as above |
| Ring start-up from the latched state | oscillates (project row, ≥ 2 GHz) | 2.96 GHz worst (ss, 105 °C) | ring_startup bench, every corner at −40 and 105 °C |
| Lock at tt, two-run form | locked | locked: the settling run locks at 1.12 µs and holds 100 ns, the transistor run counts 8 ring cycles in each of its 9 feedback periods and corrects the offset both ways | loop bench: settling run (fitted ring and divider) and transistor run |
| Lock at ss and ff, two-run form | locked | locked at ss and at ff, as at tt | loop bench, as above |
| Closing-stage hop in the settling run | ≥ 1 hop | 1 at tt (band 15 to 16), ss (22 to 23) and ff (9 to 10) | loop bench, settling run |
| Static phase error, transistor run | ≤ 15 ps | 1.36 ps at tt, 0.95 ps at ss, 0.36 ps at ff (offset at zero charge per cycle) | loop bench, transistor run |
| Supply power at tt, 3.2 GHz, eight 10 fF loads | ≤ 20 mW | 2.07 mW over the last four cycles | loop bench, transistor run at tt |
| Reference spur (stretch) | ≤ −35 dBc | −50.6 dBc at tt, −53.0 dBc at ss, −44.8 dBc at ff, from the vctrl ripple over four cycles and Kvco | loop bench, transistor run |
| Hop ramp, 10–90 % and peak slope against a linear 4 µs ramp | ≥ 3 µs, ≤ 1.3 | 4.48 µs and 0.91 up, 4.20 µs and 0.93 down (tt) | band bias with a 0.41 V source in place of the ring, not the committed band_hop bench |

![Tuning curves at tt](doc/plots/tuning_tt.png)

The tuning curves at tt show every band from VL to VH at both ends of the temperature range (ring bench, schematic). The median band moves by 2.6 % over the lower half of the window and 2.5 % over the upper half at −40 °C, and by 2.1 % and 2.2 % at 105 °C, at every corner. Runs that started with `uic` had read the lower half as 9 % and the upper as 3 % at ss −40 °C; that was the start-up kick that the design notes describe, not the fine path.

The whole loop on transistors is too slow for one run a corner: about 830 BSIM-CMG devices at steps of about 2.6 ps cost 6.7 CPU-seconds a simulated ns at tt, and declared lock needs about 1.1 µs. The loop bench therefore uses the specification's two-run form at every corner, tt included. The settling run keeps every block as transistors except the ring, its output buffers and the divider, which are replaced by a model fitted to the bench's own oscillator and divider runs at that corner. The logic acts in it through d_cosim, makes the closing stage's unslewed hop and declares lock. The transistor run then starts the whole loop on transistors from the settling run's band, vctrl, vint and band-bias state, with the ring, divider and phase detector running (Simulation set-up), and runs ten reference cycles, with refclk 30 ps early for the first half and 30 ps late for the second. The reference source is placed by the reference buffer's delay, which the bench measures in the settling run's probe (21 ps at tt). It must show eight ring cycles in every feedback period and a charge into the loop filter of the sign that reduces the offset. The offset at which that charge crosses zero is the static phase error. `locked` is 1 only when both runs show their part.

![Settling run at tt](doc/plots/loop_tt.png)

The settling run at tt starts in band 15 with vctrl at mid-window. vint climbs above VH to about 0.50 V (vctrl to 0.57 V), the comparators see vint above the window when the closing stage's 160-cycle wait ends, and the logic steps to band 16 at 0.40 µs. vint returns into the window, the search ends at 0.80 µs, and lock is declared at 1.12 µs. The run then holds lock for 100 ns more. ss behaves the same way from band 22 to 23, and ff from band 9 to 10, each locking at 1.12 µs.

In the transistor run at tt the ring on transistors runs at 3.2007 GHz before the first fb edge, against 3.2000 GHz for the fitted ring at the end of the settling run (+0.02 %; +0.09 % at ss, +0.06 % at ff). Every feedback period holds eight ring cycles. With refclk early, fb trails it by 31.6 ps in the first cycle and 20.5 ps in the fourth, as the loop pulls fb in; with refclk late, fb leads by 41.7 ps and then 31.5 ps. The charge into the filter in each cycle follows the offset at 58.4 µA (47.4 µA at ss, 82.6 µA at ff), near the pump current, with the sign that reduces it, and crosses zero at +1.36 ps, the static phase error. Runs that started with `uic` had handed over a ring about 2 % slow, and their offsets never changed sign; the design notes give the cause.

The settling run is the costly part of the bench: 24.0 CPU-minutes at tt, 23.1 at ss and 27.2 at ff for 1.23 µs, with its 2.5 ns probe, in the clean-clone CI run. The kit's models need a 10 ps step limit, `chgtol=1e-16` and 2 fF from every node to ground (`cshunt=2e-15`) for it to run through at every corner (design notes). The transistor run carries no shunt capacitance and took 6.3 CPU-minutes at tt. With the oscillator runs the bench came to 32.6 CPU-minutes at tt, 29.7 at ss and 36.0 at ff in that run, with eight benches sharing the machine (30.5, 27.9 and 32.2 with four), over the 30-minute aim at tt and ff, so its time-out is 50 minutes. The whole loop on transistors in one run would take over two CPU-hours a corner, so the loop rows stay in the two-run form at every corner.

## Getting started

Two commands set up and run everything on a machine with the tools below:

```
make loop     # the main job: the loop bench at the typical corner (settling run, then the loop in lock on transistors)
make check    # installs the Python packages, builds the logic, runs the tests and sign-off
```

`make check` is the command that CI runs (`.ci/run`). It runs the unit tests of the measurement code and the logic, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR. On a clean clone with eight cores it took 49 minutes and ended SIGNOFF OPEN. The ring, ring_startup, lock_typical, lock_corners, band_hop_in_loop, static_phase_error and power rows are met, the stretch reference_spur row too, and every other row is on the pending list.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with OSDI | Transistor simulation, and d_cosim for the logic |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG models (`models/osdi/bsimcmg.osdi`, `models/ngspice/7nm_*.pm`) |
| Icarus Verilog 13 | The logic in d_cosim and its testbench |
| Python 3 with numpy, scipy, pytest | Bench scripts and measurement code (installed by `.ci/deps`) |

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One block a file. Leaf blocks are cells of the sign-off configuration; `kimsett.sp` joins them. |
| `rtl/` | Band logic: closing stage of the search, tracking hops, lock detector, synchronizers and the d_cosim wrapper |
| `benches/` | Bench scripts and decks: `ring.py`, `loop.py` with `loop_settling.sp` and `loop_transistor.sp`, `band_hop.py`, `ring_startup.sp`, `band_logic.inc` |
| `kimsett/` | Deck builders, the ngspice runner and the measurement code |
| `tests/` | Tests of the measurement code and the runner (pytest) and the logic testbench (Icarus) |
| `signoff/` | `kimsett.toml`, the locked `kimsett.limits.toml` and the pending list |
| `doc/` | Design review and design notes |

## Benches

| Bench | Make target | Prints |
|---|---|---|
| ring | `make ring` | f_low_ghz, f_high_ghz, step_max_pct, overlap_min_pct, from every band at VL, the window centre and VH, each run started from a held state (see Simulation set-up) |
| ring_startup | `make ring_startup` | startup_f_ghz, from the latched state with alternating levels |
| loop | `make loop` | preset_band, settling_locked, lock_time_ns, band_hops, final_band, transistor_counts_ok, transistor_corrects, locked, static_phase_offset_ps, static_phase_error_ps, power_mw, ref_spur_dbc, kvco_ghz_per_v, and the CPU minutes of each run |
| band_hop | `make band_hop` | hop_rise_us, hop_slope_ratio, hop_fall_us, hop_fall_slope_ratio, bypass_switch_ns |

The loop bench finds the band for 3.2 GHz with short oscillator runs of its own, with slew_bypass high as the closing stage holds it, and presets the highest band that misses 3.2 GHz at the top of the window by a quarter step. The same runs, one more with the transistor divider on phase 0, fit the settling run's ring and divider. The ring draws a current that is a straight line in vring, and its frequency is a quadratic in log-log of that current. The divider divides the ring's phase by 8 after the measured delay and drives fb through its own output inverter. The fit must meet every oscillator run within 0.3 %, and the settling run fails if it draws a current outside the span that those runs measured. The settling run starts with vctrl and vint at mid-window and the first fb edge about 1.1 ns in, and the logic resets to the preset band and starts in the closing stage. A 2.5 ns probe of the same deck, whose one reference edge comes after that fb edge, gives the edge's time and the reference buffer's delay, and the settling run's reference is placed 100 ps ahead of the edge by them; the bench fails if the lead it then measures is more than 20 ps off. The reference enters through 100 Ω with 20 ps edges, every phase drives 10 fF, and each logic input is an inverter. The decks are `benches/loop_settling.sp` and `benches/loop_transistor.sp`, which the script fills with the corner's values and start state.

The band_hop bench runs the band bias on the real ring for 17.8 µs. Its run was estimated at 3.5 to 9 CPU-hours and has not been made. The hop figures in the table come from a shorter run of the band bias with a voltage source in place of the ring.

## Simulation set-up

The band bias has no operating point that ngspice finds with the whole oscillator attached, so each deck starts from initial conditions. Under `uic` the models' internal drain and source nodes start at zero, and the first step kicks the band bias's 2 µs reference filter, which leaves the ring current about 3 % low for microseconds (design notes). The oscillator decks and the loop's transistor run therefore start in two steps. A start run goes from the band bias's own operating point (with vring held at 0.41 V) with `uic` and gives the running state of the ring, buffers, divider and phase detector. The run that is measured then starts from that state, with the band bias, vctrl and vint taken from a settled state (the band bias's operating point, or the end of the settling run), as `.ic` without `uic`, so its operating point holds every node and solves the internal ones with them. The settling run still starts with `uic`: its band bias carries the decaying kick, and the transistor run takes over that state. `rshunt=1e10` puts 10 GΩ from every node to ground, which adds at most 50 pA to any node and lets that operating point converge. `xtrtol=7` keeps ngspice from cutting the truncation tolerance to 1 when XSPICE devices are present, which doubled the loop's run time. The loop decks also set `chgtol=1e-16`, and the settling run `cshunt=2e-15`, because the solver otherwise stops with "timestep too small" at the edges of the phase detector flops and the comparators. The design notes record how each of these was found.
