# lemtrimref datasheet

lemtrimref is a trimmed 600 mV current-mode bandgap reference for SKY130 (sky130A). It serves the ADC and bias network of a battery-powered sensing chip. A 1:8 pnp core with split shunts sets a PTAT-plus-VEB current. An OTA closes the loop on the shunt taps, and a PMOS flipped-voltage-follower (FVF) mirror copies that current into the core branches, into a 5-bit trim string that gives vref, and into a 2 uA output on iref. Every output of the mirror works with its drain held at one reference level vx by a super-cascode, so the four copies see the same source-drain voltage at every supply, temperature and trim code.

## Features

- 600 mV at code 16, trimmed at 27 C in 2 mV steps over 568 to 630 mV
- Within 6 mV of 600 mV after the trim over 1.62 to 1.98 V and -40 to 85 C
- 2 uA reference current sourced into 0.1 to 1.0 V
- 30 uA supply current at typical
- Supply rejection of 58.8 dB or more at 1 kHz at the four corners, with the MIM load on vref; it fails the 55 dB row at the cold, low-supply crossings, with 54.8 dB at ss and 53.9 dB at sf, -40 C, 1.62 V
- Settles within 20 us of the end of a 10 us supply ramp (8.6 to 14.2 us simulated at the four corners and 13.1 us at ss, 85 C, 1.62 V), with a start-up that tracks VEB and, with 10 pF on vref, keeps vref under 640 mV on 1 and 10 us supply ramps and on wake-ups; a lighter load lets vref overshoot during start-up
- Five static trim pins for the value and four for the temperature slope, with no decoder and no clock
- Drift after the two-field trim of 18.7 to 23.3 ppm/C in simulation and 12.8 to 15.2 ppm/C in the silicon view, where a 27 C trim alone left 46 ppm/C
- Enable pin en, with 0.51 nA of supply current in power-down at typical and at most 16.6 nA at the corners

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
  ota        sap, sbp ──► degenerated lvt pair, wells on vdd, degenerated lvt load, 11 pF ──► ctl
  startup    na against a replica VEB (vrep); until release it pulls y down to a bank copy's
             limit and presets ctl from a Widlar-fed replica of the OTA load, and the OTA
             ties ctl to its diode node; en low turns every source off
