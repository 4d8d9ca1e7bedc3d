# lemtrimref datasheet

lemtrimref is a trimmed 600 mV current-mode bandgap reference for SKY130 (sky130A). It serves the ADC and bias network of a battery-powered sensing chip. A 1:8 pnp core with split shunts sets a PTAT-plus-VEB current. An OTA closes the loop on the shunt taps, and a PMOS flipped-voltage-follower (FVF) mirror copies that current into the core branches, into a 5-bit trim string that gives vref, and into a 2 uA output on iref. Every output of the mirror works with its drain held at one reference level vx by a super-cascode, so the four copies see the same source-drain voltage at every supply, temperature and trim code.

## Features

- 600 mV at code 16, trimmed at 27 C in 2 mV steps over 568 to 630 mV
- Within 6 mV of 600 mV after the trim over 1.62 to 1.98 V and -40 to 85 C
- 2 uA reference current sourced into 0.1 to 1.0 V
- 30 uA supply current at typical
- Supply rejection of 58 dB or more at 1 kHz with 10 pF on vref
- Settles within 20 us of the end of a 10 us supply ramp (12.8 to 17.0 us simulated), with an injecting start-up that tracks VEB
- Five static trim pins, with no decoder and no clock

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

The OTA drives ctl until the taps sa and sb are level, which makes na equal nb. MNIN then draws the core current from x, the FVF puts it on the gate line y, and every bank device copies it. Two bank units (4 uA) feed the trim string, so vref = 2 I R3(code), a ratio of resistors times VEB and VT. The start-up compares na with a replica VEB and, until Q1 conducts, pulls y down and ctl up.

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | ground and substrate |
| vref | output | reference voltage, 600 mV at code 16 |
| iref | output | 2 uA reference current, sourced |
| trim4 | input | trim code, most significant bit |
| trim3 | input | trim code |
| trim2 | input | trim code |
| trim1 | input | trim code |
| trim0 | input | trim code, least significant bit |

## Operating conditions

| condition | range | note |
|---|---|---|
| supply vdd | 1.62 to 1.98 V, 1.8 V typical | |
| temperature | -40 to 85 C, 27 C typical | |
| vref load | up to 10 pF into a high-impedance input | the testbenches use a 10 pF mim capacitor |
| iref load | 0.1 to 1.0 V at the pin | the testbenches use an nfet diode (w=32 l=2, near 0.5 V at 2 uA) with 200 fF of wiring |
| trim pins | static, at vss or at vdd | the testbenches drive each pin through 1 kOhm |

vref comes from a tap of a 150 kOhm string, so its source resistance is about 150 kOhm plus at most 3 kOhm of tree. The input it drives must draw almost no current. For example, 1 nA drawn from vref lowers it by about 0.15 mV. The trim pins have no pull resistor inside the block and must never float.

## Electrical characteristics

Typical is the tt corner (typical devices, 1.8 V, 27 C). Minimum and maximum are taken over tt, slow_cold (ss, resistors and capacitors high, 1.62 V, -40 C) and fast_hot (ff, resistors and capacitors low, 1.98 V, 85 C), and over the mismatch samples where the row says so. Every sample set is the 20 fixed seeds of signoff.

Unless the run column says otherwise, every figure comes from the run of record, `signoff run signoff/lemtrimref.toml` at commit 20476e0 on 2026-12-25, whose bench folders are build/signoff/lemtrimref/spec/BENCH/CORNER. The run column gives the bench. In the state column, "mixed" means that bgr_core, ota and fvf_mirror are simulated from their Magic extraction (capacitance only) while startup and trim stay schematics with estimated wire loads between the blocks. signoff reports such a run as "on the schematic". The clean-clone CI run of commit 6c20745 on the same day repeated every figure of the run of record except the iref change, which the fixed deck gives as in the table, and it gave the model's figures of the section on the silicon estimate. Nothing in the table comes from the Python model; its figures are in the section on the silicon estimate.

### Reference voltage and trim

