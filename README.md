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

All figures are from schematic runs with the kit's BSIM-CMG models, every net loaded with 0.15 fF of wire. Each names the run that made it. Rows not yet met, and parts not yet built, are listed in `signoff/pending`, which CI prints.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Lowest frequency, lowest band at VL | ≤ 2.4 GHz | 2.28 GHz worst (ff, 105 °C) | ring bench, `signoff sim signoff/kimsett.toml ring`, every corner at −40 and 105 °C |
| Highest frequency, highest band at VH | ≥ 3.6 GHz | 3.88 GHz worst (ss, 105 °C) | ring bench, as above |
| Largest band step | ≤ 8 % | 5.28 % worst (ss, −40 °C) | ring bench, as above |
| Smallest band overlap | ≥ 30 % of a step | 60.1 % worst (tt, 105 °C) | ring bench, as above |
| Ring start-up from the latched state | oscillates (project row, ≥ 2 GHz) | 2.96 GHz worst (ss, 105 °C) | ring_startup bench, every corner at −40 and 105 °C |
| Lock on transistors at tt | locked | not measured | loop bench; the run does not finish within its 30-minute limit, and in the last clean-clone run it aborted at 65 ns (see below) |
| Closing-stage hop on transistors at tt | ≥ 1 hop | not measured in a bench run | loop bench; the scratch run below made no hop |
| Loop settling on transistors at tt | | settles in band 16 in about 250 ns, fb at 400.00 MHz | scratch run of the loop deck to 600 ns (below) |
| Static phase offset at tt (fb after ref) | ≤ 15 ps | +1.9 to +2.2 ps over the last 100 ns, not in declared lock | scratch run to 600 ns |
| Supply power at tt, 3.2 GHz, eight 10 fF loads | ≤ 20 mW | 2.08 mW over the last 50 ns | scratch run to 600 ns |
| Hop ramp, 10–90 % and peak slope against a linear 4 µs ramp | ≥ 3 µs, ≤ 1.3 | 4.48 µs and 0.91 up, 4.20 µs and 0.93 down (tt) | band bias with a 0.41 V source in place of the ring, not the committed band_hop bench |

![Tuning curves at tt](doc/plots/tuning_tt.png)

The tuning curves at tt show every band from VL to VH at both ends of the temperature range (ring bench, schematic). At −40 °C the fine path is not linear across the window. At ss −40 °C the lower half of the window moves the frequency by about 9 % and the upper half by about 3 %, so Kvco, and with it the loop gain, varies by about three times across the window when cold. The ring rows still hold, but the model's bandwidth and phase-margin rows will have to cover it.

The first loop run on transistors is too slow for CI. The whole deck holds about 830 BSIM-CMG devices, ngspice needs time steps of about 2.6 ps on it, and a simulated nanosecond costs 6.7 CPU-seconds at tt (a 10 ns run of the loop deck). Lock needs at least 450 reference cycles (the closing stage waits 160 cycles before and after its step, then two lock windows of 64), so one run at tt would take over two CPU-hours. The loop rows therefore cannot stay one transistor run a corner (under 30 minutes), and the specification's two-run form will be needed at ss and ff. At tt the whole run must still be brought under CI's budget, by fewer devices and longer steps, before lock_typical can be met.

![Loop transient at tt](doc/plots/loop_tt.png)

The loop deck was run once outside sign-off at tt, with its stop time cut to 600 ns (72 CPU-minutes), to see the loop on transistors. The loop settled in its preset band 16 within about 250 ns, with vint at 0.384 V inside the window, so the comparators saw nothing to correct and the closing stage made no hop. Lock is not declared by 600 ns, because the closing stage waits 160 cycles and the lock detector needs two windows of 64 after it (about 0.72 µs at the earliest). The preset should have missed 3.2 GHz: it was chosen from runs with slew_bypass low, while the closing stage holds it high, and the bands run about 1 % faster that way (3.200 GHz against 3.169 GHz for band 16 at VH). The loop bench now measures the bands with slew_bypass high and presets band 15 at tt. In the last clean-clone CI run that loop run aborted at 65 ns with "timestep too small", on a NaN of the kind described in the design notes, so the loop deck still has a stiff node to find.

## Getting started

Two commands set up and run everything on a machine with the tools below:

```
make loop     # the main job: the whole transistor loop at the typical corner
make check    # installs the Python packages, builds the logic, runs the tests and sign-off
```

`make check` is the command that CI runs (`.ci/run`). On a clean clone with eight cores it took 41 minutes and ended SIGNOFF OPEN: the ring, ring_startup and lock checks pass, and every other row is on the pending list. Most of that time is the loop bench running into its 30-minute limit at each corner. It runs the unit tests of the measurement code and the logic, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR.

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
| `benches/` | Bench scripts and decks: `ring.py`, `loop.py`, `band_hop.py`, `ring_startup.sp`, `band_logic.inc` |
| `kimsett/` | Deck builders, the ngspice runner and the measurement code |
| `tests/` | Tests of the measurement code and the runner (pytest) and the logic testbench (Icarus) |
| `signoff/` | `kimsett.toml`, the locked `kimsett.limits.toml` and the pending list |
| `doc/` | Design review and design notes |

## Benches

| Bench | Make target | Prints |
|---|---|---|
| ring | `make ring` | f_low_ghz, f_high_ghz, step_max_pct, overlap_min_pct, from every band at VL, the window centre and VH, started from the band bias's own operating point |
| ring_startup | `make ring_startup` | startup_f_ghz, from the latched state with alternating levels |
| loop | `make loop` | preset_band, locked, lock_time_ns, band_hops, final_band, static_phase_error_ps, power_mw, ref_spur_dbc, kvco_ghz_per_v, cpu_minutes |
| band_hop | `make band_hop` | hop_rise_us, hop_slope_ratio, hop_fall_us, hop_fall_slope_ratio, bypass_switch_ns |

The loop bench finds the band for 3.2 GHz with short oscillator runs of its own, presets the highest band that misses 3.2 GHz at the top of the window by a quarter step, sets vctrl and vint to mid-window and leads the feedback by 100 ps with the reference. The logic starts in the closing stage, so the comparators and the logic must make an unslewed hop before lock. The reference enters through 100 Ω with 20 ps edges, and every phase drives 10 fF.

The band_hop bench runs the band bias on the real ring for 17.8 µs. Its run was estimated at 3.5 to 9 CPU-hours and has not been made. The hop figures in the table come from a shorter run of the band bias with a voltage source in place of the ring.

## Simulation set-up

The band bias has no operating point that ngspice finds with the whole oscillator attached. Every oscillator and loop deck therefore starts from the band bias's own operating point (with vring held at 0.41 V), taken as initial conditions with `uic`. `rshunt=1e10` puts 10 GΩ from every node to ground, which adds at most 50 pA to any node and lets that operating point converge. `xtrtol=7` keeps ngspice from cutting the truncation tolerance to 1 when XSPICE devices are present, which doubled the loop's run time. The loop deck also sets `chgtol=1e-16`, because trapezoidal steps otherwise ring on nodes with little charge until the BSIM-CMG model returns NaN. The design notes record how each of these was found.
