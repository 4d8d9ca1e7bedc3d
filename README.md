# lemtrimref

lemtrimref is a trimmed 600 mV current-mode bandgap reference for SKY130 (sky130A), made for the ADC and bias network of a battery-powered sensing chip. It gives 600 mV on `vref` at code 16, with a 5-bit trim in 2 mV steps, and sources 2 uA on `iref`, from a 1.62 to 1.98 V supply over -40 to 85 C. Every current source in it is an output of one PMOS flipped-voltage-follower (FVF) current mirror whose output drains are all held at one reference level vx, so the core branches, the Vref branch and the 2 uA output are copies of one device at one source-drain voltage.

## Block diagram

```
 vdd ──┬─────────────────────────────────────────────────────────────────────────────────┐
       │ fvf_mirror                        gate line y                                    │
       │  M1 ─x─ MF + gain stage (holds x at vx)                                          │
       │  │                 MP1 + hold    MP2 + hold    MPV (2 units) + hold   MPI + hold   │
       │ MNC                  │             │             │                      │        │
       │ MNIN ◄── ctl         │             │             │                      │   Rx ─ vx
       └──────────────────────┼─────────────┼─────────────┼──────────────────────┼────────┘
                              na            nb            top                    iref
  bgr_core   na: Q1 (x1) with R2A (tap sa at 2/3)       trim   top ── R3 string, 32 taps,
             nb: R1 ── Q2 (x8) with R2B (tap sb)               transmission-gate tree ──► vref
  ota        sa, sb ──► degenerated lvt pair in wells on vdd, degenerated lvt load, 11 pF ──► ctl
  startup    na against a replica VEB (vrep); until release it pulls y down and ctl up
```

The OTA moves ctl until the taps sa and sb are level, which makes na equal nb and sets the PTAT-plus-VEB current of a Banba cell. MNIN draws that current from x, the FVF makes the gate line y carry it to every bank device, and two bank units feed the trim string, so Vref = 2 I R3(code). MNIN and the OTA's load share one current density and one source degeneration, so ctl rests at the load's diode voltage.

## Results

Every figure below comes from one whole run, `.ci/run` on a clean clone of commit 8d1ceb4 on 2026-12-26 (`make run`, then `make test`: pytest, the layouts and `signoff run` on each configuration in signoff/, 1269 s). The core (bgr_core), the OTA and the FVF mirror are simulated from their Magic extraction (capacitance only), while the start-up and the trim stay schematics with estimated wire loads between the blocks. signoff calls such a mixed run "on the schematic". The silicon view is the same circuit with every res_xhigh_po body given the kit's temperature coefficient and thermal noise back (testbench `silicon`). A sampled row gives the range over its 20 fixed-seed mismatch samples. Every row of the configuration lemtrimref is met, and it ends in SIGNOFF PASS.

