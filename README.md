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

All figures are schematic runs with the kit's BSIM-CMG models, every net loaded with 0.15 fF of wire, except where the run is named as the model. Each row names its run. "CI run" is the clean-clone `.ci/run` on commit 82427db (CI time, below); the run on a55b7b8, with the same circuits and benches, gave the same figures for every row. "sim" names a `signoff sim` run of one bench on the commit given. Rows not yet met, and parts not yet built, are listed in `signoff/pending`, which CI prints.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Lowest frequency, lowest band at VL | ≤ 2.4 GHz | 2.365 GHz worst (ff, 105 °C) | ring bench, CI run, every corner at −40 and 105 °C |
| Highest frequency, highest band at VH | ≥ 3.6 GHz | 3.933 GHz worst (ss, 105 °C) | ring bench, CI run |
| Largest band step | ≤ 8 % | 3.44 % worst (ff, −40 °C) | ring bench, CI run |
| Smallest band overlap | ≥ 30 % of a step | 53.0 % worst (ss, 105 °C) | ring bench, CI run |
| Kvco ratio across the window (project row) | ≤ 1.5 | 1.10 worst (ff, 105 °C) | ring bench, CI run |
| Band shift with slew_bypass high (project row) | ≤ 0.3 % | 0.099 % worst (ff, 105 °C), 0.23 to 0.49 % before the J_ref filter change | ring bench, CI run |
| Ring start-up from the latched state, enable high (project row) | ≥ 2 GHz | 2.96 GHz worst (ss, 105 °C) | ring_startup bench, CI run |
| Band 0 after the chip's enable sequence (project rows) | ≥ 1.2 GHz, and within 0.5 % of a held run of band 0 | 1.48 GHz worst (ss, −40 °C), within 0.280 % worst (ss, 105 °C; 0.116 % with the 12-device units) | ring_enable bench, CI run, every corner at −40 and 105 °C |
| Quadrature spacing under mismatch, worst of 20 seeds, untrimmed | ≤ 4 ps | 1.28 ps at tt, 1.61 ps at ss, 1.07 ps at ff (worst 45° spacing 1.44, 1.78 and 1.13 ps) | ring_mismatch bench, CI run |
| Random jitter, 10 kHz to 200 MHz (estimate from sensitivities and device noise) | ≤ 4 ps | 2.12 ps at tt, 2.40 at ss, 1.98 at ff (2.06, 2.35 and 1.91 ps without the 0.5 ps allowance for the divider, phase detector and buffers) | noise bench, charge-kick sensitivities and .noise, CI run |
| Jitter from 10 mV of supply ripple at 100 MHz (stretch) | ≤ 3 ps | missed: 10.4 ps at tt, 16.2 at ss, 6.8 at ff | noise bench, CI run |
| Static offset under mismatch, mean plus 3σ of 20 seeds (project row) | ≤ 15 ps | 10.76 ps at tt, 12.51 ps at ss, 10.27 ps at ff, worst seed 7.56 ps (ss) | pump_mismatch bench, CI run |
| Divider counts at the ring's top frequency, ratios 6 to 9 (project rows) | every ratio right, margin ≥ 25 % | right at every corner, margin at least 200 % (the search stops at three times the top frequency) | divider bench, CI run |
| Hop ramp up: 10–90 % time, peak slope against a linear 4 µs ramp, delay (project rows) | ≥ 3 µs, ≤ 1.3, ≤ 0.5 µs | 10–90 % time 6.07 µs at tt, 9.58 µs at ss, 3.58 µs at ff, against the specification's "about 4 µs" (below the table); slope worst 1.20 (ff); delay worst 0.043 µs (ss), 0.30 µs at ss, −40 °C | band_hop bench, CI run; the 10–90 % times from the CI run on 7bec74e; the ss −40 °C figure from a sim on 8159e54 |
| Hop ramp down, same measures (project rows) | ≥ 3 µs, ≤ 1.3, ≤ 0.5 µs | 10–90 % time 6.55 µs at tt, 9.24 µs at ss, 4.17 µs at ff, against "about 4 µs"; slope and delay worst 0.95 and 0.32 µs (ff); 3.77 µs and 1.04 at ff, 105 °C, 0.40 µs at tt, −40 °C | band_hop bench, CI run; the 10–90 % times from the CI run on 7bec74e; the 105 °C and −40 °C figures from sims on 3bb6197 |
| Lock at tt, two-run form | locked | locked: the settling run steps once from the preset band 15 to 16, locks at 1.124 µs, three lock-detector windows inside its 1.604 µs cut-off, and holds three windows with count errors of 0, and the transistor run from the bench's lock state (band 16, 0.0008 % from 3.2 GHz) counts 8 ring cycles in each of its 9 feedback periods and corrects the offset both ways | loop bench, CI run |
| Lock at ss and ff, two-run form | locked | locked at ss (band 22 to 23 in one step, preset margins 27.2 and 91.8 mV) and ff (band 9 to 10, 102.3 and 32.4 mV), both at 1.124 µs with three windows to spare, and held three windows | loop bench, CI run |
| One closing step, and room before the settling run's cut-off (project rows) | 1 step, ≥ 2 lock windows | 1 step and 3.00 windows at every corner | loop bench, CI run |
| Static phase error, transistor run | ≤ 15 ps | 0.36 ps at tt, 0.48 ps at ss, 0.06 ps at ff | loop bench, transistor run, CI run |
| Supply power at tt, 3.2 GHz, eight 10 fF loads | ≤ 20 mW | 2.04 mW (1.86 at ss, 2.32 at ff) | loop bench, transistor run, CI run |
| Reference spur (stretch) | ≤ −35 dBc | −49.2 dBc at tt, −53.5 at ss, −45.1 at ff | loop bench, transistor run, CI run |
| Agreement with the model on a reference phase step | ≤ 20 % | 2.97 % at tt, 4.71 % at ss, 3.88 % at ff (overshoot 8.49 ps on transistors against 8.34 ps in the model at tt, settling 138.1 against 134.0 ns; 3.46, 4.56 and 4.54 % against the model started with the transistors' drift) | loop bench, step runs from the bench's lock state against the model started from the same lock state, CI run |
| Agreement with the model on a reference frequency step | ≤ 20 % | 1.32 % at tt, 1.78 % at ss, 0.45 % at ff (peak 40.8 ps on transistors against 41.0 ps in the model at tt, settling over four fb periods 129.3 against 131.0 ns; 1.20, 2.15 and 0.32 % against the model with the transistors' drift) | loop bench, CI run |
| Whole loop on transistors to lock at tt (outside CI) | — | locked at 1.124 µs after one hop (preset band 15 to 16, margins 62.8 and 64.5 mV) and held 102 ns, with vctrl at 0.3834 V, vint at 0.3833 V and a mean offset of +0.47 ps over the hold (fb late), 158.9 CPU-minutes for 1.226 µs (7.8 CPU-seconds a simulated ns), 179 minutes of wall time | `make loop_full` on a62aab9, whose circuits are those of the CI run, one core, with the transistor run's options (2 ps step limit, KLU, no shunt capacitance), beside model bench sims and the CI runs; make exited 0 |
| Closed-loop bandwidth, lowest | ≥ 7 MHz | 8.55 MHz at tt, 7.19 MHz at ss (N = 9, band 21, 105 °C, R ×0.8, C ×1.2), 8.57 MHz at ff | model bench, each row's case measured at its own lock and with its own charge run (Loop-gain rows, below), CI run |
| Closed-loop bandwidth, highest | ≤ 14 MHz | 11.62 MHz at tt, 11.39 at ss, 12.67 at ff (N = 8, band 19, −40 °C, R ×1.2, C ×0.8) | model bench, CI run |
| Phase margin | ≥ 50° | 57.6° at tt, 54.3° at ss (N = 9, band 21, 105 °C, R and C ×0.8), 57.7° at ff | model bench, CI run |
| Temperature ramp −40 to 105 °C in 200 µs, peak phase error | ≤ 50 ps | 10.2 ps at tt, 9.7 ps at ss, 8.7 ps at ff | model bench, CI run |
| Cooling ramp 105 to −40 °C in 200 µs, peak phase error (project row) | ≤ 50 ps | 9.5 ps at tt, 15.7 ps at ss, 10.4 ps at ff | model bench, CI run |
| Loss-of-lock events in either ramp | 0 | 0 at every corner | model bench, CI run |
| Lock time from reset release at ss, search included, slowest over every ratio and both temperature ends | ≤ 3 µs | 2.24 µs (2.24 µs at tt and ff) | model bench, CI run |
| Comparator kickback on its window edge, 0 to 1 mV past the trip point (project row) | ≤ 0.5 mV | 0.391 mV worst (ff, 105 °C), 0.157 mV at ss −40 °C; decision at 0 mV of overdrive 49 to 89 ps on the transistor runs' settings | comparator bench, CI run, every corner at −40 and 105 °C |
| Logic bench failures, unreachable targets flagged, unknown outputs after reset | 0, flagged, 0 | 0 of 771 cases, flagged, 0 | logic bench, CI run |

![Tuning curves at tt](doc/plots/tuning_tt.png)

The tuning curves at tt show every band from VL to VH at both ends of the temperature range (ring bench, schematic). The bands move by 2.5 to 2.6 % over each half of the window at −40 °C and 2.1 to 2.2 % at 105 °C, so Kvco changes by under 10 % across the window at every corner.

The specification has each tracking hop slew its unit current over about 4 µs. The hop's 10–90 % time in the CI run on 7bec74e (band_hop bench, schematic) is 6.07 µs up and 6.55 µs down at tt, 9.58 and 9.24 µs at ss (105 °C) and 3.58 and 4.17 µs at ff (−40 °C), and the project rows bound it only from below (3 µs) and by its slope. Centring the ramp on 4 µs at tt and narrowing its spread over the corners is not done.

The tracker holds off its next hop for 5400 reference cycles, 13.5 µs at 400 MHz (`HOLDOFF_CYCLES` in `rtl/kimsett_ctrl.sv`), 1.41 times the slowest 10–90 % time of that run (ss, up). The count was set at 1.25 times the slowest hop then measured, down at ss −40 °C, as its 0.05 µs delay, its 10.35 µs from 10 to 90 % and four time constants of R and C1 (0.36 µs with C1 at 9 pF). Those hop figures predate the unit's present turn-off path, and the cold hop has not been run again on the current unit. With C1 at 10.8 pF the four time constants at ss take 0.44 µs, and the same sum with the same 25 % margin comes to 13.54 µs, 18 cycles over the count. The hold-off and the hop's spread stand on the pending list.

The whole loop on transistors costs 7.8 CPU-seconds a simulated ns at tt with a 2 ps step limit and KLU, and declared lock needs about 1.12 µs, so `make loop_full` takes about two and a half CPU-hours (158.9 CPU-minutes on a62aab9). The loop bench therefore uses the specification's two-run form at every corner, tt included, in two chains. The settling run keeps every block as transistors except the ring, its output buffers and the divider, which are replaced by a model fitted to the bench's own oscillator and divider runs at that corner. The logic acts in it through d_cosim, makes the closing stage's unslewed hop, declares lock and must then hold it for three lock-detector windows, with no band change and the feedback offset's spread over the last window at most 2 ps. Beside it, the bench finds a lock state of its own: the band and vctrl at which the ring on transistors runs within 0.01 % of 3.2 GHz with slew_bypass low, the band bias and the charge pump at their operating points, and vint equal to vctrl. The ring, divider and phase detector come from a start run, taken before the first fb edge after the ring has settled, with one reference pulse to clear the phase detector when the divider's start state gives an earlier edge. From that state the transistor run runs ten reference cycles on the whole transistor deck, with refclk 30 ps early for the first half and 30 ps late for the second, placed by the reference buffer's delay that a probe run measures. It must show eight ring cycles in every feedback period and a charge into the loop filter of the sign that reduces the offset, and the offset at which that charge crosses zero is the static phase error. `locked` is 1 only when both runs show their part. The two step runs start from the same state at the pump's own zero-charge offset, run eight cycles before the step and fail the bench if the offset drifts by more than 0.5 ps a cycle there. `make loop_full` runs the same start without the fitted parts, from the same preset function. On a62aab9, with the StrongARM cell free of its former latch capacitor and the current pump, it reached lock at 1.124 µs after the same hop as the settling run (1.1235 µs at tt), and settled at a vctrl of 0.3834 V, 2.5 mV under the lock state's 0.3859 V. The run on 9568a84, before several circuit changes, had settled with vint at 0.44 V (design notes).

![Whole loop on transistors at tt](doc/plots/loop_full_tt.png)

![Settling run at tt](doc/plots/loop_tt.png)

The settling run at tt starts in band 15 with vctrl at mid-window. vint climbs above VH to about 0.50 V (vctrl to 0.57 V), the comparators see vint above the window when the closing stage's 160-cycle wait ends, and the logic steps to band 16 at 0.40 µs. vint returns into the window, the search ends at 0.80 µs, and lock is declared at 1.12 µs. The plotted run, from the bench on 1dd4895 with the 12-device units, then held lock for 100 ns; the bench now holds it for three lock-detector windows (hold figures in the results).

### CI time

The last clean-clone `.ci/run`, on 82427db, took 111 minutes (6633 s, 07:31 to 09:21) and passed with verdict SIGNOFF OPEN (42 of 45 spec items, the three flow rows not built). The spec stage took 86 minutes (5132 s) and the fault stage 25 minutes (1488 s), and the tests ran beside the sign-off (481 passed). That is over the 100 minutes within which a change here closes, and ci_time stays on the pending list. The spec stage's benches took about 640 CPU-minutes against about 445 in the idle run on 8fa28f5 (69 minutes): the model bench's confirming pass now takes 9 to 29 CPU-minutes a corner against about 1 before, because each row's case and its near cases now have their own pair and charge run (Loop-gain rows, below), and the same decks cost 15 to 30 % more CPU than in that run (ring runs 11.1 to 13.0 against 8.3 to 9.8 CPU-minutes, loop 94 to 102 against 73 to 78). The fault stage reruns the model bench at every corner for the pump_half_source fault, and there the confirming pass took 9 to 33 CPU-minutes a corner again. The run before it, on a55b7b8 with the same benches and figures, shared the machine with `make loop_full`: its spec stage took 91 minutes (5450 s), and it was stopped in its fault stage.

| Bench | Runs | CPU-minutes a run | Wall time a run, minutes |
|---|---|---|---|
| ring | 6 | 11.1 to 13.0 | 13 to 25 |
| ring_mismatch | 3 | 2.0 to 2.9 | 3 to 4 |
| ring_startup | 6 | 0.2 | 0 to 6 |
| ring_enable | 6 | 5.2 to 8.2 | 6 to 12 |
| band_hop | 3 | not printed | 1 to 7 |
| divider | 3 | 3.8 to 4.5 | 4 to 6 |
| loop | 3 | 94.2 to 101.6 | 48 to 62 |
| model | 3 | 39.7 to 51.9 | 64 to 70 |
| noise | 3 | 3.7 to 3.9 | 5 to 8 |
| pump_mismatch | 3 | 9.7 to 10.4 | 11 to 12 |
| comparator | 6 | 3.0 to 4.1 | 4 to 6 |
| logic | 1 | 5.4 | 6 |

The wall times run from the start of each bench's command log to its last line, so they include waits for ngspice slots.

The levers that took the run on 82916cf from 106 to 80 minutes, each measured:

- The tests run beside the sign-off instead of before it, which takes their 4 minutes off the wall time. The check builds the d_cosim logic once before both start, because a test target that rebuilt it under a running loop bench hung the first such run (design notes).
- The logic bench runs its reset test beside its build and its cases on every free slot. Alone it took 2.0 minutes against 3.9, and in the fault stage, where the band_counter_wraps fault reruns it, it no longer runs two cases at a time on an idle machine.
- The model bench's runs of the model with the logic take 21 s in all at tt, so running them side by side would save nothing, and they still run in turn.
- The model and loop benches keep only the model's binary after building it. Each build left about 190 MB of object files, about 1.1 GB over the six, which signoff copied into each fault's project.
- The noise bench has 45 minutes, because its runs wait for slots behind the longer benches and in the run on 05a53ab it ran past 20 minutes at tt.

The figures and run lengths are unchanged by these levers. The loop bench's step runs grew with the larger C1, from about 73 to 75 reference cycles at tt and to 85 to 88 at ss. Part of the saving is the machine's and not the levers': the same decks cost 15 to 30 % less CPU in this run than in the run on 503cb6b, which had the wire-load and crossing runs beside it (ring runs 8.6 to 10.3 against 11.2 to 13.5 CPU-minutes, pump_mismatch 7.9 to 8.5 against 11.2 to 12.7). The spec stage stays CPU-bound, with eight ngspice runs in flight for most of it, and the 75-minute aim stays on the pending list. On a machine with two cores those 497 CPU-minutes alone would take about 248 minutes, over the 120-minute limit.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project in its fault stage. The row named must then fail.

| Fault | Slip | Caught by |
|---|---|---|
| band_counter_wraps | The band steps lose their limit checks, so the band counter wraps between 31 and 0 | logic_bench |
| pump_half_source | The charge pump's current sources get half their fins | bandwidth_low |
| ring_pairs_weak | The ring's cross-coupled pairs get 284 fins in place of 484, 0.39 of the main inverters | ring_startup, at 105 °C at every corner |

With ring_pairs_weak the ring stays in its latched state at 105 °C at tt, ss and ff (signoff sims of the patched copy), and it adds six runs of 6 to 9 CPU-seconds to the fault stage.

### Wire loads and crossings

No analog block of Kimsett is drawn on ASAP7, so `make wire_loads` reruns every bench at every corner with 0.30 fF of wire on every net in place of 0.15 fF, through `signoff/wire/kimsett.toml`, which includes the same limits and benches and reports into `build/signoff/kimsett-wire`. `make crossings` runs each block's shortest bench at ss −40 °C, at ff 105 °C and 0.665 V, and at ss and ff with the passives at the other extreme. `make margins` writes [doc/margins.rst](doc/margins.rst), which gives each row's margin at both wire loads and at the crossings and marks every row that fails or loses over a quarter of its margin. Neither target is in CI. The wire-load run costs about as much as the CI spec stage, and the crossings about 150 to 190 CPU-minutes. Neither has run in full yet. The committed table was written by `doc/margins.py` in the clean clone of the CI run on 8fa28f5, from that run at 0.15 fF and from `make loop_crossings` on edadf44 (same circuits) at the four crossings, with no run at 0.30 fF; it says so, and marks every row missing at 2x and every block row missing at the crossings. The partial runs on c2b83c3 that the table held before (the divider and ring_startup at tt at 0.30 fF, ring_startup and band_hop at three crossings) predate the current circuits and are left out. The down hop's peak slope at ss with R and C at −20 % failed in those (1.344 against 1.3). The unit's up switch is now lvt at 42 nm with a 15 fF share capacitor, and the slope reads 1.13 (band_hop sims on 3bb6197). The down hop's delay at −40 °C with R and C at +20 % misses its 0.5 µs at tt and ff, 0.80 and 1.10 µs, before and after that change (design notes, pending list).

![Model at ss](doc/plots/model_ss.png)

The model plot shows lock from reset release at ss (search from the MSB, closing stage, lock at 2.26 µs, 2.24 µs after the release) and the −40 to 105 °C ramp at N = 9 with its three tracking hops (model bench sim on 76df0a8). The model bench measures the blocks at both resistor extremes, because the filter's R, R_vi and the J_ref resistor are scaled together, and pairs each extreme with the filter's R at the same value. With each band's own tuning shape the loop gain spreads 1.73 to 1.92× over band, ratio, temperature and the passive extremes. C1 is 10.8 pF, 20 % over the 10 MHz design, which gives the phase margin its room at the low-gain end (design notes). The model runs of the agreement rows take their own smaller parameter set from the loop bench's block runs: the pump, its charge per cycle and the locked band against vctrl (`model/README.md`).

### Loop bench at the crossings

`make loop_crossings` runs the loop bench at the four crossings of `make crossings`, outside CI, into `build/loop_crossings`, two at a time unless `LOOP_CROSSING_JOBS` gives another count. It ran in full on edadf44, whose circuits, model and loop bench are those of the current head, four at a time on an otherwise idle machine, in 50 minutes (17:42 to 18:32), 80.0 to 82.9 CPU-minutes a crossing. Every loop row is met at all four.

| Crossing | Lock | Closing step, windows to spare | Hold, offset spread | Static phase error | Power | Spur | Phase step agreement | Frequency step agreement |
|---|---|---|---|---|---|---|---|---|
| ss, −40 °C (0.665 V, R and C ×1.2) | at 1.124 µs | band 20 to 21, 3.00 | three windows, 0.004 ps | 0.14 ps | 1.72 mW | −52.3 dBc | 7.1 % (settling 141.8 ns on transistors, 131.8 ns in the model) | 5.8 % (135.1 against 127.3 ns) |
| ff, 105 °C, 0.665 V (R and C ×0.8) | at 1.123 µs | band 12 to 13, 3.00 | three windows, 0.09 ps | 0.28 ps | 2.10 mW | −47.3 dBc | 0.9 % (134.3 against 133.1 ns) | 2.2 % (134.2 against 131.2 ns) |
| ss, R and C ×0.8 | at 1.124 µs | band 15 to 16, 3.00 | three windows, 0.30 ps | 0.15 ps | 2.00 mW | −48.8 dBc | 7.3 % (154.8 against 147.3 ns; overshoot 13.79 against 12.79 ps) | 2.8 % (153.0 against 153.1 ns; peak 48.7 against 50.1 ps) |
| ff, R and C ×1.2 | at 1.124 µs | band 18 to 19, 3.00 | three windows, 0.22 ps | 0.02 ps | 2.17 mW | −50.6 dBc | 3.4 % (126.7 against 122.4 ns) | 2.6 % (105.5 against 103.9 ns) |

The model's figures are those of the model run started with the transistors' drift (+0.11, +0.02, −0.09 and −0.11 ps a cycle). Every step run settled inside its first record, so none was extended. Hold counts had no error at any crossing. At the review these crossings read 20.3 and 15.8 % (ss −40 °C, frequency and phase step), at least 21.3 % (ff, R and C ×1.2, a bound), two closing steps with lock at 1.524 µs (ss, R and C ×0.8), and a settling run that stopped at 103.6 ns (ss −40 °C). The ss −40 °C and ff R and C ×1.2 figures are the same to the last digit as those of the earlier run on da92d16, whose step runs were sized at 1.2 times the model's settling. The margins table holds these runs (doc/margins.rst).

### Loop-gain rows

The model bench first finds the cases that set the lowest and highest bandwidth and the lowest phase margin with each band's interpolated shape and the corner's pump gain. A confirming pass then measures them. Each case's band is run at its resistor extreme and at both temperature ends on the points of the shape grid within 10 mV of its lock vctrl. The case is then run at its own temperature 5 mV either side of its lock, in held runs of 10 ns, and the line through that pair gives its Kvco and lock in place of a chord between grid points 46 to 49 mV apart. The pump's charge into the loop filter is run at the same case (its band, lock vctrl, R, C and temperature), and its slope over the pump's DC current there is that case's pump gain. A row whose case is not measured has its near cases measured with it, up to four within 1 % of its bandwidth or 0.25° of its margin, because measuring the worst case alone chased the row from one neighbour to the next (design notes). The pass may run six passes, 252 oscillator points and 72 charge runs, and interpolated_cases, a project row held to 0, counts the row cases still not measured when it ends. The other cases take the Kvco correction of their band's nearest measured case and the pump gain interpolated in temperature between the charge runs at the same R and C, which only ranks them.

| Row | Limit | Interpolated, worst corner | Measured, worst corner | Margin | Case |
|---|---|---|---|---|---|
| bandwidth_low | ≥ 7 MHz | 7.15 MHz (ss) | 7.19 MHz (ss) | 2.7 % | N = 9, band 21, 105 °C, R ×0.8, C ×1.2, pump gain 0.932 |
| bandwidth_high | ≤ 14 MHz | 13.46 MHz (ff) | 12.67 MHz (ff) | 9.5 % | N = 8, band 19, −40 °C, R ×1.2, C ×0.8, pump gain 0.969 |
| phase_margin | ≥ 50° | 54.21° (ss) | 54.30° (ss) | 8.6 % | N = 9, band 21, 105 °C, R and C ×0.8, pump gain 0.931 |

The figures are from the CI run; the same run read 8.55 to 11.62 MHz and 57.6° at tt (pump gains 0.935 to 0.955 at the rows' cases against 0.956 at the corner's own point, band 16 at mid-window), and 8.57 to 12.67 MHz and 57.7° at ff (0.946 to 0.969 against 1.004). The rows' cases took 2 confirming passes at tt, 3 at ss and 5 at ff, with 22, 34 and 42 oscillator points and 4, 17 and 9 charge runs, and left no row case interpolated. The corner's single pump gain, applied to every case before, overstated the loop gain at ff by 3 to 6 %: the interpolated highest bandwidth there, 13.46 MHz on band 5 at 30 °C, is a case that band 5 does not lock inside the window, and the lowest bandwidth fell from 9.06 to 8.57 MHz once band 11 at 105 °C had its own charge run (0.946). The measured pairs moved the ss rows by under 0.1 MHz and 0.1°. The trip points are read on 1 mV steps. Both bandwidth rows stay short of a 10 % margin, because the loop gain spreads about 1.9× against the 1.64× that 7.7 to 12.6 MHz admits. The confirming pass now costs 11 to 34 CPU-minutes a corner, and the model bench 40 to 58 (CI run).

## Getting started

On a machine with the tools below, and with `PDK_ROOT` set to the folder that holds the kit, two commands do all the set-up and run the work:

```
make loop     # the main job: the loop bench at tt
make check    # what CI runs: the tests beside a whole sign-off
```

Both first run `.ci/deps` (again only when it changes), which installs the Python packages and stops if a tool or the kit's models are missing, and build the logic for d_cosim with Icarus. `make loop` then runs the loop bench through `signoff sim` at tt (`CORNER=ss` or `CORNER=ff` for another corner), which gives the settling run to lock, the transistor run from the lock state and the two step runs against the model, and writes them under `build/signoff/kimsett.sim.loop/`. It took 92 to 101 CPU-minutes a corner in the clean-clone CI run on a55b7b8, which shared the machine with `make loop_full`, against 73 to 78 on an idle machine in the run on 8fa28f5 (CI time, above).

`make check` runs the tests (pytest on `tests/`, the RTL testbenches and reset test, and the model's tests) beside `signoff run` on each configuration at the top of `signoff/`, which is `signoff/kimsett.toml` alone, and then prints the pending list and the tests' log. It fails when a test fails or when a verdict is anything but SIGNOFF PASS or SIGNOFF OPEN. `.ci/run` removes `build/`, runs `.ci/deps` and then `make check`. The other make targets run outside CI. The bench table below gives the target of each bench, and the sections on wire loads and crossings and on the loop bench at the crossings (above) give `make wire_loads`, `make crossings`, `make margins` and `make loop_crossings`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off tool. `signoff run` runs every bench that a row uses at every corner, holds each figure to its row's limit and then checks that each planted fault fails its row, and `signoff sim` runs chosen benches at one corner, as the make targets do. The last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`, which CI prints. |
| ngspice 45 with OSDI and KLU | Transistor simulation, with the logic acting in the transistor runs through d_cosim |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG models (`asap7/models/osdi/bsimcmg.osdi`, which `.spiceinit` loads, and `asap7/models/ngspice/7nm_*.pm`) |
| Icarus Verilog 13 | The logic in d_cosim, the RTL testbenches and the reset test |
| Verilator 5 | The model with the logic for the model and logic benches, and the model's tests (built with `--timing` and without `-march=native`) |
| Python 3 with numpy, scipy, matplotlib and pytest | Bench scripts, measurement code, plots and tests (`.ci/deps` installs the packages with pip) |
| GNU make | The build, bench and test targets (`.ci/deps` installs it with apt when run as root) |

## Benches

| Bench | Make target | Prints |
|---|---|---|
| ring | `make ring` | f_low_ghz, f_high_ghz, step_max_pct, overlap_min_pct, kvco_ratio and bypass_shift_pct from every band at VL, the window centre and VH, each run started from a held state (see Simulation set-up), and the measured vctrl ranges of the pump, idle buffer, V-to-I and comparators |
| ring_startup | `make ring_startup` | startup_f_ghz, from the latched state with alternating levels and enable high |
| ring_enable | `make ring_enable` | band0_f_ghz, band0_held_f_ghz, band0_error_pct, enable_to_swing_ns and first_f_ghz, with the band bias and ring enabled together at band 0 and compared with a held run of band 0 at the same vctrl with slew_bypass high |
| divider | `make divider` | divider_count_ok and divider_margin_pct for ratios 6 to 9 at the ring's top frequency |
| band_hop | `make band_hop` | hop_rise_us, hop_slope_ratio and hop_delay_us of one slewed hop up, and hop_fall_us, hop_fall_slope_ratio and hop_fall_delay_us of one down, on the ring's measured load |
| loop | `make loop` | preset_band, preset_step, preset_beyond_mv, preset_inside_mv, settling_locked, lock_time_ns, lock_spare_windows, band_hops, final_band, transistor_counts_ok, transistor_corrects, locked, static_phase_error_ps, power_mw, ref_spur_dbc, the peaks and settling times of both steps in the model and on transistors, phase_step_error_pct and freq_step_error_pct, the same with the model started with the transistors' drift as a diagnostic (_matched), and the CPU minutes of each run |
| comparator | `make comparator` | comparator_kickback_mv, comparator_tap_offset_mv, comparator_decision_ps and comparator_window_settle_ns of both window comparators at −40 and 105 °C |
| model | `make model_params` (every corner) | bw_min_mhz, bw_max_mhz and pm_min_deg on the rows' measured cases beside bw_min_interpolated_mhz, bw_max_interpolated_mhz and pm_min_interpolated_deg, interpolated_cases, the rows' pump gains into the filter (bw_min_pump_gain, bw_max_pump_gain, pm_min_pump_gain, pump_gain_min, pump_gain_max) and the corner's (pump_gain_corner), confirm_points, confirm_charge_runs, confirm_cpu_minutes, ramp_peak_error_ps, ramp_lol_count, cooling_peak_error_ps, cooling_lol_count and lock_time_us from the model fitted to the bench's own block runs, with shape_error_pct and shape_tuning_error_pct of its band interpolation |
| pump_mismatch | `make pump_mismatch` | pump_offset_3sigma_ps, pump_offset_worst_ps and pump_offset_systematic_ps, each also at VL, mid-window and VH, from the phase detector, pump and loop filter over 20 fixed mismatch seeds |
| ring_mismatch | `make ring_mismatch` | spacing_error_ps, spacing45_error_ps, spacing_systematic_ps, worst_seed, band, vctrl_v, frequency_ghz and cpu_minutes, from the eight buffered phases at 3.2 GHz over 20 fixed mismatch seeds |
| noise | `make noise` | jitter_rms_ps, jitter_simulated_ps, noise_share_*_pct of the ring, J_ref path, fine path, pump, filter and allowance, supply_jitter_ps, the ring's phase noise at 1 MHz, isf_gamma_rms, isf_symmetry_error_pct and cpu_minutes |
| logic | `make logic` | failures, unreachable_flagged and reset_unknowns from the logic around the model of every corner |
| loop_full | `make loop_full` | the whole loop on transistors from the preset band to lock at tt, with its CPU time (outside CI) |

The loop bench finds the band for 3.2 GHz with short oscillator runs of its own, with slew_bypass high as the closing stage holds it. Beside them it runs the model bench's comparator staircases, and it presets a band next to the one that locks between the comparators' measured trip points, so that the closing stage makes exactly one step. The preset normally comes from below: the highest band that misses 3.2 GHz at the high trip point, with the band above locking between the trip points. The choice has two margins, printed as preset_beyond_mv (how far past the trip point vint heads in the preset band) and preset_inside_mv (how far inside it the next band locks). Where no band lies below the target, or either margin is under 5 mV, the preset comes from above instead: the lowest band that passes 3.2 GHz at the low trip point, which steps down once (preset_step reads −1). Where neither side has both margins, the side with the larger smaller margin is taken and the log says so. The same preset serves `make loop_full`, and tests/test_preset.py covers the choice at both ends of the band range. The settling run's cut-off is the slowest lock measured at the three corners plus three lock-detector windows, and the log gives the lock time against it. The same runs, one more with the transistor divider on phase 0, fit the settling run's ring and divider. The ring draws a current that is a straight line in vring, and its frequency is a quadratic in log-log of that current. The divider divides the ring's phase by 8 after the measured delay and drives fb through its own output inverter. The fit must meet every oscillator run within 0.3 %, and the settling run fails if it draws a current outside the span that those runs measured. The settling run starts with vctrl and vint at mid-window and the first fb edge about 1.1 ns in, and the logic resets to the preset band and starts in the closing stage. A 2.5 ns probe of the same deck, whose one reference edge comes after that fb edge, gives the edge's time and the reference buffer's delay, and the settling run's reference is placed 100 ps ahead of the edge by them; the bench fails if the lead it then measures is more than 20 ps off. The reference enters through 100 Ω with 20 ps edges, every phase drives 10 fF, and each logic input is an inverter. The decks are `benches/loop_settling.sp` and `benches/loop_transistor.sp`, which the script fills with the corner's values and start state.

The pump mismatch bench gives every device of the phase detector, charge pump, idle buffer and loop filter a threshold offset through delvtrand, 10 mV σ at one fin divided by √nfin, drawn for seed indices 0 to 19 from numpy's default generator seeded with 4000 plus the index. Each instance has its own copy, so the two flops differ. The pump takes its bias from the band bias's output devices, with their gates held at the operating point at each vctrl. The clocks enter through 100 Ω with 20 ps edges and the clock buffers. vctrl is held through 1 Ω, and the next stages' input devices load vctrl and vint. Five reference cycles, with fb offset by −30 to +30 ps, give the charge into the filter in each cycle, leakage included, and its zero crossing is the static offset at the phase detector's inputs. Twenty seeds reach only about 2σ, so the row takes the mean plus three standard deviations at VL, mid-window and VH, worst of the three. The bench takes about 9.5 CPU-minutes a corner.

The ring mismatch bench runs the ring and its eight output buffers at 3.2 GHz, fed by the band bias on transistors. Each phase drives 10 fF and each aux output drives the divider's input gate, as in the oscillator decks. The bench picks the band from mid-window frequencies and then sets vctrl by the secant method until the unmismatched ring runs within 0.2 % of 3.2 GHz. Every device of the ring and of each output buffer gets a threshold offset through delvtrand, 10 mV σ at one fin divided by √nfin, 98 devices a seed, drawn for seed indices 0 to 19 from numpy's default generator seeded with 5000 plus the index. The band bias is not mismatched, because its error moves the ring's frequency and not the spacing of its phases. Every seed starts from the unmismatched ring's running state and is measured from 0.5 to 1.6 ns at the half-supply crossings, rising and falling. Each spacing from phase k to phase k + 2 is compared with a quarter of that phase's own period, and each spacing to phase k + 1 with an eighth. spacing_error_ps is the worst 90° error over every seed, edge and phase, so it covers both quadrature sets. At tt the output buffers give 0.34 ps σ of the spacing error and the ring's own devices 0.16 ps, and falling edges are worse than rising ones (one-off split runs of 20 seeds). The bench takes 2.0 to 2.8 CPU-minutes a corner.

The comparator bench drives the window comparator with the loop filter on vint, through 20 Ω so that the judged edge sees a static input, and clocks it from the reference buffer. Each comparator is first run for 28 reference edges on the full window, so that its edge reservoir reaches its steady sawtooth, and every decision run starts from that state. The trip point is bisected under the loop's transistor-run settings (2 ps step limit, 12 halvings) and under the settling run's (10 ps with 2 fF on every node, 18 halvings, and 5 fF across each latch as the settling run's declared simulation aid, which the cell does not have), and the comparator is then run 0, 0.1 and 1 mV past it. comparator_kickback_mv is the largest drop of the reservoir during an evaluation, comparator_tap_offset_mv its rise above its ladder tap between evaluations, and comparator_decision_ps the time from the reference edge to the output's half-supply crossing at 0 mV. Any of these runs that ends before its stop fails the bench. A one-tap window change, from the search's inner window to the full one, gives comparator_window_settle_ns. The bench takes about 3 CPU-minutes a temperature.

The random jitter is an estimate from simulated sensitivities and device noise, not a transient noise simulation, because ngspice has no periodic noise analysis. The noise bench takes the band and vctrl of 3.2 GHz from the corner's model parameters and runs the ring with its output buffers, loaded as in the loop, from the band bias on transistors at 200 steps a cycle. Thirty-two kicks of 1.5 fC into p0 give the impulse sensitivity, eight kicks into p3 check that every phase shares it shifted by its own delay, and four kicks into vring give the ring's gain from current. The drain-current noise of each ring device comes from .noise on a grid of bias points, is followed over the cycle and is weighted by the sensitivity of the node that the device drives (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators"). The band bias, the charge pump with its idle buffer, and the loop filter each have their own .noise at the lock point, and the loop's transfer comes from the model's fitted parameters. The reference is taken as noiseless. The divider, phase detector and buffers are not simulated, and their budget of 0.5 ps is added in quadrature. supply_jitter_ps is the amplitude of the sinusoidal time error at ph0 that 10 mV peak of 100 MHz ripple on vdd gives, through the loop's error transfer at 100 MHz. The fine path sets about 80 % of the random jitter at every corner, and the bench takes 4.1 to 4.7 CPU-minutes a corner.

![Phase noise by source at tt](doc/plots/noise_tt.png)

The plot shows the output phase noise of each source at tt (noise bench sim on c404db6, schematic estimate).

The model bench measures the blocks on transistors at its corner (pump current against vctrl, the pump's offset and dead zone, the bands at both ends of the temperature range, the fine path's shape of bands 0, 16 and 31, the divider's delay, the comparators' trip points, the hop ramps up and down) and writes them into a parameter file that the model reads (`model/README.md`). It runs bands 0, 6, 12, 18, 24 and 31 at mid-window, and takes the others from a cubic in log frequency against the log of the reference fins that feed the ring at each band, which misses bands 8 and 16 by 0.06 % at most. The other bands take their shape by interpolation between bands 0, 16 and 31, and bands 8 and 24 are run across the window to check it. The bandwidth and phase margin come from the loop's transfer function with the same equations, over every divide ratio, every band used and R and C at both extremes. The temperature ramps, warming and cooling, and the lock time come from the model with the logic in Verilator. The logic bench runs the logic around the model of each corner with the committed parameter files: every band position in quarter steps, targets above and below every band, a missing reference from lock, the decoded window code and a change of divide ratio in lock, driven through APB as software would.

### Agreement of the model with the transistors

The loop bench compares the model with the whole transistor loop on two steps of the reference, each applied in lock at the bench's corner, band and divide ratio 8. Both runs start from the same state, with the reference at the loop's static phase offset, and the step comes at the same reference edge in both.

| Step | Applied from the step edge on | Peak phase error | Settling time |
|---|---|---|---|
| Phase | every reference edge 50 ps earlier | largest fb-minus-reference offset of the sign opposite to the step (the overshoot) | from the step edge until the offset stays within 10 % of 50 ps |
| Frequency | reference period 0.25 % shorter (400 to 401 MHz) | largest fb-minus-reference offset | from the step edge until the fb frequency, taken over each run of four fb periods, stays within 10 % of the 1 MHz step from 401 MHz |

Offsets are measured at each reference edge, from the crossings of half the supply, less the mean offset of the cycles before the step. A settling time is interpolated linearly between the last cycle outside the 10 % band and the first inside it. A transistor step run lasts 1.1 times the model's settling time and eight more cycles. A run that has not settled with eight cycles of its record left is run again, 1.3 times as long as the time it reached, at most twice and never past 200 cycles, and a step still unsettled then fails the bench, so the transistors' settling time is measured and never a bound. The transistors start with a small drift of the offset before the step, because the lock state is found to 0.01 % of 3.2 GHz. The rows compare the transistors with the model started from the same lock state. Each agreement figure (phase_step_error_pct and freq_step_error_pct) is the larger of the two relative differences, |model − transistors| / transistors, of the peak phase error and of the settling time, in per cent. As a diagnostic, the model's step is run again from a vctrl at which it drifts as the transistors did, found from its drift at the lock state and 0.1 mV above it, and phase_step_error_matched_pct and freq_step_error_matched_pct give that comparison. A match that misses its tolerance of 0.01 ps a cycle is printed and fails nothing.

The frequency step is read over runs of four fb periods because single periods scattered too much. At ss −40 °C the change of offset from one cycle to the next scattered by 0.17 ps rms about its trend on transistors, against a 10 % band of 0.62 ps of period, so a single period crossed the band edge about 40 ns after the trend did (loop bench sim on 1ff7e69). Whether that scatter is numerical or in the circuit was not found. A run of that step with a 1 ps step limit would tell, and has not been made.

## Simulation set-up

The band bias has no operating point that ngspice finds with the whole oscillator attached, so each deck starts from initial conditions. Under `uic` the models' internal drain and source nodes start at zero, and the first step kicks the band bias's 2 µs reference filter, which leaves the ring current about 3 % low for microseconds (design notes). The oscillator decks and the loop's transistor run therefore start in two steps. A start run goes from the band bias's own operating point (with vring held at 0.41 V) with `uic` and gives the running state of the ring, buffers, divider and phase detector. The run that is measured then starts from that state, with the band bias, the charge pump, vctrl and vint taken from their operating points at the lock state, as `.ic` without `uic`, so its operating point holds every node and solves the internal ones with them. The settling run still starts with `uic`, and its band bias carries the decaying kick. `rshunt=1e10` puts 10 GΩ from every node to ground, which adds at most 50 pA to any node and lets that operating point converge. `xtrtol=7` keeps ngspice from cutting the truncation tolerance to 1 when XSPICE devices are present, which doubled the loop's run time. The transistor decks of the loop cap the step at 2 ps and use KLU, because a longer step that lands inside a fast logic edge can leave a Newton iterate of the kit's models far outside the supplies, and the run then stops with "timestep too small". The settling run keeps a 10 ps limit with `chgtol=1e-16` and 2 fF from every node to ground (`cshunt=2e-15`), because its fitted divider drives fb from an ideal edge. It also carries 5 fF across each latch of the window comparator, a simulation aid declared in the deck and not part of the cell, because a 10 ps trapezoidal step is about twice the latch's regeneration time constant at ss 105 °C and does not converge there. The oscillator decks use KLU. A point that measures frequency alone reads its held run from 0.5 to 2 ns, and a point that also averages vring and the ring current reads 0.5 to 2.5 ns, because band 0 at ss gives only one whole cycle in 2 ns. The settling and whole-loop decks resume after lock only when their last point shows lock, because a resume after a run that stopped on an error starts it again from zero with the logic spent, and ngspice then hangs. CPU-seconds a simulated ns rise by 20 to 40 % when the machine is loaded, so settings are compared by iteration counts. The design notes record how each of these was found.

## Layout of the repository

| Path | Contents |
|---|---|
| `.ci/` | `run`, the CI job, and `deps`, which installs the packages and checks for the tools and the kit |
| `circuits/` | One block a file, with `kimsett.sp` joining them. The leaf blocks are the cells of the sign-off configuration, and the decks include the levels above them. |
| `rtl/` | Band logic (start-up sequencer, search, band counter, tracker, lock detector, reference monitor, APB registers, synchronizers), its top `kimsett_ctrl`, the d_cosim wrapper and `rtl.mk` |
| `model/` | Real-number SystemVerilog model of the analog blocks, its top with the logic, its tests, `model.mk` and `README.md`, and the parameter files of tt, ss and ff in `model/params/` (written by the model bench and kept by `make model_params`, the committed ones from model bench sims on 76df0a8) |
| `benches/` | Bench scripts, their decks, the band logic's d_cosim include, and the corner includes for decks run outside signoff (`benches/corners/`) |
| `kimsett/` | Python package of deck builders, the ngspice runner, measurement code, the model's parameter reader, the loop's transfer function, and the hop, kickback, mismatch and noise analysis |
| `tests/` | pytest tests of the measurement, bench and model code with their cases (`tests/cases/`), the RTL testbenches and reset test (`tests/rtl/`, Icarus), the logic bench's testbench (`tests/logic/`, Verilator) and the planted faults (`tests/faults/`) |
| `signoff/` | `kimsett.toml`, the locked `kimsett.limits.toml`, the pending list `pending`, and the doubled wire-load configuration `wire/kimsett.toml` |
| `doc/` | Design notes, design review, the margins table with its script, and the plots with their scripts (`doc/plots/`) |
| `build/` | Everything that make and signoff write (not committed) |