| parameter | conditions | min | typ | max | unit | limit | state | run |
|---|---|---|---|---|---|---|---|---|
| vref at code 16 | 27 C, 1.8 V, each corner's process | 599.99 | 600.16 | 600.38 | mV | 594 to 606 at tt, 592 to 608 at the extreme corners | untrimmed, mixed | trim, op |
| vref at code 16 | each corner's own supply and temperature | 599.83 | 600.16 | 600.16 | mV | 584 to 616 | untrimmed, mixed | op |
| vref spread at code 16 | 27 C, 1.8 V, 20 samples at tt, mean +4.1 mV, sigma 7.6 mV | -18.6 | | +26.9 | mV (3 sigma) | +-15 (stretch) | untrimmed, mixed | trim |
| trimmed error, largest \|vref - 600 mV\| | 1.62 to 1.98 V, -40 to 85 C, nominal devices | 1.09 | 2.04 | 2.04 | mV | at most 6 | trimmed, mixed | trim |
| trimmed error, largest \|vref - 600 mV\| | the same, 20 samples at each corner | 0.62 | | 3.82 | mV | at most 6 | trimmed, mixed | trim |
| drift, box method | -40 to 85 C at the corner's supply, nominal devices | 14.4 | 31.6 | 34.1 | ppm/C | at most 50 | trimmed, mixed | trim |
| chosen code | 27 C, 1.8 V, nominal devices | 16 | 16 | 16 | | | trimmed, mixed | trim |
| code margin, min(code, 31 - code) | 20 samples at each corner | 1 | | 15 | | at least 2 (missed on one sample) | trimmed, mixed | trim |
| trim step | 27 C, 1.8 V, between adjacent codes | 1.994 | 1.997 | 2.002 | mV | | untrimmed, mixed | build/datasheet/trim.CORNER |
| vref at code 0 | 27 C, 1.8 V | 567.95 | 568.20 | 568.48 | mV | | untrimmed, mixed | build/datasheet/trim.CORNER |
| vref at code 31 | 27 C, 1.8 V | 630.02 | 630.11 | 630.28 | mV | | untrimmed, mixed | build/datasheet/trim.CORNER |

### Supply, current output, rejection and start-up

| parameter | conditions | min | typ | max | unit | limit | state | run |
|---|---|---|---|---|---|---|---|---|
| supply current | end of a transient, both outputs loaded | 25.4 | 30.2 | 36.7 | uA | at most 60 at tt | untrimmed, mixed | op |
| iref | into the nfet diode near 0.5 V | 1.740 | 2.001 | 2.353 | uA | 1.9 to 2.1 at tt | untrimmed, mixed | op |
| iref change | node swept from 0.1 to 1.0 V | 0.0008 | 0.0010 | 0.0013 | % | at most 1 | untrimmed, mixed | iref, `signoff sim signoff/lemtrimref.toml iref --corner CORNER` after the deck fix below |
| PSRR | 1 kHz, 10 pF on vref | 58.0 | 62.1 | 62.1 | dB | at least 55 | untrimmed, mixed | psrr |
| start-up settling, vref within 1 % | after the end of a 10 us ramp through 10 Ohm | 12.8 | 15.8 | 16.2 | us | at most 20 | untrimmed, mixed | startup |
| start-up settling, vref within 1 % | the same, 20 samples at slow_cold | 14.7 | | 17.0 | us | at most 20 | untrimmed, mixed | startup |
| vref at the end of start-up | 80 us | 599.83 | 600.16 | 600.16 | mV | at least 500 | untrimmed, mixed | startup |
| vref peak during start-up | 10 us ramp | 600.4 | 713.3 | 713.3 | mV | | untrimmed, mixed | startup |
| output noise density | 1 kHz | 1101 | 1175 | 1256 | nV/rtHz | at most 250 (stretch) | untrimmed, mixed | noise |
| output noise | 0.1 to 10 Hz, integrated from the spectrum by doc/make_plots.py | 69 | 72 | 76 | uV rms | | untrimmed, mixed | noise |

Both noise figures leave out the thermal noise of every res_xhigh_po body, which ngspice does not model (design note "res_xhigh_po body in ngspice").