| row | limit | tt | slow_cold | fast_hot | fs_hot | state and view |
|---|---|---|---|---|---|---|
| vref_trimmed | at most 6 mV | 2.13 | 2.00 | 2.15 | 1.97 | trimmed, extracted |
| vref_trimmed_mismatch | at most 6 mV | 1.43 to 3.82 | | | | trimmed, extracted |
| vref_trimmed_mismatch_corners (project row) | at most 6 mV | | 0.96 to 4.25 | 1.04 to 5.65 | 1.06 to 4.18 | trimmed, extracted |
| code_margin (project row) | at least 2 | 5 to 15 | 4 to 15 | 5 to 15 | 5 to 15 | trimmed, extracted |
| drift | at most 50 ppm/C | 32.9 | 34.2 | 30.7 | 34.9 | trimmed, extracted |
| drift_silicon (project row) | at most 50 ppm/C | 46.0 | 47.6 | 46.2 | 46.9 | trimmed, silicon view |
| vref_trimmed_silicon (project row) | at most 6 mV | 2.64 | 2.44 | 2.83 | 2.18 | trimmed, silicon view |
| function_typical | 594 to 606 mV | 600.1 | | | | untrimmed, extracted |
| function_corners | 584 to 616 mV | 600.1 | 599.9 | 597.9 | 598.2 | untrimmed, extracted |
| untrimmed_corners (project row) | 592 to 608 mV | | 600.3 | 600.0 | 600.5 | untrimmed, extracted |
| untrimmed_spread_samples (project row, stretch) | within +-15 mV at 3 sigma | -23.8 to +24.5 | | | | untrimmed, extracted, missed |
| iref_typical | 1.9 to 2.1 uA | 2.000 | | | | untrimmed, extracted |
| iref_regulation | at most 1 % | 0.0010 | 0.0013 | 0.0008 | 0.0011 | untrimmed, extracted |
| supply_current | at most 60 uA | 30.2 | | | | untrimmed, extracted |
| psrr | at least 55 dB | 69.4 | 58.7 | 74.5 | 68.4 | untrimmed, extracted |
| startup_settle | at most 20 us | 16.4 | 16.4 | 8.7 | 18.1 | untrimmed, extracted |
| startup_settle_samples (project row) | at most 20 us | | 15.5 to 17.0 | | | untrimmed, extracted |
| startup_level | at least 500 mV | 600.1 | 599.9 | 597.9 | 598.2 | untrimmed, extracted |
| ota_loop_gain (project row) | at least 30 dB | 36.6 | 36.9 | 34.9 | 32.0 | untrimmed, extracted |
| ota_saturation (project row) | at least 50 mV | 412 | 101 | 247 | 165 | untrimmed, extracted |
| ota_phase_margin | at least 50 deg | 59.5 | 64.8 | 56.0 | 63.3 | untrimmed, extracted |
| input_loop_phase_margin | at least 50 deg | 58.2 | 67.9 | 52.6 | 60.5 | untrimmed, extracted |
| output_loop_phase_margin | at least 50 deg | 71.8 | 83.9 | 62.4 | 70.7 | untrimmed, extracted |
| mirror_peaking | at most 1 dB | 0 | 0 | 0 | 0 | untrimmed, extracted |
| noise_1khz (stretch) | at most 250 nV/rtHz | 1087 | 1030 | 948 | 1002 | untrimmed, extracted, missed |
| noise_silicon_1khz (project row, stretch) | at most 250 nV/rtHz | 1367 | 1438 | 1331 | 1332 | untrimmed, silicon view, missed |
| model_agreement | at most 1 mV | 0.040 | 0.060 | 0.044 | 0.042 | trimmed, model against extracted |
| untrimmed_spread (stretch) | at most 15 mV | 25.8 | 26.7 | 25.1 | 25.6 | untrimmed, model, missed |

The silicon bench also prints the range of iref and of the supply current over its sweep, which the datasheet gives beside the simulated one. In silicon iref follows the res_xhigh_po resistance, about +2500 ppm/C, where ngspice shows it flat.

Two figures that are not rows are worse than before the fourth corner, and both are on the pending list: the untrimmed sigma of the 20 samples at tt is 8.05 mV against 7.6, and the worst trimmed sample at fast_hot is 5.65 mV against the 4.5 mV that the other corners keep (design note "OTA at every corner"). The OTA loop's gain at 10 Hz stays under the 40 dB aimed at.

The three drawn blocks also sign off alone, each in its own configuration at the same four corners, with SIGNOFF PASS in the same run: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and one row on the extracted block. The planted layout fault (a Q2 emitter left off its strap) is caught there by LVS. The OTA's row drives its inputs at the balanced core's own tap level, 451, 531, 378 and 379 mV at the four corners.