```

The OTA drives ctl until the tap sa, passed through four always-on switches to sap, and the joint of the b-side tap string that the slope code picks (sbp) are level, which makes na equal nb at slope code 9 and tilts the core current at every other code. MNIN then draws the core current from x, the FVF puts it on the gate line y, and every bank device copies it. Two bank units (4 uA) feed the trim string, so vref = 2 I R3(code), a ratio of resistors times VEB and VT. The start-up compares na with a replica VEB and, until Q1 conducts, pulls y down until a copy of a fifth of a bank unit carries 0.8 of a Widlar cell's current, and presets ctl through a follower from a replica of the OTA load fed by the same cell, while the OTA ties its output to its own diode node so that ctl follows the tail current. With en low, switches in the mirror, the OTA and the start-up turn every current source off.

The OTA is an lvt pfet pair (w=60 l=10 a side) with 38 kOhm of source degeneration a side, made of two 76 kOhm bars in parallel, over an lvt nfet load (w=12 l=20) with 75 kOhm under each device. Its output carries about 11 pF of compensation in eight 26 um MIM units. The pair's n-wells sit on vdd, so body effect lifts the pair's sources most at fs_hot, where the pair needs the room, and least at slow_cold, where the tail needs it. MNIN (w=18 l=20) works at the load's current density over 50 kOhm, so ctl rests at the load's diode voltage.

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
| en | input | enable, high for on; low turns every current source off |
| slope3 | input | slope code, most significant bit |
| slope2 | input | slope code |
| slope1 | input | slope code |
| slope0 | input | slope code, least significant bit |

## Operating conditions

| condition | range | note |
|---|---|---|
| supply vdd | 1.62 to 1.98 V, 1.8 V typical | |
| temperature | -40 to 85 C, 27 C typical | |
| vref load | up to 10 pF into a high-impedance input | the testbenches use a 70 by 70 um MIM capacitor, 10 pF at typical and more with capacitors high |
| iref load | 0.1 to 1.0 V at the pin | the testbenches use an nfet diode (w=32 l=2, near 0.5 V at 2 uA) with 200 fF of wiring |
| trim and slope pins | static, at vss or at vdd | the testbenches drive each pin through 1 kOhm |
| en | static, at vss (off) or at vdd (on) | the testbenches tie it to vdd, or drive it with 100 ns edges |

vref comes from a tap of a 150 kOhm string, so its source resistance is about 150 kOhm plus at most 3 kOhm of tree. The input it drives must draw almost no current. For example, 1 nA drawn from vref lowers it by about 0.15 mV. The trim pins, the slope pins and en have no pull resistor inside the block and must never float. In power-down the trim and slope pins may stay at their codes, high or low, and draw no current.

## Electrical characteristics

Typical is the tt corner (typical devices, 1.8 V, 27 C). Minimum and maximum are taken over the four corners tt, slow_cold (ss, resistors and capacitors high, 1.62 V, -40 C), fast_hot (ff, resistors and capacitors low, 1.98 V, 85 C) and fs_hot (the kit's fs process, which simulates slow nfets with fast pfets, resistors and capacitors high, 1.98 V, 85 C), and over the mismatch samples where the row says so. Every sample set is the 20 fixed seeds of signoff.

Unless the run column says otherwise, every figure comes from the signoff run of commit 79a9deb, `signoff run signoff/lemtrimref.toml` on 2026-12-27 (SIGNOFF OPEN, the rows it misses are on the pending list). Its bench folders are build/signoff/lemtrimref/spec/BENCH/CORNER, and spec/table.md and spec/values.csv hold every row at the four corners. The run column gives the bench. Every part, in each view, is trimmed by the two-field procedure of the section "Trim procedure".

The state column says whether the part is trimmed and which view the figure comes from:

| view | meaning |
|---|---|
| mixed | bgr_core, ota and fvf_mirror are simulated from their Magic extraction (capacitance only), while startup and trim stay schematics with estimated wire loads between the blocks. signoff reports such a run as "on the schematic". |
| silicon view | the mixed netlist with every res_xhigh_po body given the kit's temperature coefficient and thermal noise (silicon bench, section "Silicon view") |
| model | the Python model fitted to block simulations (section "Mismatch") |
| extracted | one drawn block alone from its extraction |

### Reference voltage and trim

| parameter | conditions | min | typ | max | unit | limit | state | run |
|---|---|---|---|---|---|---|---|---|
| vref at code 16 | 27 C, 1.8 V, slope code 8, each corner's process | 600.5 | 600.6 | 601.0 | mV | 594 to 606 at tt, 592 to 608 at the other corners | untrimmed, mixed | trim, op |
| vref at code 16 | slope code 8, each corner's own supply and temperature | 598.32 | 600.64 | 600.64 | mV | 584 to 616 | untrimmed, mixed | op |
| vref spread at code 16 | 27 C, 1.8 V, slope code 8, 20 samples at tt, mean +2.0 mV, sigma 8.8 mV | -24.4 | | +28.3 | mV (3 sigma) | +-15 (stretch) | untrimmed, mixed | trim |
| vref spread at code 16 | 27 C, 1.8 V, slope code 8, 10,000 draws at each corner | 25.0 | 25.8 | 26.6 | mV (3 sigma) | at most 15 (stretch) | untrimmed, model | model |
| chord from 27 to 85 C | 1.8 V, slope code 8, vref code 16, nominal devices | -69.4 | -65.6 | -61.9 | ppm/C | | untrimmed, mixed | trim |
| chord from 27 to 85 C | the same | +19.8 | +19.8 | +22.7 | ppm/C | | untrimmed, silicon view | silicon |
| chosen slope code | two-field procedure, nominal devices | 9 | 10 | 10 | | | trimmed, mixed | trim |
| chosen slope code | the same | 4 | 4 | 4 | | | trimmed, silicon view | silicon |
| chosen vref code | the same | 17 | 19 | 19 | | | trimmed, mixed | trim |
| chosen vref code | the same | 10 | 10 | 10 | | | trimmed, silicon view | silicon |
| slope code margin, min(code, 15 - code) | 20 samples at each corner | 1 | | 7 | | at least 1 (project) | trimmed, mixed | trim |
| vref code margin, min(code, 31 - code) | 20 samples at each corner | 3 | | 15 | | at least 2 (project) | trimmed, mixed | trim |
| trimmed error, largest \|vref - 600 mV\| | 1.62 to 1.98 V, -40 to 85 C, nominal devices | 0.81 | 0.81 | 2.47 | mV | at most 6 | trimmed, mixed | trim |
| trimmed error, largest \|vref - 600 mV\| | the same, 20 samples at each corner | 0.84 | | 2.94 | mV | at most 6 | trimmed, mixed | trim |
| trimmed error, largest \|vref - 600 mV\| | 1.62 to 1.98 V, -40 to 85 C, nominal devices | 0.53 | 0.80 | 0.95 | mV | at most 6 | trimmed, silicon view | silicon |
| drift, box method | -40 to 85 C at the corner's supply, nominal devices | 18.7 | 18.7 | 23.3 | ppm/C | at most 50 | trimmed, mixed | trim |
| drift, box method | the same, 20 samples at each corner | 16.6 | | 28.9 | ppm/C | | trimmed, mixed | trim |
| drift, box method | -40 to 85 C at the corner's supply, nominal devices | 12.8 | 14.5 | 15.2 | ppm/C | at most 50, aim 25 | trimmed, silicon view | silicon |
| drift, box method, vref trim alone | the same, slope code 8 | 32.0 | 34.1 | 35.7 | ppm/C | | trimmed at 27 C only, mixed | slope-codes |
| drift, box method, vref trim alone | the same, slope code 8 | 44.4 | 44.4 | 46.0 | ppm/C | | trimmed at 27 C only, silicon view | slope-codes |
| model against transistors, largest difference | -40 to 85 C at the model's two codes | 0.058 | 0.091 | 0.092 | mV | at most 1 | trimmed, model and mixed | model |
| trim step | 27 C, 1.8 V, between adjacent vref codes at the chosen slope code | 1.976 | 1.979 | 1.994 | mV | | trimmed slope, mixed | build/datasheet/trim.CORNER |
| vref at code 0 | 27 C, 1.8 V, at the chosen slope code | 563.05 | 563.05 | 565.58 | mV | | trimmed slope, mixed | build/datasheet/trim.CORNER |
| vref at code 31 | 27 C, 1.8 V, at the chosen slope code | 624.40 | 624.40 | 627.40 | mV | | trimmed slope, mixed | build/datasheet/trim.CORNER |

The worst trimmed sample is 2.82 mV at tt, 2.94 mV at slow_cold, 2.43 mV at fast_hot and 2.38 mV at fs_hot, where the set before the slope field read 3.99 mV at worst. The samples are a new draw, because the kit draws one value per device instance in netlist order and the trim block gained the a-side replica path of the slope tree. The samples pick slope codes 4 to 14, and none is cut short by the field. Their chords at the nominal codes spread from -134 to +18 ppm/C, mostly because the OTA's offset drifts with temperature, and that same offset moves their value at 27 C, so the slope code takes most parts towards 600 mV before the vref code is chosen.

The rows marked slope-codes come from `make slope-codes` on the netlists of the signoff run of commit 79a9deb (benches/checks/slope_codes.py with `--corner CORNER --codes 8`, 2026-12-27): the same circuit with the slope pins left at code 8 and only the vref code trimmed at 27 C, as a part without the slope field would be. The last three rows come from the datasheet runs (`make -j8 datasheet-runs` on commit 79a9deb, 2026-12-27).

### Supply, current output, rejection and start-up

| parameter | conditions | min | typ | max | unit | limit | state | run |
|---|---|---|---|---|---|---|---|---|
| supply current | end of a transient, both outputs loaded | 25.4 | 30.2 | 36.5 | uA | at most 60 at tt | untrimmed, mixed | op |
| iref | into the nfet diode near 0.5 V | 1.737 | 2.002 | 2.347 | uA | 1.9 to 2.1 at tt | untrimmed, mixed | op |
| iref change | node swept from 0.1 to 1.0 V | 0.0009 | 0.0010 | 0.0014 | % | at most 1 | untrimmed, mixed | iref |
| PSRR | 1 kHz, MIM load on vref | 58.8 | 66.2 | 69.7 | dB | at least 55 | untrimmed, mixed | psrr |
| PSRR | 1 kHz, ss, -40 C, 1.62 V, passives low; sf, -40 C, 1.62 V, passives high | 53.9 | | 54.8 | dB | at least 55, missed | untrimmed, mixed | signoff/crossings.toml, psrr |
| start-up settling, vref within 1 % | after the end of a 10 us ramp through 10 Ohm, MIM load on vref | 8.6 | 8.6 | 14.2 | us | at most 20 | untrimmed, mixed | startup |
| start-up settling, vref within 1 % | the same at ss, 85 C, 1.62 V, passives high, with the MIM and with vref unloaded | 10.2 | | 13.1 | us | at most 20 (project) | untrimmed, mixed | startup, temp=85, vref_mim |
| start-up settling, vref within 1 % | after the end of a 1 us ramp | 7.4 | 10.4 | 14.1 | us | at most 12 (project, missed) | untrimmed, mixed | startup, ramp_us=1 |
| start-up settling, vref within 1 % | after the end of a 100 us or 1 ms ramp | 0 | 0 | 0 | us | at most 12 (project) | untrimmed, mixed | startup, ramp_us=100 and 1000 |
| start-up settling, vref within 1 % | 10 us ramp, 20 samples at slow_cold and at fs_hot | 10.2 | | 15.9 | us | at most 20 (project) | untrimmed, mixed | startup |
| vref peak during start-up | ramps of 1 us to 1 ms, MIM load on vref | 598.3 | 607.5 | 613.4 | mV | at most 660 (project) | untrimmed, mixed | startup, ramp_us |
| vref peak during start-up | 10 us ramp, 20 samples at slow_cold and at fs_hot | 578.7 | | 620.9 | mV | at most 660 (project) | untrimmed, mixed | startup |
| vref peak during start-up | 10 us ramp, nothing on vref | 605.5 | 605.5 | 694.3 | mV | at most 660 (project, missed at fs_hot) | untrimmed, mixed | startup, vref_mim=0, `signoff sim` on commit 79a9deb |
| start-up settling, vref within 1 % | 10 us ramp, nothing on vref | 6.1 | 6.1 | 12.8 | us | at most 20 | untrimmed, mixed | startup, vref_mim=0, `signoff sim` on commit 79a9deb |
| start-up releases | ramps of 1 us to 1 ms | 1 | 1 | 3 | | exactly 1 (project, missed on the 100 us and 1 ms ramps) | untrimmed, mixed | startup, ramp_us |
| vref at the end of start-up | 70 us after the ramp | 598.32 | 600.64 | 600.64 | mV | at least 500 | untrimmed, mixed | startup |
| recovery after a dip to 0.5 V | settling after the supply is back, 5 us fall, 20 us at 0.5 V, 10 us rise | 10.2 | 12.2 | 12.2 | us | at most 20 (project) | untrimmed, mixed | brownout |
| vref peak after the dip | | 601.5 | 601.5 | 614.1 | mV | at most 660 (project) | untrimmed, mixed | brownout |
| output noise density | 1 kHz | 1005 | 1087 | 1120 | nV/rtHz | at most 250 (stretch) | untrimmed, mixed | noise |
| output noise density | 1 kHz | 1339 | 1371 | 1443 | nV/rtHz | at most 250 (stretch) | untrimmed, silicon view | silicon |
| output noise | 0.1 to 10 Hz, integrated from the spectrum by doc/make_plots.py | 52 | 66 | 67 | uV rms | | untrimmed, mixed | noise |
| output noise | the same | 51 | 66 | 70 | uV rms | | untrimmed, silicon view | silicon |

The noise figures of the mixed view leave out the thermal noise of every res_xhigh_po body, which ngspice does not model (design note "res_xhigh_po body in ngspice"). The silicon view puts it back.

### Power-down and wake-up

With en at vss every current source is off: the gate line, the follower's gate and the output cascodes' gates go to vdd, the nfet bias lines, MPI's drain and the OTA output to vss, and the start-up's feeds stop. The trim and slope pins may stay at their codes, high or low. Only the en buffer and the inverters of the trim and slope pins stay powered, and all their devices are 0.5 um long for low leakage.

| parameter | conditions | min | typ | max | unit | limit | state | run |
|---|---|---|---|---|---|---|---|---|
| supply current in power-down | en at vss, every trim and slope pin at vss and every pin at vdd, 250 to 300 us after a 10 us ramp | 0.37 | 0.51 | 16.6 | nA | at most 10 at tt, 200 at every corner (project) | mixed | powerdown, trim_high |
| vref in power-down | the same | 0.04 | 0.05 | 0.79 | mV | at most 10 (project) | mixed | powerdown |
| iref in power-down | the same, into the nfet diode | 0.001 | 0.006 | 0.028 | nA | at most 1 (project) | mixed | powerdown |
| wake-up time, vref within 1 % | supply up, worst of three rising edges of en, MIM load on vref (a lighter load lengthens it at fs_hot: 17.5 us with an ideal 10 pF) | 11.1 | 11.1 | 17.4 | us | at most 20 (project) | untrimmed, mixed | wakeup |
| wake-up time | the same, 20 samples at slow_cold | 11.9 | | 14.5 | us | at most 20 (project) | untrimmed, mixed | wakeup |
| vref peak on wake-up | MIM load on vref | 601.4 | 601.5 | 631.2 | mV | at most 660 (project) | untrimmed, mixed | wakeup |
| start-up releases on a wake-up | | 1 | 1 | 1 | | at most 1 (project) | untrimmed, mixed | wakeup |
| vref after 20 us with en low | between the wake-ups | 0.39 | 0.39 | 1.20 | mV | at most 10 (project) | mixed | wakeup |

The power-down current is the larger of the two trim levels at each corner, which differ by less than 0.1 nA. It is 0.51, 0.37, 6.0 and 16.6 nA at tt, slow_cold, fast_hot and fs_hot. A wake-up behaves like a power-on with the supply already up, and every rising edge of en restarted the reference in the three tried on one record.

### Reference current and supply current over temperature

This table gives iref and the supply current over -40 to 85 C and 1.62 to 1.98 V at each corner's process and passives. Each corner is first trimmed by the two-field procedure, so these are trimmed figures on nominal devices at each view's own codes. The simulated columns show the kit as ngspice simulates it (trim bench). The silicon view columns come from the silicon bench, which gives every res_xhigh_po body the kit's temperature coefficient and thermal noise and keeps the body at its ngspice value at 27 C.

| parameter | corner | simulated, min | simulated, max | silicon view, min | silicon view, max | unit | state |
|---|---|---|---|---|---|---|---|
| iref | tt | 1.978 | 1.982 | 1.733 | 2.353 | uA | trimmed, both fields, mixed |
| iref | slow_cold | 1.721 | 1.725 | 1.495 | 2.068 | uA | trimmed, both fields, mixed |
| iref | fast_hot | 2.338 | 2.343 | 2.056 | 2.739 | uA | trimmed, both fields, mixed |
| iref | fs_hot | 1.722 | 1.725 | 1.495 | 2.069 | uA | trimmed, both fields, mixed |
| supply current | tt | 29.1 | 30.5 | 25.5 | 36.2 | uA | trimmed, both fields, mixed |
| supply current | slow_cold | 25.1 | 26.4 | 21.8 | 31.5 | uA | trimmed, both fields, mixed |
| supply current | fast_hot | 34.7 | 36.4 | 30.5 | 42.5 | uA | trimmed, both fields, mixed |
| supply current | fs_hot | 25.4 | 26.7 | 22.1 | 32.0 | uA | trimmed, both fields, mixed |

The figures come from the datasheet runs, `make -j8 datasheet-runs` on 2026-12-27 with the netlists, layouts, benches, Python code and signoff configurations of commit 79a9deb. For each CORNER of tt, slow_cold, fast_hot and fs_hot the target runs

```
signoff sim signoff/lemtrimref.toml trim --corner CORNER --samples 0 -j 1 --out build/datasheet/trim.CORNER
signoff sim signoff/lemtrimref.toml silicon --corner CORNER --samples 0 -j 1 --out build/datasheet/silicon.CORNER
```

and each figure is an extreme of curves.csv in build/datasheet/BENCH.CORNER/spec/BENCH/CORNER. Their printed figures equal those of the signoff run of that commit.

![iref and supply current against temperature](plots/iref_temperature.png)

The plot shows each corner at its own supply. slow_cold and fs_hot have the same resistors, so their iref curves lie on top of each other.

In simulation iref stays within 0.3 % at every corner. The core current is a PTAT part plus a VEB part, each across a resistor, and we balanced the two with resistors that ngspice holds constant. ngspice builds every res_xhigh_po body as a behavioural resistor and drops its temperature coefficient (design note "res_xhigh_po body in ngspice"). In silicon the body falls by about 2470 ppm/C at tt and by 2320 to 2620 ppm/C over the corners (the silicon bench prints it as body_tc1), and the core current rises by the same fraction. iref therefore behaves like a roughly constant voltage across a res_xhigh_po resistor. At tt it runs from 1.73 uA at -40 C to 2.35 uA at 85 C, and both views agree at 27 C at the same codes. vref is the same current times R3, a resistor of the same type, so there the coefficient cancels to first order. Only the shift of VEB with the changing current remains, which tilts vref by about 80 ppm/C of chord against the kit as simulated and which the slope field takes out (section "Silicon view"). The supply current stays between 14.6 and 15.6 times iref in both views, so it moves with iref by about the same fraction.

A stage fed by iref should treat it as a current set by a res_xhigh_po resistor and not as a flat current. A bias network that needs a flat current must allow for +2500 ppm/C, which is about -15 % at -40 C and +16 % at 85 C around the 27 C value, on top of the corner spread of 1.72 to 2.34 uA at 27 C. For example, a 1:5 mirror into a 10 uA tail gives 8.5 to 11.6 uA at tt and 7.3 to 13.5 uA over the corners. A stage that turns iref back into a voltage across its own res_xhigh_po resistor cancels the coefficient, as vref does.

### Stability

| parameter | conditions | min | typ | max | unit | limit | state | run |
|---|---|---|---|---|---|---|---|---|
| OTA loop phase margin | through the core | 55.1 | 58.3 | 62.5 | deg | at least 50 | untrimmed, mixed | stability |
| OTA loop gain | 10 Hz | 31.9 | 36.7 | 37.5 | dB | at least 30 | untrimmed, mixed | stability |
| OTA loop crossing | | 30.8 | 43.6 | 49.1 | kHz | | untrimmed, mixed | stability |
| OTA saturation margin, smallest \|VDS\| - \|VDSAT\| | every OTA device that carries current, end of the op transient | 101 | 411 | 411 | mV | at least 50 | untrimmed, mixed | op |
| mirror input loop phase margin | FVF with its super-transistor | 52.3 | 57.9 | 67.6 | deg | at least 50 | untrimmed, mixed | stability |
| mirror output loops phase margin | smallest of the four super-cascodes | 61.3 | 70.7 | 83.0 | deg | at least 50 | untrimmed, mixed | stability |
| mirror peaking | current transfer into the iref load | 0 | 0 | 0 | dB | at most 1 | untrimmed, mixed | stability |

The OTA loop gain meets the 30 dB of its row at every corner, lowest at fs_hot, but not the 40 dB we aimed at. The saturation margin is set by the OTA tail at slow_cold.

### Drawn blocks alone

Each drawn block also signs off alone in its own configuration, on its extracted netlist. The figures come from `signoff run` of signoff/bgr_core.toml, signoff/ota.toml and signoff/fvf_mirror.toml on commit 79a9deb (each SIGNOFF PASS, 2026-12-27).

| block | parameter | min | typ | max | unit | limit | state | run |
|---|---|---|---|---|---|---|---|---|
| bgr_core | balance current at slope code 8 | 1.74 | 2.00 | 2.35 | uA | 1.6 to 2.5 | extracted | signoff/bgr_core.toml, balance |
| ota | DC gain | 40.1 | 44.9 | 45.1 | dB | at least 30 | extracted | signoff/ota.toml, gain |
| fvf_mirror | copy error, nominal devices | 0.00005 | 0.00007 | 0.0003 | % | at most 0.5 | extracted | signoff/fvf_mirror.toml, mirror |

The mirror's copy error is taken on nominal devices, so it shows the bank's wiring and not its mismatch.

## Typical curves

The curves against temperature and code come from the datasheet runs (`make -j8 datasheet-runs` on commit 79a9deb, 2026-12-27, section "Reference current and supply current over temperature"), and the curves at several slope codes from `make slope-codes` on the same netlists. Every other curve is read from the signoff run of commit 79a9deb on 2026-12-27. `make plots` (doc/make_plots.py) redraws them all from those folders.

![Vref against temperature](plots/vref_temperature.png)

Each corner trims to its own codes, slope code 10 (9 at fast_hot) and vref codes 17 to 19. The curves bow by 1.4 to 1.8 mV with their top near 15 C. The supply moves them by at most 0.12 mV at tt, slow_cold and fast_hot, and by up to 0.18 mV at fs_hot.

![Vref against code](plots/vref_code.png)

At tt and the chosen slope code the 32 codes run from 563.05 to 624.40 mV in steps of 1.979 mV.

![PSRR against frequency](plots/psrr.png)

The rejection is flat up to a few hundred hertz, lowest at slow_cold (58.8 dB at 1 kHz). Above 1 kHz the OTA loop (crossing 31 to 49 kHz) gives up its gain, and the rejection falls towards 100 kHz.

![Noise density](plots/noise.png)

The spectrum is flicker noise up to a few kilohertz. The last breakdown by device, taken before the OTA was re-biased, put Q1 first and the OTA's load second (design note "Noise contributors at 1 kHz"). From 10 to 30 kHz the simulated spectrum lies flat at 0.56 to 0.77 uV/rtHz. The silicon view adds the bodies' thermal noise and lies at 1.00 to 1.18 uV/rtHz there.

![Start-up](plots/startup.png)

The start-up lets go once on each of these ramps, as the core nears its working current, and the OTA loop carries vref the rest of the way (design note "Start-up settling, attempts"). tt and fast_hot settle first, 8.6 us after the ramp, and every corner is within 1 % by 14.2 us after the ramp, the last being fs_hot.

![Start-up over ramp times](plots/startup_ramps.png)

At tt a 1 us ramp settles 10.4 us after its end and a 10 us ramp 8.6 us after. On the 100 us and 1 ms ramps the core starts while the supply is still rising, and vref is settled when the ramp ends, but on the 100 us ramp the start-up lets go twice at tt, slow_cold and fast_hot, and on the 1 ms ramp three times at slow_cold. With the MIM on vref no ramp takes vref above 608 mV at tt or 614 mV at any corner. With an ideal 10 pF in its place the 1 and 10 us ramps peak at 609 mV at most at the four corners. With nothing on vref the 10 us ramp peaks at 605 to 613 mV at tt, slow_cold and fast_hot but at 694 mV at fs_hot (`signoff sim signoff/lemtrimref.toml startup --at vref_mim=0` and a scratch copy of the testbench with an ideal 10 pF, on the netlists of commit 79a9deb).

![Wake-up from en](plots/wakeup.png)

Each rising edge of en restarts the reference, and each falling edge takes vref to near zero within about 10 us, through the 150 kOhm string and the MIM load. With the MIM on vref the wake-up at fs_hot peaks highest, at 631.2 mV, and settles last, 17.4 us after the edge. A lighter load changes the wake-up at fs_hot: with an ideal 10 pF on vref it settles 17.5 us after the edge and peaks at 639 mV, and with nothing on vref it overshoots to 738 mV (scratch copies of the wakeup testbench of the signoff run of commit 79a9deb with the load replaced).

![iref against its node voltage](plots/iref.png)

The iref output moves by 9 to 14 ppm as its node swings from 0.1 to 1.0 V. The deck holds the node at 90 mV from 100 to 110 us before it rises, and both the post and the plot read the rise from 111 us.

## Trim procedure

Two fields are trimmed once on the tester, at two insertions. The slope code is the binary number on slope3 (most significant) to slope0, and the vref code on trim4 to trim0, each pin at vdd for 1 and at vss for 0. Slope code 8 and vref code 16 are nominal. Each slope code turns the chord of vref from 27 to 85 C by about 12.2 ppm/C in the silicon view (14.6 ppm/C in the kit as simulated) and moves vref at 27 C by about -3 mV. Each vref code changes vref by about 2 mV, and because a step is one 0.5 kOhm segment of a 150 kOhm string, it scales with the value (V16 / 300). The slope is set first, because its code moves the value that the vref code then trims (design note "Slope trim field").

Hot insertion, at 85 C:

1. Apply 1.8 V with en at vdd, slope code 8 and vref code 16, and wait at least 25 us after the supply is up. The start-up settles within 16 us of the end of every ramp simulated, at the four corners, on their mismatch samples and at ss, 85 C, 1.62 V.
2. Measure vref as V85 and keep it with the part's identity.

Insertion at 27 C:

3. With the same supply and codes, measure vref as V27.
4. Take the chord = (V85 - V27) / 58 C / 600 mV, in ppm/C, and set the slope code to 8 + round((-25.1 ppm/C - chord) / 12.2 ppm/C). Reject the part if that lies outside 0 to 15.
5. At that slope code and vref code 16, measure vref as V16.
6. Take the estimate code = 16 + round(300 (600 mV / V16 - 1)), measure vref at that code and at its two neighbours, and keep the code nearest 600 mV. Reject the part if the estimate lies outside 0 to 31.

The target chord, -25.1 ppm/C, is the one that levels both ends of the box for the silicon view's curvature (-0.225 uV/C^2) over -40 to 85 C. Nulling the chord instead would leave the whole bow of the curvature at -40 C. The trim bench applies the same steps to the kit as ngspice simulates it, with that view's own target (-40.8 ppm/C for -0.365 uV/C^2) and step (14.6 ppm/C), and the silicon bench to the silicon view. The second insertion costs a hot chuck and its soak on the test floor, and one stored reading per part, because the slope code can only be chosen once both readings exist. A single insertion at 27 C cannot replace it, because at 27 C the kit as simulated and the silicon view are the same circuit and give the same code, while their chords differ by 82 to 92 ppm/C.

For example, the tt part of the signoff run of commit 79a9deb reads V85 = 601.33 mV and V27 = 600.64 mV in the silicon view, a chord of +19.8 ppm/C. That gives slope code 8 + round((-25.1 - 19.8) / 12.2) = 8 - 4 = 4. At slope code 4 the part reads V16 = 612.52 mV, so the estimate is 16 + round(300 (600 / 612.52 - 1)) = 16 - 6 = 10, and code 10 reads 600.29 mV. Trimmed this way the part drifts 14.5 ppm/C and stays within 0.80 mV of 600 mV over supply and temperature. The same part in the kit as simulated reads V85 = 598.35 mV and V27 = 600.64 mV, a chord of -65.6 ppm/C, so its own procedure picks slope code 8 + round((-40.8 + 65.6) / 14.6) = 10 and then vref code 19 (600.65 mV, 18.7 ppm/C).

| slope code | slope3 | slope2 | slope1 | slope0 | vref code picked at 27 C | drift, kit as simulated (ppm/C) | chord, kit as simulated (ppm/C) | drift, silicon view (ppm/C) | chord, silicon view (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | vss | vss | vss | vss | 4 | 126.3 | -169.8 | 49.1 | -78.9 |
| 4 | vss | vdd | vss | vss | 10 | 77.3 | -119.0 | 14.5 | -30.6 |
| 8 | vdd | vss | vss | vss | 16 | 34.1 | -65.7 | 44.4 | +19.8 |
| 12 | vdd | vdd | vss | vss | 22 | 34.6 | -9.7 | 94.0 | +72.3 |
| 15 | vdd | vdd | vdd | vdd | 26 | 71.0 | +34.1 | 132.4 | +112.8 |

The slope table is the tt part at 1.8 V with only the vref code trimmed at each slope code, from `make slope-codes` on the netlists of the signoff run of commit 79a9deb (2026-12-27). Each chord is taken at the vref code picked. The plot below draws the same curves.

![Vref against temperature at five slope codes](plots/vref_slope_codes.png)

| vref code | trim4 | trim3 | trim2 | trim1 | trim0 | vref at tt, 27 C, 1.8 V, slope code 8 (mV) |
|---|---|---|---|---|---|---|
| 0 | vss | vss | vss | vss | vss | 568.66 |
| 8 | vss | vdd | vss | vss | vss | 584.65 |
| 15 | vss | vdd | vdd | vdd | vdd | 598.64 |
| 16 | vdd | vss | vss | vss | vss | 600.64 |
| 17 | vdd | vss | vss | vss | vdd | 602.64 |
| 24 | vdd | vdd | vss | vss | vss | 616.63 |
| 31 | vdd | vdd | vdd | vdd | vdd | 630.62 |

The vref column is the untrimmed part on nominal devices at slope code 8, read from the taps of the first search of build/datasheet/trim.tt (datasheet runs on commit 79a9deb, 2026-12-27).

## Layout

The core, the OTA and the FVF mirror are drawn in Magic by the scripts in layout/ from the kit's device generators. The start-up, the trim and the top level are not drawn yet, so the estimated wire loads in netlist/lemtrimref.spice stand in for the wiring between blocks. Each drawn block passes its own signoff configuration (the runs of the section "Drawn blocks alone") with zero DRC errors in the kit's KLayout deck and in Magic's full rules, and an LVS match.

| block | area | wiring capacitance | LVS |
|---|---|---|---|
| bgr_core | 57275 um2 | 410 fF | 74 devices and 20 ports match |
| ota | 47755 um2 | 1300 fF | 21 devices and 8 ports match |
| fvf_mirror | 47601 um2 | 2460 fF | 93 devices and 20 ports match |

The three blocks come to 0.153 mm2 before the start-up, the trim block and the top-level wiring are added.

![bgr_core layout](layout_bgr_core.png)

bgr_core places the pnps as a 5 by 5 array with Q1 in the middle, the eight Q2 units around it and a ring of sixteen dummy units outside, so that every active unit has neighbours on all sides. R1 and the shunt halves are interdigitated 5.73 um bars with dummies at the ends, and the two tap strings of the slope field form one row of 0.77 um bars above them, a-side and b-side bars side by side, with a dummy at each end.

![ota layout](layout_ota.png)

The OTA pair is cross-coupled as two rows of four fingers (w=15 each) between dummies, and every finger sits in its own n-well with its ring on vdd. The load is common-centroid between dummies, the degeneration and load resistors are interdigitated 5.73 um bars with dummies, and the eight MIM units of the compensation sit beside the bars. The start-up preset switch and the power-down switch of the output sit right of the lower load row, with start and enb on their own channel.

![fvf_mirror layout](layout_fvf_mirror.png)

The mirror's eight bank units form one mirror-symmetric row of fingers on the gate line y, with dummies at both ends. The nine power-down switches sit in the gap of the second row right of the follower MF, the pfets in one n-well ring on vdd and the nfets in one p-tap ring, with en and enb on two tracks of the channel below.

## Silicon view

ngspice builds the body of every res_xhigh_po as a behavioural resistor, which drops the kit's temperature coefficient (about -2470 ppm/C at 2000 Ohm/sq) and makes no thermal noise (design note "res_xhigh_po body in ngspice"). Resistor ratios cancel the lost coefficient in vref, but the core current does not. In silicon the current rises as the resistors fall, which pushes VEB of Q1 up and tilts vref upward with temperature.

The silicon bench (lemtrimref/silicon_bench.py) therefore gives every res_xhigh_po body in the mixed netlist the kit's temperature coefficient, taken about 27 C so that the body keeps its ngspice value there, and a thermal-noise source. It first checks one resistor against the kit, then trims at 27 C and 1.8 V as a tester would, sweeps 1.62 to 1.98 V and -40 to 85 C like the trim bench, and runs a .noise at code 16. Its rows are drift_silicon and vref_trimmed_silicon, held to the same limits as drift and vref_trimmed, and the stretch row noise_silicon_1khz. These figures replace the Python model's former silicon estimate.

From the signoff run of commit 79a9deb (2026-12-27), each view trimmed by its own run of the two-field procedure, beside the same parts with only the vref code trimmed (slope code 8, `make slope-codes` on the same netlists):

| figure | unit | tt | slow_cold | fast_hot | fs_hot | limit | state |
|---|---|---|---|---|---|---|---|
| drift, box method, vref trim alone | ppm/C | 34.1 | 35.2 | 32.0 | 35.7 | | trimmed at 27 C only, mixed |
| drift, box method, vref trim alone | ppm/C | 44.4 | 46.0 | 44.5 | 44.6 | | trimmed at 27 C only, silicon view |
| drift, box method (drift) | ppm/C | 18.7 | 18.7 | 23.3 | 18.9 | at most 50 | trimmed, mixed |
| drift, box method (drift_silicon) | ppm/C | 14.5 | 12.9 | 15.2 | 12.8 | at most 50, aim 25 | trimmed, silicon view |
| slope code and vref code | | 10, 19 | 10, 19 | 9, 17 | 10, 18 | | trimmed, mixed |
| slope code and vref code | | 4, 10 | 4, 10 | 4, 10 | 4, 10 | | trimmed, silicon view |
| largest \|vref - 600 mV\| (vref_trimmed) | mV | 0.81 | 0.91 | 2.19 | 2.47 | at most 6 | trimmed, mixed |
| largest \|vref - 600 mV\| (vref_trimmed_silicon) | mV | 0.80 | 0.53 | 0.95 | 0.72 | at most 6 | trimmed, silicon view |
| noise density at 1 kHz, simulated | nV/rtHz | 1087 | 1083 | 1120 | 1005 | at most 250 (stretch) | untrimmed, mixed |
| noise density at 1 kHz (noise_silicon_1khz) | nV/rtHz | 1371 | 1443 | 1339 | 1341 | at most 250 (stretch) | untrimmed, silicon view |
| body coefficient applied (body_tc1) | ppm/C | -2470 | -2620 | -2320 | -2620 | | |

With the vref code alone the silicon view drifts 44.4 to 46.0 ppm/C, close to the 50 ppm/C limit, because the lost body coefficient tilts it upward. The slope field brings it to 12.8 to 15.2 ppm/C, under the 25 ppm/C we aimed at, and the kit as simulated to 18.7 to 23.3 ppm/C. Each view needs its own slope code (about 10 simulated, 4 in silicon), which is why the procedure measures the chord on the part and does not take it from simulation.

![Vref against temperature, silicon view](plots/vref_temperature_silicon.png)

The plot comes from the datasheet runs (build/datasheet/silicon.CORNER, commit 79a9deb, 2026-12-27), each corner at its own two codes. The silicon view now bows like the simulated one, with its top near 15 C, and stays within 1.2 mV over -40 to 85 C at every corner. The supply moves it by at most 0.18 mV.

## Mismatch

The 20 fixed-seed samples of signoff give the spread and trimmed-error figures of the tables above. The Python model (design note "Python model") carries the same question to 10,000 draws at each corner. The bench `model` fits it at each corner to block simulations of the same netlists. It trims every draw by the same two-field procedure as the benches, agrees with the transistors within 0.058 to 0.092 mV from -40 to 85 C at its two codes (row model_agreement), and counts threshold and resistor-body mismatch only.

![Model mismatch study at tt](plots/model_trimmed_error.png)

The plot is the study at tt from the datasheet runs (`signoff sim signoff/lemtrimref.toml model --corner tt -j 1 --out build/datasheet/model.tt` on commit 79a9deb), whose figures equal those of the signoff run of that commit. The untrimmed value spreads by 25.8 mV at 3 sigma, and after both trims every one of the 10,000 draws stays within 6 mV over supply and temperature (the worst 5.0 mV), and 2 draws (0.02 %) lie beyond the vref field's reach at their slope code. Over the four corners the study gives 100 % of the draws within 6 mV after both trims (the worst 4.0 to 5.9 mV), 0.01 to 0.03 % that either field cannot reach, slope codes 4 to 15, and a drift after both trims of at most 48.8 ppm/C (99 % of the draws under 36 ppm/C). The OTA offset and MP1 against MP2 lead the untrimmed spread, and the stretch row untrimmed_spread reads 25.0 to 26.6 mV against 15 mV.

The 20 samples at tt give a sigma of 8.8 mV in the signoff run of commit 79a9deb, against 7.3 mV for the set before the a-side replica path, 4.5 mV for the set before the slope tree was added and the model's 8.6 mV. The kit draws one value per device instance in netlist order, so every change of the netlist draws a new set, and a set of 20 samples has a wide spread of its own. The model remains the better guide to yield.

## Not characterised

The following rows and targets miss their limit, and the following parts are not built. signoff/pending lists them.

| item | state | reason |
|---|---|---|
| untrimmed_spread (stretch, at most 15 mV from the model) | missed, 25.0 to 26.6 mV at 3 sigma | The model's study of 10,000 draws puts the OTA offset and MP1 against MP2 first. |
| noise_1khz (stretch, at most 250 nV/rtHz) | missed, 1005 to 1120 nV/rtHz | The kit pnp's flicker noise leads (design note "Noise contributors at 1 kHz"), and no binding margin is spent on this row. |
| noise_silicon_1khz (stretch, at most 250 nV/rtHz) | missed, 1339 to 1443 nV/rtHz | The same flicker noise, with the bodies' thermal noise added. |
| OTA loop gain, our aim of 40 dB at 10 Hz | not met, 31.9 to 37.5 dB | The project row's 30 dB is met. Most of what is left is the load's output resistance. |
| PSRR at the cold, low-supply crossings (project row psrr_crossings, at least 55 dB) | missed, 54.8 dB at ss, -40 C, 1.62 V with passives low and 53.9 dB at sf, -40 C, 1.62 V with passives high | The OTA's tail, a bank unit without a cascode, has little headroom there, and its current follows the supply. Four attempts leave it short (design note "PSRR attempts"). |
| PSRR, our aim of 60 dB at 1 kHz at slow_cold | not met, 58.8 dB | The 55 dB row is met at the four corners. The slope tree in series with the OTA's inputs costs about 0.5 dB at slow_cold (design notes "Slope trim field" and "PSRR attempts"). |
| start-up with a single release in 12 us (project rows, aim 8 us) | missed, 7.4 to 14.2 us on the 1 and 10 us ramps and up to 15.9 us on the samples, one release on those ramps but 2 to 3 on the 100 us and 1 ms ramps | The locked 20 us is met at the four corners and at ss, 85 C, 1.62 V. The gate line's slew and the OTA's small drive into 11 pF set the last part of the settling (design note "Start-up settling, attempts", 26 attempts). |
| wake-up from en in 12 us (stretch row) | missed, 11.1 to 17.4 us | The project's 20 us and one release are met. The wake-up is the start-up with the supply up and has its limits. |
| start-up peak with nothing on vref (the project's 660 mV) | missed at fs_hot, 694 mV on the 10 us ramp and 738 mV on a wake-up | The operating conditions allow 0 to 10 pF. The settling is met unloaded (6.1 to 12.8 us). No row holds the unloaded case yet. |
| start-up, trim and top level | not drawn | They are simulated as schematics with estimated wire loads. |