### Reference current and supply current over temperature

This table gives iref and the supply current over -40 to 85 C and 1.62 to 1.98 V at each corner's process and passives, fs_hot (fs, resistors and capacitors high) included. Each corner is first trimmed at 27 C and 1.8 V, and every corner chose code 16, so these are trimmed figures on nominal devices. The simulated columns show the kit as ngspice simulates it (trim bench). The silicon view columns come from the silicon bench, which gives every res_xhigh_po body the kit's temperature coefficient and thermal noise and keeps the body at its ngspice value at 27 C.

| parameter | corner | simulated, min | simulated, max | silicon view, min | silicon view, max | unit | state |
|---|---|---|---|---|---|---|---|
| iref | tt | 1.994 | 2.001 | 1.693 | 2.312 | uA | trimmed, code 16, mixed |
| iref | slow_cold | 1.735 | 1.741 | 1.461 | 2.033 | uA | trimmed, code 16, mixed |
| iref | fast_hot | 2.346 | 2.353 | 2.008 | 2.692 | uA | trimmed, code 16, mixed |
| iref | fs_hot | 1.736 | 1.742 | 1.461 | 2.033 | uA | trimmed, code 16, mixed |
| supply current | tt | 29.4 | 30.8 | 25.0 | 35.6 | uA | trimmed, code 16, mixed |
| supply current | slow_cold | 25.4 | 26.5 | 21.4 | 31.0 | uA | trimmed, code 16, mixed |
| supply current | fast_hot | 34.9 | 36.6 | 29.8 | 41.9 | uA | trimmed, code 16, mixed |
| supply current | fs_hot | 25.6 | 27.0 | 21.6 | 31.5 | uA | trimmed, code 16, mixed |

The figures come from `make -j2 datasheet-runs` on 2026-12-25, run on the working tree of commit 370de60. The tree held uncommitted changes to the benches' curve writer, the Makefile, doc/make_plots.py, the tests and a design note, and none in netlist/, layout/ or signoff/. For each CORNER of tt, slow_cold, fast_hot and fs_hot the target runs

```
signoff sim signoff/lemtrimref.toml trim --corner CORNER --samples 0 -j 1 --out build/datasheet/trim.CORNER
signoff sim signoff/lemtrimref.toml silicon --corner CORNER --samples 0 -j 1 --out build/datasheet/silicon.CORNER
```

and each figure is an extreme of curves.csv in build/datasheet/BENCH.CORNER/spec/BENCH/CORNER.

![iref and supply current against temperature](plots/iref_temperature.png)

The plot shows each corner at its own supply. slow_cold and fs_hot have the same resistors, so their iref curves lie on top of each other.

In simulation iref stays within 0.4 % at every corner. The core current is a PTAT part plus a VEB part, each across a resistor, and we balanced the two with resistors that ngspice holds constant. ngspice builds every res_xhigh_po body as a behavioural resistor and drops its temperature coefficient (design note "res_xhigh_po body in ngspice"). In silicon the body falls by about 2470 ppm/C at tt and by 2320 to 2620 ppm/C over the corners (the silicon bench prints it as body_tc1), and the core current rises by the same fraction. iref therefore behaves like a roughly constant voltage across a res_xhigh_po resistor. At tt it runs from 1.69 uA at -40 C to 2.31 uA at 85 C, and both views agree at 27 C. vref is the same current times R3, a resistor of the same type, so there the coefficient cancels to first order. Only the shift of VEB with the changing current remains, and the box drift reads 45.6 to 47.3 ppm/C in the silicon view against 31.1 to 34.5 ppm/C simulated in these runs. The supply current stays between 14.6 and 15.6 times iref in both views, so it moves with iref by about the same fraction.

A stage fed by iref should treat it as a current set by a res_xhigh_po resistor and not as a flat current. A bias network that needs a flat current must allow for +2500 ppm/C, which is about -15 % at -40 C and +16 % at 85 C around the 27 C value, on top of the corner spread of 1.74 to 2.35 uA at 27 C. For example, a 1:5 mirror into a 10 uA tail gives 8.5 to 11.6 uA at tt and 7.3 to 13.5 uA over the corners. A stage that turns iref back into a voltage across its own res_xhigh_po resistor cancels the coefficient, as vref does.

