# Benches at the crossings

Each CI bench ran once on nominal devices at four of the crossings of process, supply, temperature and passives that the specification's ranges allow, with `make crossings` (benches/checks/crossings.py) on 2026-12-25, on the netlists of commit 0783056, which the later commits up to this note leave unchanged. The script uses the schematics of every block, not the extracted layouts, and the kit's corner files with the resistor and capacitor corner named in the case. The trim bench sweeps its own supplies and temperatures, so at a crossing it differs from the signoff corner only in the process and passives.

| crossing | op: vref, iref, idd | psrr | iref change | start-up settling, peak | OTA margin, gain at 10 Hz | input and output loop margins | trim: error, drift |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V, res and cap high | 599.74 mV, 1.739 uA, 26.0 uA | 63.2 dB | 0.26 % | 11.9 us, 600.4 mV | 62.4 deg, 37.3 dB | 89.6, 93.4 deg | 2.41 mV, 36.1 ppm/C |
| ff, 85 C, 1.62 V, res and cap low | 597.55 mV, 2.344 uA, 35.9 uA | 58.2 dB | 0.19 % | 16.5 us, 613.7 mV | 68.9 deg, 14.2 dB | 73.9, 75.3 deg | 2.46 mV, 32.4 ppm/C |
| ss, -40 C, 1.62 V, res and cap low | 599.47 mV, 2.351 uA, 34.3 uA | 60.5 dB | 0.19 % | 7.9 us, 612.9 mV | 55.3 deg, 37.4 dB | 81.9, 86.5 deg | 2.41 mV, 34.6 ppm/C |
| ff, 85 C, 1.98 V, res and cap high | 597.07 mV, 1.732 uA, 27.2 uA | 59.9 dB | 0.26 % | 21.8 us, 855.7 mV | 70.3 deg, 17.4 dB | 80.8, 82.6 deg | 3.21 mV, 40.9 ppm/C |

Every bench ran and every figure but one lies inside its limit. Mirror peaking was 0 dB at each crossing.

## Miss at ff, 85 C, 1.98 V, res and cap high

The start-up settles 21.8 us after the ramp, over the 20 us limit, and vref peaks at 856 mV. The start-up releases at 8 us, the core current droops while the supply is still rising, na falls to 25 mV above the replica, and the start-up fires once more at 11 us. Its pull-up then drives ctl 78 mV past the working level, and the loop overshoots by 43 % in current before it settles. Hysteresis on the comparator removes the second pulse there (15.8 us) but slows the slow_cold samples past 20 us (design note "Start-up settling, attempts"). The case is on the pending list.

The OTA loop's gain at 10 Hz is 14 to 17 dB at both fast and hot crossings, against 37 dB at the cold ones, because the pair has only about 0.13 V of VSD there (design note "OTA load, loop speed and start-up"). PSRR and the trimmed error still hold there.

## With the OTA re-biased for fs_hot

`make crossings` ran again on 2026-12-26 on the netlists of commit 8d1ceb4 (the OTA of the design note "OTA at every corner"), on the schematics as before:

| crossing | op: vref, iref, idd | psrr | iref change | start-up settling, peak | OTA margin, gain at 10 Hz, saturation margin | input and output loop margins | trim: error, drift |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V, res and cap high | 599.80 mV, 1.739 uA, 26.0 uA | 65.3 dB | 0.0008 % | 12.7 us, 600.5 mV | 63.7 deg, 37.8 dB, 402 mV | 89.5, 93.4 deg | 2.27 mV, 34.9 ppm/C |
| ff, 85 C, 1.62 V, res and cap low | 597.65 mV, 2.345 uA, 35.9 uA | 68.5 dB | 0.0011 % | 12.6 us, 608.8 mV | 55.6 deg, 33.6 dB, 193 mV | 73.9, 75.3 deg | 2.35 mV, 31.4 ppm/C |
| ss, -40 C, 1.62 V, res and cap low | 599.47 mV, 2.351 uA, 34.2 uA | 56.0 dB | 0.0008 % | 9.2 us, 602.4 mV | 56.5 deg, 38.0 dB, 69 mV | 81.8, 86.5 deg | 2.27 mV, 33.1 ppm/C |
| ff, 85 C, 1.98 V, res and cap high | 597.65 mV, 1.734 uA, 27.2 uA | 67.5 dB | 0.0009 % | 15.4 us, 603.0 mV | 61.1 deg, 36.0 dB, 266 mV | 80.8, 82.6 deg | 2.42 mV, 33.6 ppm/C |

