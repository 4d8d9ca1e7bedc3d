# lemtrimref

lemtrimref is a trimmed 600 mV current-mode bandgap reference for SKY130 (sky130A), made for the ADC and bias network of a battery-powered sensing chip. It gives 600 mV on `vref` at code 16, with a 5-bit trim in 2 mV steps and a 4-bit trim of the temperature slope, and sources 2 uA on `iref`, from a 1.62 to 1.98 V supply over -40 to 85 C. With its enable pin `en` low it draws leakage only, 0.5 nA at typical. Every current source in it is an output of one PMOS flipped-voltage-follower (FVF) current mirror whose output drains are all held at one reference level vx, so the core branches, the Vref branch and the 2 uA output are copies of one device at one source-drain voltage.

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
             nb: R1 ── Q2 (x8) with R2B (taps sb0 to sb15)     transmission-gate tree ──► vref
                                                               4-bit tree: one of sb0..sb15 ──► sbp
                                                               four always-on switches: sa ──► sap
  ota        sap, sbp ──► degenerated lvt pair in wells on vdd, degenerated lvt load, 11 pF ──► ctl
  startup    na against a replica VEB (vrep); until release it pulls y down to a bank copy's
             limit and presets ctl from a Widlar-fed replica of the OTA load, and the OTA
             ties ctl to its diode node; en low turns every source off