### Stability

| parameter | conditions | min | typ | max | unit | limit | state | run |
|---|---|---|---|---|---|---|---|---|
| OTA loop phase margin | through the core | 60.8 | 60.8 | 70.3 | deg | at least 50 | untrimmed, mixed | stability |
| OTA loop gain | 10 Hz | 14.1 | 34.5 | 36.2 | dB | | untrimmed, mixed | stability |
| OTA loop crossing | | 36.3 | 39.3 | 39.8 | kHz | | untrimmed, mixed | stability |
| mirror input loop phase margin | FVF with its super-transistor | 52.7 | 58.3 | 67.9 | deg | at least 50 | untrimmed, mixed | stability |
| mirror output loops phase margin | smallest of the four super-cascodes | 62.5 | 71.8 | 83.9 | deg | at least 50 | untrimmed, mixed | stability |
| mirror peaking | current transfer into the iref load | 0 | 0 | 0 | dB | at most 1 | untrimmed, mixed | stability |

### Drawn blocks alone

Each drawn block also signs off alone in its own configuration, in the same run of record (build/signoff/BLOCK), on its extracted netlist.

| block | parameter | min | typ | max | unit | limit | state | run |
|---|---|---|---|---|---|---|---|---|
| bgr_core | balance current | 1.74 | 2.00 | 2.35 | uA | 1.6 to 2.5 | extracted | signoff/bgr_core.toml, balance |
| ota | DC gain | 39.6 | 41.9 | 41.9 | dB | at least 30 | extracted | signoff/ota.toml, gain |
| fvf_mirror | copy error, nominal devices | 0 | 0.00003 | 0.00003 | % | at most 0.5 | extracted | signoff/fvf_mirror.toml, mirror |

The mirror's copy error is taken on nominal devices, so it shows the bank's wiring and not its mismatch.

## Typical curves

Vref against temperature after the 27 C trim comes from one trim run at each corner on nominal devices, `signoff sim signoff/lemtrimref.toml trim --corner CORNER --samples 0 -j 1 --out build/datasheet/trim.CORNER`, because the run of record predates the bench's curve files. These runs were made on 2026-12-25 on commit 805ebb7 with the working tree's trim bench, which differs from 20476e0 only in writing curves.csv and codes.csv. The netlists are those of 20476e0 apart from comments, and every figure the three runs print (code, trimmed error, box drift, untrimmed value) equals the run of record's. Every other curve is read from the run of record. `python3 doc/make_plots.py` redraws them all from those folders.

![Vref against temperature](plots/vref_temperature.png)

Every corner trims to code 16, and the curves bow by 1.3 to 2.6 mV with their top near 2 C. The supply moves them by 0.1 mV at tt and slow_cold and by up to 0.4 mV at fast_hot, 85 C. At fast_hot the curve turns up by about 0.6 mV from 77 to 85 C. The points lie 12.5 C apart, so the shape between them is not resolved.

![Vref against code](plots/vref_code.png)

At tt the 32 codes run from 568.2 to 630.1 mV in steps of 1.997 mV, and code 16 gives 600.16 mV.

![PSRR against frequency](plots/psrr.png)

The rejection is 59 to 75 dB below 100 Hz and falls off above a few hundred hertz, where the OTA loop (crossing near 40 kHz) gives up its gain, to about 25 dB near 100 kHz.

![Noise density](plots/noise.png)

The spectrum is flicker noise up to a few kilohertz, most of it from Q1 and the OTA's load (design note "Noise contributors at 1 kHz"), and it flattens near 0.7 to 0.9 uV/rtHz above 10 kHz.

![Start-up](plots/startup.png)

At tt vref overshoots to 713 mV before it settles, at slow_cold the start-up releases a second time about 12 us into the run, and at every corner vref is within 1 % by 16.2 us after the ramp.

![iref against its node voltage](plots/iref.png)