| block | area | wiring capacitance | row | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|---|---|---|
| bgr_core | 33432 um2 | 196 fF | balance_current, 1.6 to 2.5 uA | 2.00 | 1.74 | 2.35 | 1.74 |
| ota | 47419 um2 | 1290 fF | dc_gain, at least 30 dB | 44.9 | 45.1 | 43.9 | 40.1 |
| fvf_mirror | 47601 um2 | 2348 fF | copy_error, at most 0.5 % | 0.00005 | 0.00003 | 0.00005 | 0.00003 |

The transistor noise figure leaves out the thermal noise of every res_xhigh_po body, which ngspice does not model (design note "res_xhigh_po body in ngspice"), and the silicon view puts it back. The mirror's copy error is taken on nominal devices, so it shows the bank's wiring, not its mismatch.

Rows that are not met, and parts that are not built, are listed with their reasons in signoff/pending, which CI prints.

## Blocks

| block | file | layout | ports |
|---|---|---|---|
| top level | netlist/lemtrimref.spice | not drawn | vdd vss vref iref trim4 trim3 trim2 trim1 trim0 |
| core | netlist/bgr_core.spice | layout/bgr_core.tcl, doc/layout_bgr_core.png | na nb sa sb vss |
| OTA | netlist/ota.spice | layout/ota.tcl, doc/layout_ota.png | vdd vss y inp inn out |
| FVF mirror | netlist/fvf_mirror.spice | layout/fvf_mirror.tcl, doc/layout_fvf_mirror.png | vdd vss ctl y na nb top iref, and a port pair for each local loop |
| start-up | netlist/startup.spice | not drawn | vdd vss sense y ctl |
| trim | netlist/trim.spice | not drawn | vdd vss top vref trim4 trim3 trim2 trim1 trim0 |

`lemtrimref_loops` in the top level brings out every loop (the OTA output and ctl, and each gain stage of the mirror with the gate it drives) so that the stability testbench can open them. `lemtrimref` joins the pairs. The drawn fvf_mirror labels each pair as two ports, so the loops open on its extraction too.

Each layout script places the kit's generator devices (`magic::gencell`) with the matching its block needs and wires them by hand: the pnps as a 3 by 3 array with Q1 in the middle, the core's resistors as interdigitated 5.73 um bars with dummies, the OTA pair cross-coupled, each finger in its own n-well on vdd, its load and degeneration interdigitated with dummies, and the mirror's eight bank units as one mirror-symmetric row of fingers with dummies on the gate line y. Each block ties the substrate to vss. signoff/bgr_core.toml, signoff/ota.toml and signoff/fvf_mirror.toml sign each block off alone, and signoff/lemtrimref.toml gives the three cells their layouts, so every bench simulates their extraction.

## Set-up and use

The project needs ngspice 45, Magic 8.3, the sky130A PDK under `PDK_ROOT`, Python 3.11 with pip, GNU make, and `signoff`, the sign-off command of this workplace, which judges every row of the specification from the testbenches and prints a verdict. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

```
make run     # draws the layouts, then the reference at tt: prints vref_mv, iref_ua and idd_ua
make test    # pytest on the measurement code, the layouts, then signoff run on each configuration
```

Both commands install the Python packages that the project imports (numpy, scipy, pytest). `.ci/run` also installs make, runs `make run` on its fresh checkout and then calls `make test`.

Longer runs outside CI:

