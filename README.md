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
  ota        sa, sb ──► degenerated lvt pair in its own wells, degenerated lvt load, 11 pF ──► ctl
  startup    na against a replica VEB (vrep); until release it pulls y down and ctl up
```

The OTA moves ctl until the taps sa and sb are level, which makes na equal nb and sets the PTAT-plus-VEB current of a Banba cell. MNIN draws that current from x, the FVF makes the gate line y carry it to every bank device, and two bank units feed the trim string, so Vref = 2 I R3(code). MNIN and the OTA's load share one current density and one source degeneration, so ctl rests at the load's diode voltage.

## Results

Every figure below comes from one whole run, `.ci/run` on a clean clone of commit 6c20745 on 2026-12-25 (`signoff run` on each configuration in signoff/, 842 s). The core (bgr_core), the OTA and the FVF mirror are simulated from their Magic extraction (capacitance only), while the start-up and the trim stay schematics with estimated wire loads between the blocks. signoff calls such a mixed run "on the schematic". A sampled row gives the range over its 20 fixed-seed mismatch samples.

| row | limit | tt | slow_cold | fast_hot | trim state | status |
|---|---|---|---|---|---|---|
| vref_trimmed | at most 6 mV | 2.04 | 1.96 | 1.09 | trimmed | met |
| vref_trimmed_mismatch | at most 6 mV | 0.74 to 3.82 | | | trimmed | met |
| vref_trimmed_mismatch_corners (project row) | at most 6 mV | | 0.69 to 3.73 | 0.62 to 3.30 | trimmed | met |
| code_margin (project row) | at least 2 | 2 to 15 | 1 to 15 | 2 to 15 | trimmed | missed at slow_cold, sample 2 |
| drift | at most 50 ppm/C | 31.6 | 34.1 | 14.4 | trimmed | met |
| function_typical | 594 to 606 mV | 600.2 | | | untrimmed | met |
| function_corners | 584 to 616 mV | 600.2 | 599.9 | 599.8 | untrimmed | met |
| untrimmed_corners (project row) | 592 to 608 mV | | 600.4 | 600.0 | untrimmed | met |
| untrimmed_spread_samples (project row, stretch) | within +-15 mV at 3 sigma | -18.6 to +26.9 | | | untrimmed | missed, stretch |
| iref_typical | 1.9 to 2.1 uA | 2.001 | | | untrimmed | met |
| iref_regulation | at most 1 % | 0.0010 | 0.0013 | 0.0008 | untrimmed | met |
| supply_current | at most 60 uA | 30.2 | | | untrimmed | met |
| psrr | at least 55 dB | 62.1 | 58.9 | 58.0 | untrimmed | met |
| startup_settle | at most 20 us | 15.8 | 16.2 | 12.8 | untrimmed | met |
| startup_settle_samples (project row) | at most 20 us | | 14.7 to 17.0 | | untrimmed | met |
| startup_level | at least 500 mV | 600.2 | 599.9 | 599.8 | untrimmed | met |
| ota_phase_margin | at least 50 deg | 60.8 | 63.9 | 70.3 | untrimmed | met |
| input_loop_phase_margin | at least 50 deg | 58.3 | 67.9 | 52.7 | untrimmed | met |
| output_loop_phase_margin | at least 50 deg | 71.8 | 83.9 | 62.5 | untrimmed | met |
| mirror_peaking | at most 1 dB | 0 | 0 | 0 | untrimmed | met |
| noise_1khz (stretch) | at most 250 nV/rtHz | 1175 | 1101 | 1256 | untrimmed | missed, stretch |
| model_agreement | at most 1 mV | 0.040 | 0.059 | 0.044 | trimmed, model against transistors | met |
| silicon_drift (project row) | at most 50 ppm/C | 42.0 | 44.1 | 54.6 | trimmed, model | missed at fast_hot |
| silicon_error (project row) | at most 6 mV | 2.43 | 2.22 | 2.63 | trimmed, model | met |
| untrimmed_spread (stretch) | at most 15 mV | 25.4 | 26.3 | 24.5 | untrimmed, model | missed, stretch |

The three drawn blocks also sign off alone, each in its own configuration, with SIGNOFF PASS in the same run: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and one row on the extracted block. The planted layout fault (a Q2 emitter left off its strap) is caught there by LVS.

| block | area | wiring capacitance | row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| bgr_core | 33432 um2 | 196 fF | balance_current, 1.6 to 2.5 uA | 2.00 | 1.74 | 2.35 |
| ota | 37238 um2 | 1532 fF | dc_gain, at least 30 dB | 41.9 | 41.9 | 39.6 |
| fvf_mirror | 40517 um2 | 2348 fF | copy_error, at most 0.5 % | 0.00003 | 0.00002 | 0 |

The iref bench holds its node at 90 mV before the rising sweep. Before that change (whole run at commit 20476e0) the first sample of the rise still carried the current of the 200 fF of wiring from the falling ramp and the row read 0.22 to 0.30 %. Every other figure of that run is the same as in the table.

The noise figure leaves out the thermal noise of every res_xhigh_po body, which ngspice does not model (design note "res_xhigh_po body in ngspice"). The mirror's copy error is taken on nominal devices, so it shows the bank's wiring, not its mismatch.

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

Each layout script places the kit's generator devices (`magic::gencell`) with the matching its block needs and wires them by hand: the pnps as a 3 by 3 array with Q1 in the middle, the core's resistors as interdigitated 5.73 um bars with dummies, the OTA pair cross-coupled in source-tied n-wells, its load and degeneration interdigitated with dummies, and the mirror's eight bank units as one mirror-symmetric row of fingers with dummies on the gate line y. Each block ties the substrate to vss. signoff/bgr_core.toml, signoff/ota.toml and signoff/fvf_mirror.toml sign each block off alone, and signoff/lemtrimref.toml gives the three cells their layouts, so every bench simulates their extraction.

## Set-up and use

The project needs ngspice 45, Magic 8.3, the sky130A PDK under `PDK_ROOT`, Python 3.11 with pip, GNU make, and `signoff`, the sign-off command of this workplace, which judges every row of the specification from the testbenches and prints a verdict. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

```
make run     # the reference at tt: prints vref_mv, iref_ua and idd_ua
make test    # pytest on the measurement code, the layouts, then signoff run on each configuration
```

Both commands install the Python packages that the project imports (numpy, scipy, pytest). `.ci/run` also installs make and calls `make test`.

Longer runs outside CI:

| target | what it runs |
|---|---|
| `make layout` | runs each layout/*.tcl through Magic into build/mag (part of `make test`) |
| `make layout-png` | redraws doc/layout_*.png from build/mag with layout/render.py, which needs KLayout's Python module (`PYTHON_EXE`) |
| `make corners` | every testbench at tt, slow_cold and fast_hot, one at a time |
| `make crossings` | op, psrr, iref, startup, stability and trim once at each of ss -40 C 1.98 V, ff 85 C 1.62 V, ss -40 C 1.62 V and ff 85 C 1.98 V, with the passives of the case (design note "Benches at the crossings") |
| `make noise-contributors` | the five largest noise contributors at 1 kHz at tt (design note "Noise contributors at 1 kHz") |
| `make startup-extremes` | the start-up at ss -40 C 1.98 V, ff 85 C 1.62 V, ss -40 C 1.62 V with low resistors and 6 mV of adverse OTA offset, and one mismatch sample (design note "Start-up at the extreme crossings") |
| `make res-check` | the one-resistor deck for the res_xhigh_po body (design note "res_xhigh_po body in ngspice") |
| `make stability-deck` | regenerates benches/stability.sp from benches/make_stability.py |

## Testbenches

| bench | deck | figures |
|---|---|---|
| op | benches/op.sp, 100 us from a 10 us supply ramp | vref_mv, iref_ua, idd_ua, each bank drain against vx |
| psrr | benches/psrr.sp, AC from the supply with 10 pF on vref | psrr_1k_db |
| iref | benches/iref.sp, the iref node swept slowly from 0.1 to 1.0 V | change_pct |
| startup | benches/startup.sp, 10 us ramp through 10 Ohm | settle_us, vref_final_mv, vref_peak_mv |
| stability | benches/stability.sp, a Tian probe on each loop | ota_pm_deg, input_pm_deg, output_pm_deg, peaking_db, ota_dc_gain_db (at 10 Hz), ota_crossing_khz |
| noise | benches/noise.sp, .noise at vref | vref_1k_nv |
| trim | `python3 -m lemtrimref.trim_bench` | code, code_margin, vref_error_mv, tc_box_ppm, vref_code16_error_mv |
| model | `python3 -m lemtrimref.model_bench`: block runs, the model, then a whole-circuit sweep at the model's code | agreement_mv, model_code, silicon_drift_ppm, silicon_error_mv, spread_3sigma_mv |
| balance, gain, mirror | benches/blocks/*.sp, one drawn block alone | balance_ua, gain_db, copy_error_pct |

Every whole-circuit bench loads vref with 10 pF and iref with an nfet diode near 0.5 V and 200 fF of wiring, the next stages. Every deck that works at a DC point (psrr, stability, noise) takes it from a transient and fails unless vref, iref and na lie in their windows. The trim bench takes one start-up transient at 27 C and 1.8 V and reaches every other supply and temperature by a node set from the neighbouring point, with the same windows and a 3 mV jump check on every point (design note "Trim bench by continuation"). The figures are computed by `lemtrimref.post` and `lemtrimref.measure`, which tests/ covers with curves of known answer.

## Documents

The datasheet (doc/datasheet.md) gives the pins, operating conditions, electrical characteristics from the last whole run, typical curves and the trim procedure. Its plots come from `make datasheet-runs plots` (doc/make_plots.py, which needs matplotlib), and the layout pictures from `make layout-png`. The design review (in doc) holds the review table of the plan and of the first circuit, and the design notes (in doc/notes) hold a short note on each design failure met so far, with its cause and fix.