The iref output moves by 8 to 13 ppm as its node swings from 0.1 to 1.0 V. In the run of record the row read 0.22 to 0.30 %, because the first sample of the rising sweep sat at the turn of the ramp, where the 200 fF of wiring on iref still carried the falling ramp's current. The deck now holds the node at 90 mV before it rises and the post reads the rise from 111 us, and the single-bench runs of the table give 0.0010, 0.0013 and 0.0008 % at tt, slow_cold and fast_hot. The plot is drawn from the run of record and starts one sample after the turn.

## Trim procedure

The trim is done once on the tester, at 27 C and 1.8 V. The code is the binary number on trim4 (most significant) to trim0, with a pin at vdd for 1 and at vss for 0. Code 16 is nominal, and each code step changes vref by about 2 mV. Because a step is one 0.5 kOhm segment of a 150 kOhm string, it scales with the untrimmed value (V16 / 300).

1. Apply 1.8 V at 27 C with code 16 and wait at least 20 us after the supply is up, within which the start-up settles.
2. Measure vref as V16.
3. Take the estimate code = 16 + round(300 (600 mV / V16 - 1)).
4. Measure vref at that code and at its two neighbours, and keep the code nearest 600 mV. This is the same rule as the trim bench's, which reads every tap.
5. Reject the part if the estimate lies outside 0 to 31.

For example, a part that reads V16 = 588.0 mV gives 16 + round(6.12) = 22, and code 22 should read about 588.0 x 153 / 150 = 599.8 mV. The nearest code leaves at most half a step, about 1 mV, at 27 C.

| code | trim4 | trim3 | trim2 | trim1 | trim0 | vref at tt, 27 C, 1.8 V (mV) |
|---|---|---|---|---|---|---|
| 0 | vss | vss | vss | vss | vss | 568.20 |
| 8 | vss | vdd | vss | vss | vss | 584.18 |
| 15 | vss | vdd | vdd | vdd | vdd | 598.16 |
| 16 | vdd | vss | vss | vss | vss | 600.16 |
| 17 | vdd | vss | vss | vss | vdd | 602.15 |
| 24 | vdd | vdd | vss | vss | vss | 616.13 |
| 31 | vdd | vdd | vdd | vdd | vdd | 630.11 |

The vref column is the untrimmed part on nominal devices, from build/datasheet/trim.tt.

## Layout

The core, the OTA and the FVF mirror are drawn in Magic by the scripts in layout/ from the kit's device generators. The start-up, the trim and the top level are not drawn yet, so the estimated wire loads in netlist/lemtrimref.spice stand in for the wiring between blocks. Each drawn block passes its own signoff configuration in the run of record with zero DRC errors in the kit's KLayout deck and in Magic's full rules, and an LVS match.

| block | area | wiring capacitance | LVS |
|---|---|---|---|
| bgr_core | 33432 um2 | 196 fF | 28 devices and 5 ports match |
| ota | 37238 um2 | 1532 fF | 15 devices and 6 ports match |
| fvf_mirror | 40517 um2 | 2348 fF | 84 devices and 18 ports match |

The three blocks come to 0.111 mm2 before the start-up, the trim string and the top-level wiring are added.

![bgr_core layout](layout_bgr_core.png)

bgr_core places the pnps as a 3 by 3 array with Q1 in the middle, and R1 and the shunt halves as interdigitated 5.73 um bars with dummies at the ends.

![ota layout](layout_ota.png)

The OTA pair is cross-coupled in n-wells tied to its own sources, and its load and degeneration are interdigitated with dummies.

![fvf_mirror layout](layout_fvf_mirror.png)

The mirror's eight bank units form one mirror-symmetric row of fingers on the gate line y, with dummies at both ends.

## Silicon estimate

Every drift and trimmed-error figure above is a simulation figure. The Python model (design note "Python model") restores the kit's body coefficient in R1, R2 and R3, trims at 27 C and 1.8 V as a tester would, and gives the silicon estimate beside the simulated figures. The model itself agrees with the transistors within 0.040, 0.059 and 0.044 mV over -40 to 85 C at tt, slow_cold and fast_hot. The figures come from `signoff sim signoff/lemtrimref.toml model --corner CORNER` on 2026-12-25.