| target | what it runs |
|---|---|
| `make layout` | runs each layout/*.tcl through Magic into build/mag (part of `make test`) |
| `make layout-png` | redraws doc/layout_*.png from build/mag with layout/render.py, which needs KLayout's Python module (`PYTHON_EXE`) |
| `make corners` | every testbench at tt, slow_cold, fast_hot and fs_hot, one at a time |
| `make -j2 datasheet-runs plots` | the trim and silicon testbenches at the four corners and the model at tt into build/datasheet, then the datasheet's plots, which also read the last whole signoff run |
| `make crossings` | op, psrr, iref, startup, stability and trim once at each of ss -40 C 1.98 V, ff 85 C 1.62 V, ss -40 C 1.62 V and ff 85 C 1.98 V, with the passives of the case (design note "Benches at the crossings") |
| `make noise-contributors` | the five largest noise contributors at 1 kHz at tt (design note "Noise contributors at 1 kHz") |
| `make startup-extremes` | the start-up at ss -40 C 1.98 V, ff 85 C 1.62 V, ss -40 C 1.62 V with low resistors and 6 mV of adverse OTA offset, and one mismatch sample (design note "Start-up at the extreme crossings") |
| `make res-check` | the one-resistor deck for the res_xhigh_po body (design note "res_xhigh_po body in ngspice") |
| `make stability-deck` | regenerates benches/stability.sp from benches/make_stability.py |

## Testbenches

| bench | deck | figures |
|---|---|---|
| op | benches/op.sp, 100 us from a 10 us supply ramp | vref_mv, iref_ua, idd_ua, each bank drain against vx, ota_sat_margin_mv (the OTA device it comes from is named in the log) |
| psrr | benches/psrr.sp, AC from the supply with 10 pF on vref | psrr_1k_db |
| iref | benches/iref.sp, the iref node swept slowly from 0.1 to 1.0 V | change_pct |
| startup | benches/startup.sp, 10 us ramp through 10 Ohm | settle_us, vref_final_mv, vref_peak_mv |
| stability | benches/stability.sp, a Tian probe on each loop | ota_pm_deg, input_pm_deg, output_pm_deg, peaking_db, ota_dc_gain_db (at 10 Hz), ota_crossing_khz |
| noise | benches/noise.sp, .noise at vref | vref_1k_nv |
| trim | `python3 -m lemtrimref.trim_bench` | code, code_margin, vref_error_mv, tc_box_ppm, vref_code16_error_mv, jump_points |
| silicon | `python3 -m lemtrimref.silicon_bench`: the trim sweep and a .noise with every res_xhigh_po body given the kit's temperature coefficient and thermal noise | tc_box_ppm, vref_error_mv, vref_1k_nv, iref_min_ua, iref_max_ua, idd_min_ua, idd_max_ua, code |
| model | `python3 -m lemtrimref.model_bench`: block runs, the model, then a whole-circuit sweep at the model's code | agreement_mv, model_code, spread_3sigma_mv, the spread by source and the yield after trim |
| balance, gain, mirror | benches/blocks/*.sp, one drawn block alone | balance_ua, gain_db, copy_error_pct |

Every whole-circuit bench loads vref with 10 pF and iref with an nfet diode near 0.5 V and 200 fF of wiring, the next stages. Every deck that works at a DC point (psrr, stability, noise) takes it from a transient and fails unless vref, iref and na lie in their windows. The trim bench takes one start-up transient at 27 C and 1.8 V and reaches every other supply and temperature by a node set from the neighbouring point, with the same windows and a 3 mV jump check on every point. A point that continuation, two half steps and a fresh start-up transient give alike is kept as a real step and counted (design note "Trim bench by continuation"). The silicon bench writes, at run time, a renamed copy of the kit's res_xhigh_po cells with the body's coefficient and a noise branch put back, renames every instance of the netlist it is given, checks one resistor against the kit and then runs the trim sweep with an iref window wide enough for the silicon current (design note "res_xhigh_po body in ngspice"); no kit text is kept in the project. The figures are computed by `lemtrimref.post` and `lemtrimref.measure`, which tests/ covers with curves of known answer.

## Documents

The datasheet (doc/datasheet.md) gives the pins, operating conditions, electrical characteristics from the last whole run, typical curves and the trim procedure. Its plots come from `make -j2 datasheet-runs plots` (doc/make_plots.py, which needs matplotlib), and the layout pictures from `make layout-png`. The design review (in doc) holds the review table of the plan, of the first circuit and of the extracted design, and the design notes (in doc/notes) hold a short note on each design failure met so far, with its cause and fix.