Every figure lies inside its limit, and the start-up miss at ff, 85 C, 1.98 V with high passives is gone: the loop now settles in 15.4 us with a peak of 603 mV there. The tightest figures are at ss, -40 C, 1.62 V with low passives, where PSRR was 56.0 dB on these netlists (it misses 55 dB there since the slope tree, see the last section) and the OTA tail keeps 69 mV of saturation margin, because the low resistors raise the core current and with it the pair's VSG and the tail's VDSAT. The OTA loop's gain at 10 Hz is now 33.6 to 38.0 dB at every crossing, where it was 14 to 17 dB at the hot ones.

## Start-up, wake-up and brown-out with the enable pin

The crossings script now also runs the wakeup and brownout testbenches. Their cases were run on 2026-12-26 on the netlists of commit d782220 through the script's own functions (a scratch driver that ran only startup, wakeup and brownout), on the schematics as before:

| crossing | start-up settling, peak, releases | worst wake-up, peak, releases | brown-out settling, peak, releases |
|---|---|---|---|
| ss, -40 C, 1.98 V, res and cap high | 14.7 us, 600.4 mV, 4 | 16.6 us, 600.6 mV, 3 | 8.7 us, 608.9 mV, 2 |
| ff, 85 C, 1.62 V, res and cap low | 16.5 us, 613.1 mV, 2 | 20.4 us, 616.3 mV, 1 to 2 | 9.9 us, 614.4 mV, 0 |
| ss, -40 C, 1.62 V, res and cap low | 14.3 us, 607.3 mV, 3 | 12.9 us, 605.0 mV, 3 | 9.5 us, 608.1 mV, 1 |
| ff, 85 C, 1.98 V, res and cap high | 17.8 us, 603.0 mV, 2 | 18.2 us, 599.2 mV, 2 | 11.0 us, 603.1 mV, 0 |

The locked 20 us of the start-up holds at every crossing, and no peak reaches 620 mV. The start-up still releases more than once, as at the signoff corners, and the wake-up at ff, 85 C, 1.62 V with low passives takes 20.4 us. At both hot crossings the core rides through the dip to 0.5 V without the start-up firing, and recovers within 11 us.

## Crossings held as rows

The slope tree came after the runs above, and the crossings were not run again with it. Two cases now stand as rows of their own.

| crossing | row and configuration | figure |
|---|---|---|
| ss, 85 C, 1.62 V, res and cap high | startup_settle_slow_hot in lemtrimref, with the 70 um MIM on vref and unloaded | 13.1 us with the MIM, 10.2 us unloaded (signoff run of commit 79a9deb) |
| ss, -40 C, 1.62 V, res and cap low | psrr_crossings in crossings | 54.8 dB (`signoff run signoff/crossings.toml` on commit 79a9deb) |
| sf, -40 C, 1.62 V, res and cap high | psrr_crossings in crossings | 53.9 dB (the same run) |

The start-up missed its 20 us at the first of them (22.8 us with the MIM and 25.2 us unloaded on commit 8627e45) until its preset of ctl (design note "Start-up settling, attempts"). PSRR misses 55 dB at both cold crossings, which no earlier run had covered at sf, because the OTA's tail has little headroom there (design note "PSRR attempts"), and the row is on the pending list. The other figures of the tables above were not run again on the present netlists.