| corner | drift, simulated | drift, silicon estimate | trimmed error, simulated | trimmed error, silicon estimate |
|---|---|---|---|---|
| tt | 31.5 ppm/C | 42.0 ppm/C | 2.04 mV | 2.43 mV |
| slow_cold | 33.9 ppm/C | 44.1 ppm/C | 1.97 mV | 2.22 mV |
| fast_hot | 13.8 ppm/C | 54.6 ppm/C | 1.05 mV | 2.63 mV |

The silicon estimate misses the 50 ppm/C limit at fast_hot by 4.6 ppm/C, and meets the 6 mV limit at every corner. The second trim field for the temperature slope, the specification's later work, is the step that corrects this in silicon.

The design note "res_xhigh_po body in ngspice" explains why. ngspice builds the body of every res_xhigh_po as a behavioural resistor, which ignores the kit's temperature coefficient (about -2470 ppm/C at 2000 Ohm/sq) and produces no thermal noise. Resistor ratios cancel the lost coefficient in vref, but the core current does not. In silicon the current rises as the resistors fall, which pushes VEB of Q1 up, and the note puts the result at about 50 ppm/C more positive drift than in simulation. We therefore tilted R2/R1 so that the simulated slope sits near -25 ppm/C, and silicon should land near +25 ppm/C. The note also says that the noise figures lack every resistor body, about 50 nV/rtHz from the string below the tap at vref alone. The model applies the kit's coefficient, and its 0.1 to 10 Hz noise (74 to 77 uV rms) adds the bodies' thermal noise for the core and the string.

![Model mismatch study at tt](plots/model_trimmed_error.png)

The model's mismatch study at tt (10,000 draws with a fixed seed, `signoff sim signoff/lemtrimref.toml model --corner tt --out build/datasheet/model.tt`) spreads the untrimmed value over about +-30 mV and puts every draw but one in ten thousand within 6 mV after the 27 C trim. The study counts threshold and resistor-body mismatch only (design note "Python model").

## Not characterised

The following rows and parts have no figure in this datasheet or miss their limit. signoff/pending lists them.

| item | state | reason |
|---|---|---|
| untrimmed_spread (stretch, at most 15 mV from the model) | missed, 24.5 to 26.3 mV at 3 sigma | The model's study of 10,000 draws puts the OTA offset (18.6 mV) and MP1 against MP2 (14.7 mV) first. |
| silicon_drift (model, at most 50 ppm/C) | missed at fast_hot, 54.6 ppm/C | ngspice drops the res_xhigh_po body coefficient, and the tilt of R2/R1 that allows for it leaves fast_hot over. |
| noise_1khz (stretch, at most 250 nV/rtHz) | missed, 1101 to 1256 nV/rtHz | The kit pnp's flicker noise sets it. Q1 alone gives 727 nV/rtHz at tt, and no binding margin is spent on this row. |
| untrimmed_spread_samples (stretch, +-15 mV at 3 sigma) | missed, -18.6 to +26.9 mV | The OTA load's mismatch, multiplied by the pair's degeneration, leaves a sigma of 7.6 mV at tt. |
| code_margin (at least 2) | missed, 1 on slow_cold sample 2 | That sample reads 30 mV high untrimmed, about 3.4 sigma from the mean. 59 of 60 samples meet the row, and the trimmed error of every sample is within its limit. |
| start-up with a single release in 12 us | not met | The start-up fires a second time at slow_cold and settles 12.8 to 16.2 us after the ramp. The 20 us limit is met. Seven attempts are recorded in the design note "Start-up settling, attempts". |
| start-up at ff, 85 C, 1.98 V, resistors and capacitors high | missed, 21.8 us | At that crossing the start-up restarts once and vref peaks at 856 mV (design note "Benches at the crossings"). The hysteresis that mends it slows the slow_cold samples past 20 us. |
| start-up, trim and top level | not drawn | They are simulated as schematics with estimated wire loads. |