```

The OTA moves ctl until the taps sa and sb are level, which makes na equal nb and sets the PTAT-plus-VEB current of a Banba cell. MNIN draws that current from x, the FVF makes the gate line y carry it to every bank device, and two bank units feed the trim string, so Vref = 2 I R3(code). MNIN and the OTA's load share one current density and one source degeneration, so ctl rests at the load's diode voltage. The four slope pins pick which joint of a short tap string in R2B the OTA compares with sa, through a tree of switches that carries no DC current, and sa reaches the OTA through four always-on switches of the same kind, so that both inputs see the same switch levels. Each slope code tilts vref's temperature slope by about 15 ppm/C in simulation (12 ppm/C in the silicon view) and moves vref at 27 C by about -3 mV, so the tester sets the slope code from two test temperatures first and the vref code after it (design note "Slope trim field").

## Results

Every figure below comes from one whole run of the configuration lemtrimref, `signoff run signoff/lemtrimref.toml` on commit 79a9deb on 2026-12-27, which ended in SIGNOFF OPEN (45 of 48 spec items and 4 of 4 faults passed, every failure on the pending list). The core (bgr_core), the OTA and the FVF mirror are simulated from their Magic extraction (capacitance only), while the start-up and the trim stay schematics with estimated wire loads between the blocks. signoff calls such a mixed run "on the schematic". The silicon view is the same circuit with every res_xhigh_po body given the kit's temperature coefficient and thermal noise back (testbench `silicon`). A sampled row gives the range over its 20 fixed-seed mismatch samples. Both views trim every part by the two-field procedure (section "Trim" below). The later commits changed documents, plots and the pending list.

| row | limit | tt | slow_cold | fast_hot | fs_hot | state and view |
|---|---|---|---|---|---|---|
| vref_trimmed | at most 6 mV | 0.81 | 0.91 | 2.19 | 2.47 | trimmed, mixed |
| vref_trimmed_mismatch | at most 6 mV | 0.91 to 2.82 | | | | trimmed, mixed |
| vref_trimmed_mismatch_corners (project row) | at most 6 mV | | 0.91 to 2.94 | 0.84 to 2.43 | 0.93 to 2.38 | trimmed, mixed |
| code_margin (project row) | at least 2 | 5 to 15 | 3 to 15 | 5 to 15 | 3 to 15 | trimmed, mixed |
| slope_code_margin (project row) | at least 1 | 1 to 7 | 1 to 7 | 1 to 7 | 1 to 7 | trimmed, mixed |
| drift | at most 50 ppm/C | 18.7 | 18.7 | 23.3 | 18.9 | trimmed, mixed |
| drift_silicon (project row) | at most 50 ppm/C | 14.5 | 12.9 | 15.2 | 12.8 | trimmed, silicon view |
| drift_silicon_25 (project row, stretch) | at most 25 ppm/C | 14.5 | 12.9 | 15.2 | 12.8 | trimmed, silicon view |
| slope_code_margin_silicon (project row) | at least 1 | 4 | 4 | 4 | 4 | trimmed, silicon view |
| vref_trimmed_silicon (project row) | at most 6 mV | 0.80 | 0.53 | 0.95 | 0.72 | trimmed, silicon view |
| function_typical | 594 to 606 mV | 600.6 | | | | untrimmed, mixed |
| function_corners | 584 to 616 mV | 600.6 | 600.5 | 598.3 | 598.7 | untrimmed, mixed |
| untrimmed_corners (project row) | 592 to 608 mV | | 600.9 | 600.5 | 601.0 | untrimmed, mixed |
| untrimmed_spread_samples (project row, stretch) | within +-15 mV at 3 sigma | -24.4 to +28.3 | | | | untrimmed, mixed, missed |
| iref_typical | 1.9 to 2.1 uA | 2.002 | | | | untrimmed, mixed |
| iref_regulation | at most 1 % | 0.0010 | 0.0014 | 0.0009 | 0.0011 | untrimmed, mixed |
| supply_current | at most 60 uA | 30.2 | | | | untrimmed, mixed |
| psrr | at least 55 dB | 66.2 | 58.8 | 69.7 | 65.7 | untrimmed, mixed |
| startup_settle | at most 20 us | 8.6 | 11.5 | 8.6 | 14.2 | untrimmed, mixed |
| startup_settle_samples (project row) | at most 20 us | | 10.8 to 13.0 | | 10.2 to 15.9 | untrimmed, mixed |
| startup_settle_slow_hot (project row, ss, 85 C, 1.62 V, passives high) | at most 20 us | | 13.1 with the MIM on vref, 10.2 unloaded | | | untrimmed, mixed |
| startup_level | at least 500 mV | 600.6 | 600.5 | 598.3 | 598.7 | untrimmed, mixed |
| ota_loop_gain (project row) | at least 30 dB | 36.7 | 37.5 | 34.9 | 31.9 | untrimmed, mixed |
| ota_saturation (project row) | at least 50 mV | 411 | 101 | 247 | 164 | untrimmed, mixed |
| ota_phase_margin | at least 50 deg | 58.3 | 62.1 | 55.1 | 62.5 | untrimmed, mixed |
| input_loop_phase_margin | at least 50 deg | 57.9 | 67.6 | 52.3 | 60.2 | untrimmed, mixed |
| output_loop_phase_margin | at least 50 deg | 70.7 | 83.0 | 61.3 | 69.8 | untrimmed, mixed |
| mirror_peaking | at most 1 dB | 0 | 0 | 0 | 0 | untrimmed, mixed |
| noise_1khz (stretch) | at most 250 nV/rtHz | 1087 | 1083 | 1120 | 1005 | untrimmed, mixed, missed |
| noise_silicon_1khz (project row, stretch) | at most 250 nV/rtHz | 1371 | 1443 | 1339 | 1341 | untrimmed, silicon view, missed |
| model_agreement | at most 1 mV | 0.091 | 0.092 | 0.058 | 0.087 | trimmed, model against mixed |
| untrimmed_spread (stretch) | at most 15 mV | 25.8 | 26.6 | 25.0 | 25.6 | untrimmed, model, missed |

The procedure picks slope code 10 (9 at fast_hot) and vref codes 17 to 19 in the kit as simulated, and slope code 4 with vref code 10 in the silicon view, at every corner. With the vref code alone (slope code 8) the same parts drift 32.0 to 35.7 ppm/C simulated and 44.4 to 46.0 ppm/C in the silicon view (`make slope-codes` on the netlists of that run), and the design before the slope field trimmed to 30.8 to 34.9 and 46.0 to 47.5 ppm/C (signoff run of commit d782220). The slope field's tree in series with the OTA's inverting input, with the a-side replica path in series with the other input, leaves PSRR at 58.8 dB at slow_cold, where the design before the slope field gave 59.3 dB, and at 66.2 dB at tt, where it gave 69.5 dB (design notes "Slope trim field" and "PSRR attempts").

The configuration crossings (signoff/crossings.toml) holds the PSRR row at two crossings that the four corners leave out, on the same netlists, layouts and psrr testbench. `signoff run signoff/crossings.toml` on commit 79a9deb (2026-12-27) ended in SIGNOFF OPEN with its one row missed and listed:

| row | limit | ss, -40 C, 1.62 V, passives low | sf, -40 C, 1.62 V, passives high | state |
|---|---|---|---|---|
| psrr_crossings (project row) | at least 55 dB | 54.8 | 53.9 | untrimmed, mixed, missed |

At both cold, low-supply crossings the OTA's tail, a bank unit without a cascode, has little headroom, and its current follows the supply (design note "PSRR attempts").

Power-on, wake-up, brown-out and power-down are project rows. The ramp rows run the startup testbench with ramps of 1, 10, 100 and 1000 us, and the figures are given in that order.

| row | limit | tt | slow_cold | fast_hot | fs_hot | state |
|---|---|---|---|---|---|---|
| startup_peak | at most 660 mV | 602.6, 602.8, 607.5, 600.7 | 601.0, 601.0, 601.4, 600.5 | 606.6, 607.6, 613.4, 598.3 | 604.4, 600.1, 598.8, 598.7 | met |
| startup_settle_12us | at most 12 us | 10.4, 8.6, 0, 0 | 14.1, 11.5, 0, 0 | 9.1, 8.6, 0, 0 | 7.4, 14.2, 0, 0 | missed |
| startup_settle_8us (stretch) | at most 8 us | as above | | | | missed |
| startup_releases | exactly 1 | 1, 1, 2, 1 | 1, 1, 2, 3 | 1, 1, 2, 1 | 1, 1, 1, 1 | missed |
| startup_peak_samples | at most 660 mV | | 580.0 to 620.9 | | 578.7 to 617.0 | met |
| startup_samples_12us | at most 12 us | | 10.8 to 13.0 | | 10.2 to 15.9 | missed |
| startup_releases_samples | exactly 1 | | 1 | | 1 | met |
| brownout_peak | at most 660 mV | 601.5 | 601.6 | 614.1 | 604.1 | met |
| brownout_settle | at most 20 us | 12.2 | 11.6 | 10.2 | 11.3 | met |
| brownout_releases | at most 1 | 1 | 1 | 0 | 0 | met |
| wake_time | at most 20 us | 11.1 | 12.9 | 11.6 | 17.4 | met |
| wake_time_12us (stretch) | at most 12 us | 11.1 | 12.9 | 11.6 | 17.4 | missed |
| wake_peak | at most 660 mV | 601.5 | 601.4 | 612.1 | 631.2 | met |
| wake_releases | at most 1 | 1 | 1 | 1 | 1 | met |
| wake_restarts | at least 1 | 1 | 1 | 1 | 1 | met |
| wake_off | at most 10 mV | 0.39 | 0.46 | 0.52 | 1.20 | met |
| wake_time_samples | at most 20 us | | 11.9 to 14.5 | | | met |
| wake_peak_samples | at most 660 mV | | 580.4 to 621.3 | | | met |
| wake_releases_samples | at most 1 | | 1 | | | met |
| pd_current_tt | at most 10 nA | 0.51 | | | | met |
| pd_current_1na (stretch) | at most 1 nA | 0.51 | | | | met |
| pd_current | at most 200 nA | 0.51 | 0.37 | 6.0 | 16.6 | met |
| pd_vref | at most 10 mV | 0.05 | 0.04 | 0.23 | 0.79 | met |
| pd_iref | at most 1 nA | 0.006 | 0.001 | 0.017 | 0.028 | met |

Every power-down figure is the larger of the two trim levels (every pin low, every pin high). The planted faults are caught: trim_level3_swapped and slope_bits_crossed (the slope tree's first and last levels on each other's bit) by function_typical, startup_feed_on_sense by model_agreement, and powerdown_feed_left_on by pd_current_tt. With the MIM on vref the start-up keeps vref under 632 mV on every ramp, wake-up and dip, lets go once on every 1 and 10 us ramp, wake-up and sample and at most once after a dip, and settles within 14.2 us of the end of the 10 us ramp at the four corners and 13.1 us at ss, 85 C, 1.62 V. The 100 us and 1 ms ramps still release two or three times, and the 12 us rows are missed (design note "Start-up settling, attempts"). With nothing on vref, which the datasheet's operating conditions allow, the 10 us ramp settles within 12.8 us at every corner but peaks at 694 mV at fs_hot, over the 660 mV of startup_peak, and a wake-up there reaches 738 mV (`signoff sim signoff/lemtrimref.toml startup --at vref_mim=0` and a scratch copy of the wakeup testbench with the load removed, on the netlists of commit 79a9deb). No row holds the unloaded case yet, and the pending list carries it.

The silicon bench also prints the range of iref and of the supply current over its sweep, which the datasheet gives beside the simulated one. In silicon iref follows the res_xhigh_po resistance, about +2500 ppm/C, where ngspice shows it flat.

The three drawn blocks also sign off alone, each in its own configuration at the same four corners: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and one row on the extracted block. The planted layout fault (a Q2 emitter left off its strap) is caught there by LVS. The figures come from `signoff run` of signoff/bgr_core.toml, signoff/ota.toml and signoff/fvf_mirror.toml on commit 79a9deb (each SIGNOFF PASS, 2026-12-27).

| block | area | row | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|---|---|
| bgr_core | 57275 um2 | balance_current, 1.6 to 2.5 uA | 2.00 | 1.74 | 2.35 | 1.74 |
| ota | 47755 um2 | dc_gain, at least 30 dB | 44.9 | 45.1 | 43.9 | 40.1 |
| fvf_mirror | 47601 um2 | copy_error, at most 0.5 % | 0.00007 | 0.00005 | 0.0003 | 0.0001 |

The transistor noise figure leaves out the thermal noise of every res_xhigh_po body, which ngspice does not model (design note "res_xhigh_po body in ngspice"), and the silicon view puts it back. The mirror's copy error is taken on nominal devices, so it shows the bank's wiring, not its mismatch.

Rows that are not met, and parts that are not built, are listed with their reasons in signoff/pending, which CI prints.

### Trim

Each part is trimmed at two temperatures: the chord of vref from 27 to 85 C at the nominal codes sets the slope code, and the vref code is then the tap nearest 600 mV at 27 C at that slope code. The datasheet gives the tester's steps and a worked example.

## Blocks

| block | file | layout | ports |
|---|---|---|---|
| top level | netlist/lemtrimref.spice | not drawn | vdd vss vref iref trim4 trim3 trim2 trim1 trim0 en slope3 slope2 slope1 slope0 |
| core | netlist/bgr_core.spice | layout/bgr_core.tcl, doc/layout_bgr_core.png | na nb sa sb0 to sb15 vss |
| OTA | netlist/ota.spice | layout/ota.tcl, doc/layout_ota.png | vdd vss y inp inn out start enb |
| FVF mirror | netlist/fvf_mirror.spice | layout/fvf_mirror.tcl, doc/layout_fvf_mirror.png | vdd vss ctl y na nb top iref, a port pair for each local loop, en enb |
| start-up and enable | netlist/startup.spice | not drawn | vdd vss sense y ctl start en enx enb |
| trim | netlist/trim.spice | not drawn | vdd vss top vref trim4 trim3 trim2 trim1 trim0 slope3 slope2 slope1 slope0 sb0 to sb15 sbp sa sap |

`lemtrimref_loops` in the top level brings out every loop (the OTA output and ctl, and each gain stage of the mirror with the gate it drives) so that the stability testbench can open them. `lemtrimref` joins the pairs. The drawn fvf_mirror labels each pair as two ports, so the loops open on its extraction too.

Each layout script places the kit's generator devices (`magic::gencell`) with the matching its block needs and wires them by hand: the pnps as a 5 by 5 array with Q1 in the middle, the eight Q2 units around it and a ring of sixteen dummies, the core's resistors as interdigitated 5.73 um bars with dummies, the two slope tap strings as one row of interdigitated short bars, the OTA pair cross-coupled, each finger in its own n-well on vdd, its load and degeneration interdigitated with dummies, and the mirror's eight bank units as one mirror-symmetric row of fingers with dummies on the gate line y. Each block ties the substrate to vss. signoff/bgr_core.toml, signoff/ota.toml and signoff/fvf_mirror.toml sign each block off alone, and signoff/lemtrimref.toml gives the three cells their layouts, so every bench simulates their extraction.

## Set-up and use

The project needs ngspice 45, Magic 8.3, the sky130A PDK under `PDK_ROOT`, Python 3.11 with pip, GNU make, and `signoff`, the sign-off command of this workplace, which judges every row of the specification from the testbenches and prints a verdict. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

```
make run     # draws the layouts, then the reference at tt: prints vref_mv, iref_ua and idd_ua
make test    # pytest on the measurement code, the layouts, then signoff run on each configuration
```

Both commands install the Python packages that the project imports (numpy, scipy, pytest). `.ci/run` also installs make, runs `make run` on its fresh checkout and then calls `make test`, and it prints signoff/pending, its wall time and the CPU time of all it ran.

Longer runs outside CI:

| target | what it runs |
|---|---|
| `make layout` | runs each layout/*.tcl through Magic into build/mag (part of `make test`) |
| `make layout-png` | redraws doc/layout_*.png from build/mag with layout/render.py, which needs KLayout's Python module (`PYTHON_EXE`) |
| `make corners` | every testbench at tt, slow_cold, fast_hot and fs_hot, one at a time |
| `make -j2 datasheet-runs plots` | the trim and silicon testbenches at the four corners and the model at tt into build/datasheet, then the datasheet's plots, which also read the last whole signoff run |
| `make crossings` | op, psrr, iref, startup, wakeup, brownout, stability and trim once at each of ss -40 C 1.98 V, ff 85 C 1.62 V, ss -40 C 1.62 V and ff 85 C 1.98 V, with the passives of the case (design note "Benches at the crossings") |
| `make slope-codes` | vref from -40 to 85 C at tt and 1.8 V at slope codes 0, 4, 8, 12 and 15 on both views, into build/slope_codes for the datasheet's plot (design note "Slope trim field") |
| `make noise-contributors` | the five largest noise contributors at 1 kHz at tt (design note "Noise contributors at 1 kHz") |
| `make startup-extremes` | the start-up at ss -40 C 1.98 V, ff 85 C 1.62 V, ss -40 C 1.62 V with low resistors and 6 mV of adverse OTA offset, and one mismatch sample (design note "Start-up at the extreme crossings") |
| `make res-check` | the one-resistor deck for the res_xhigh_po body (design note "res_xhigh_po body in ngspice") |
| `make stability-deck` | regenerates benches/stability.sp from benches/make_stability.py |

## Testbenches

| bench | deck | figures |
|---|---|---|
| op | benches/op.sp, 100 us from a 10 us supply ramp | vref_mv, iref_ua, idd_ua, each bank drain against vx, ota_sat_margin_mv (the OTA device it comes from is named in the log) |
| psrr | benches/psrr.sp, AC from the supply with the MIM load on vref | psrr_1k_db |
| iref | benches/iref.sp, the iref node swept slowly from 0.1 to 1.0 V | change_pct |
| startup | benches/startup.sp, a supply ramp through 10 Ohm of `ramp_us` (10 us unless a row sweeps it over 1 us to 1 ms, with the step capped at 200 ns on the slow ramps) | settle_us, vref_final_mv, vref_peak_mv, releases (falls of the start-up's output) |
| wakeup | benches/wakeup.sp, supply up, en raised three times | wake_us (worst of three), wake_peak_mv, wake_releases_max, wake_releases_min, off_vref_mv |
| brownout | benches/brownout.sp, supply falls to 0.5 V in 5 us, stays 20 us and rises back in 10 us | bo_settle_us, bo_peak_mv, bo_releases |
| powerdown | benches/powerdown.sp, en low, every trim pin low or, with `trim_high`, every pin high | pd_idd_na, pd_vref_mv, pd_iref_na, averaged over 250 to 300 us |
| stability | benches/stability.sp, a Tian probe on each loop | ota_pm_deg, input_pm_deg, output_pm_deg, peaking_db, ota_dc_gain_db (at 10 Hz), ota_crossing_khz |
| noise | benches/noise.sp, .noise at vref | vref_1k_nv |
| trim | `python3 -m lemtrimref.trim_bench`: the two-field trim procedure (slope code from 27 and 85 C, then the vref code at 27 C), then the sweep at the chosen codes | slope_code, slope_code_margin, chord_ppm, code, code_margin, vref_error_mv, tc_box_ppm, vref_code16_error_mv, vref_slope_shift_mv, jump_points |
| silicon | `python3 -m lemtrimref.silicon_bench`: the same procedure and sweep and a .noise with every res_xhigh_po body given the kit's temperature coefficient and thermal noise | tc_box_ppm, vref_error_mv, slope_code, slope_code_margin, vref_1k_nv, iref_min_ua, iref_max_ua, idd_min_ua, idd_max_ua, code |
| model | `python3 -m lemtrimref.model_bench`: block runs from the decks in benches/model, the model with both trim fields, then a whole-circuit sweep at the model's two codes | agreement_mv, model_code, model_slope_code, spread_3sigma_mv, the spread by source and the yield after both trims |
| balance, gain, mirror | benches/blocks/*.sp, one drawn block alone | balance_ua, gain_db, copy_error_pct |

Every whole-circuit bench loads vref with a 70 by 70 um MIM capacitor (10 pF at typical and more with capacitors high; the startup bench leaves vref unloaded when its parameter `vref_mim` is 0) and iref with an nfet diode near 0.5 V and 200 fF of wiring, the next stages. Every deck that works at a DC point (psrr, stability, noise) takes it from a transient and fails unless vref, iref and na lie in their windows. The trim bench takes one start-up transient at 27 C and 1.8 V and reaches every other supply and temperature by a node set from the neighbouring point, with the same windows and a 3 mV jump check on every point. A point that continuation, two half steps and a fresh start-up transient give alike is kept as a real step and counted (design note "Trim bench by continuation"). The silicon bench writes, at run time, a renamed copy of the kit's res_xhigh_po cells with the body's coefficient and a noise branch put back, renames every instance of the netlist it is given, checks one resistor against the kit and then runs the trim sweep with an iref window wide enough for the silicon current (design note "res_xhigh_po body in ngspice"); no kit text is kept in the project. Every deck ties en to vdd except wakeup and powerdown. A release is a fall of the start-up's output from above 0.6 to below 0.4 of the supply, counted once the supply is above 0.6 V, and the wakeup and brownout posts fail when vref does not come back into 0.55 to 0.65 V. The figures are computed by `lemtrimref.post` and `lemtrimref.measure`, which tests/ covers with curves of known answer.

## Documents

The datasheet (doc/datasheet.md) gives the pins, operating conditions, electrical characteristics from the last whole run, typical curves and the trim procedure. Its plots come from `make -j2 datasheet-runs plots` (doc/make_plots.py, which needs matplotlib), and the layout pictures from `make layout-png`. The design review (in doc) holds the review table of the plan, of the first circuit, of the extracted design and of the plan beyond the specification, and the design notes (in doc/notes) hold a short note on each design failure met so far, with its cause and fix.
