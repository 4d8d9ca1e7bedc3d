# Start-up settling, attempts

The review of the first circuit asked for one clean release with no restart pulse and settling within 12 us of the ramp's end at every corner. Neither is met yet. The locked limit of 20 us is met at every corner and on the 20 samples at slow_cold. Each figure below is `settle_us` of the startup bench, run by `signoff sim signoff/lemtrimref.toml startup --corner CORNER --schematic` on 2026-12-25, with the adopted OTA (design note "OTA load, loop speed and start-up") unless the row says otherwise.

| attempt | change in the start-up | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 | clamp: an lvt nfet diode (w=4.8 l=2) switched across ctl while the start-up runs, with the 29 pF OTA | 24.5 us | 27.7 us | 18.1 us |
| 2 | stronger ctl pull-up (w=1 l=1) with a clamp that copies MNIN (w=18 l=20 over 33 kOhm) | 23.9 us | 17.2 us | 21.7 us |
| 3 | ctl pull-up twice as wide (w=0.84 l=2) | 14.5 us | 16.0 us | 14.8 us |
| 4 | ctl pull-up twice as long (w=0.42 l=4) | 18.5 us | 23.8 us | 17.8 us |
| 5 | hysteresis: a pfet (w=6 l=2) on the replica side of the comparator, switched in after release | 17.4 us | 15.4 us | 8.8 us |
| 6 | the same with w=14 | 16.9 us | 17.3 us | 8.3 us |
| 7 | a 0.2 pF MIM on the start node, so that a short dip after release cannot fire it again | 21.1 us | 14.8 us | 21.0 us |
| kept | the start-up unchanged (pull-up w=0.42 l=2) | 15.5 us | 15.3 us | 11.8 us |

## Cause

After release the OTA must bring ctl to its working level, and from there the loop settles with its small-signal time constant, about 4 us at a 40 kHz crossing. The settling time after the ramp is therefore close to 4 us times the log of the current error at release over 1 %. At release ctl sits 0.1 to 0.3 V under its working level, because the start-up's pull-up has a few microseconds to charge the compensation capacitance. A clamp that sets ctl while the start-up runs only helps if it lands within a few mV of the working level, and a clamp fed by a pull-up whose current moves several times over the corners does not (attempts 1 and 2). At slow_cold the core current droops after release while the supply is still rising, na falls under the replica level and the start-up fires once more (at 12 us).

Hysteresis stops the restart at the crossing that misses (design note "Benches at the crossings": ff, 85 C, 1.98 V, res and cap high settles in 15.8 us with attempt 6 instead of 21.8 us), but slows the samples at slow_cold to up to 21.1 us (attempt 6) and 22.2 us (attempt 5), over the 20 us limit, so it was not kept. A capacitor on the start node (attempt 7) delays the release as well, the pull-down then drives the bank far past its working current, and vref peaks at 1.41 V at tt and 1.59 V at the crossing.

## Next step

A preset of ctl that tracks the working level needs a reference current near the working one while the core is still off, for example from the replica branch scaled up. The case stays on the pending list.

## Preset of ctl, attempts of 2026-12-26

The review of the extracted design (E7) found vref peaking at 713 mV at tt and up to 921 mV at fs_hot on the 10 us ramp. The start-up's pull-up drives ctl past its working level before the core receives any current, because the output cascodes stay shut until the bias copies and vx have come up, about a microsecond after the bank. The OTA then has to pull ctl back through its 11 pF with the small differential current of a degenerated pair (about 0.1 uA for 20 mV), which is also why a release well below the working current takes 10 to 15 us to settle.

We now tie the OTA's output to its own diode node while the start-up runs (XMTIE in the OTA). ctl then sits where the OTA would hold it for the tail current of the moment, so MNIN always carries the bank's share that the working point gives it, and the pull-up raises ctl and the bank together instead of pushing ctl alone. The other attempts below were run on the schematics of every block with a scratch deck that repeats the startup testbench (10 us ramp, 10 pF on vref, code 16) and saves the inner nodes, from commit dc9f95f with only the change in the row. A release is counted each time the start node falls through half the supply.

| attempt | change | settling after a 10 us ramp at tt, slow_cold, fast_hot, fs_hot | releases | peak |
|---|---|---|---|---|
| dc9f95f | none | 17.3, 15.5, 9.4, 17.8 us | 1, 3, 1, 1 | 856 mV at fs_hot |
| 8 | no pull-up on ctl | no settling at three corners | 13 to 46 | 615 mV |
| 9 | tie of out to da, pull-up w=0.42 l=2 | 6.1, 15.4, 12.9, 15.4 us | 2, 3, 1, 1 | 643 mV at fs_hot, 1039 mV on a wake-up at fast_hot, 1010 mV after a 1 us ramp |
| 10 | 9 with a strong pull-down on y, limited by a bank copy | oscillates | 20 to 33 | 1.6 V |
| 11 | 9 with the pull-down through a diode-connected bank unit (about 1.7 uA) | never starts at slow_cold | 1 to 6 | 623 mV |
| 12 | 9 with comparator hysteresis (pfet of w=6 or 14 switched to the replica side) | 15.9 to 22.0 us at tt | 1 to 2 | 661 mV |
| 13 | 12 with the replica fed from the bank | 9.3 to 20.1 us | 1 to 2 | 906 mV at slow_cold |
| 14 | 9 with the pull-down or the pull-up made stronger or weaker one at a time | 8.8 to 20.4 us | 1 to 4 | up to 1293 mV |
| 15 | 9 with the output cascodes' gates pulled low while the start-up runs | 9.5 to 15.5 us | 2 to 6 | 801 mV on a wake-up at fast_hot |
| 16 | 9 with the pull-up gated by the output cascode's gate | 22.2 to 30.6 us | 5 to 10 | 614 mV |
| 17 | 9 with the pull-up w=0.42 l=4 | 17.6, 19.7, 14.5, 16.9 us | 3, 5, 2, 2 | 616 mV, samples at slow_cold up to 20.3 us |
| 18 | kept, with the replica's feed four times larger, so that release waits for more current in Q1 | 12.7, 18.5, 8.7, 15.9 us | 3, 4, 2, 2 | 612 mV, wake-ups 15.9 to 20.0 us |
| 19 | kept, with a second comparator on sa against sb that holds the start-up on until the core reaches its balance, the pull-down on y only until Q1 conducts, and the pull-up w=0.42 l=3.5, 6 or 10 | 15.1 to 25.5 us | 1 to 4 | up to 1289 mV |
| 20 | 19 with the pull-up gated by the follower's gate ing | stays at 377 to 455 mV at tt and fs_hot, 21 to 41 us elsewhere | 1 to 5 | 601 mV |
| 21 | kept, and 19, each with a slew boost on y in the mirror (a 1/19 copy of the input stage's inverting pfet over a 0.1 uA dead zone, mirrored 20 times onto y) | kept: 9.1 to 23.0 us, 19: no settling at tt and fast_hot | 1 to 26 | 612 mV, 19: 1.6 V |
| kept | 9 with the pull-up w=0.42 l=3.5 | 13.1, 19.1, 9.1, 15.2 us | 3, 4, 2, 2 | 613 mV, 1 us ramps and wake-ups included |

The kept design keeps vref under 615 mV on every ramp and wake-up tried, at the price of settling near the 20 us limit at slow_cold, where four samples of the scratch deck gave 18.4 to 20.0 us. A pull-up of 3 um gave 665 and 691 mV at fast_hot on a 1 us ramp and a wake-up, and one of 4 um pushed the slow_cold samples past 20 us. The start-up still releases more than once. After the first release the core sags below the comparator's threshold while the OTA slowly raises ctl, and the start-up fires again for a fraction of a microsecond. Hysteresis removes the extra pulses but then nothing speeds up the sag, and the settling grows past 20 us.

Attempt 19 showed the limit behind all of them. The gate line y can fall only as fast as the follower's bias IB1 (0.5 uA into about 20 pF of bank gates) or the start-up's pull-down lets it, so the bank lags ctl by microseconds after the pull-down lets go. A preset of ctl that waits for the core's balance then sees the balance late and overshoots. Any extra sink on y adds its own current to the bank, because the follower must supply it from x. A slew boost that acts only while the follower is cut off (attempt 21) was still on at rest at fs_hot, where the fast pfet copy outruns the slow nfet dead zone, and moved vref by 6 mV there, and with the balance comparator of attempt 19 it oscillated.

None of these attempts reaches one release and 12 us at every corner. Both need a start-up that hands over within a few percent of the working current, which only the OTA's own input knows, or a loop that is several times faster during the hand-over. The figures of the signoff runs are in the README, and the rows are on the pending list.

## Slow devices at 85 C and 1.62 V, attempts of 2026-12-26

The startup testbench at ss, 85 C, 1.62 V with the passives high, a case that lies inside the specification's ranges but outside the four corners, settled 22.8 us after the 10 us ramp with the 70 um MIM on vref and 25.2 us with vref unloaded, against the locked 20 us (`signoff sim signoff/lemtrimref.toml startup --corner slow_cold --at temp=85 --at vref_mim=1,0 --at ramp_us=10` on commit 8627e45). The project row startup_settle_slow_hot holds this case since commit 823af6f.

### Cause

At that corner the comparator wakes only once vdd passes about 1.15 V, 7 us into the ramp, and Q1 conducts as the ramp ends. The pull-up on ctl (w=0.42 l=3.5, 1.8 uA there) had those 3 us to charge the OTA's 11 pF and left ctl at 320 mV, where its working level is 606 mV. The pull-down had meanwhile driven the bank to 1.5 times its working current. After release MNIN carried a few percent of its share, the bank fell to half its current within 1.5 us, and the OTA then raised ctl by about 13 mV/us with 20 mV between its inputs. The same hand-over, with more time before release, is what made the other corners settle in 10 to 19 us.

### Attempts

The attempts ran on scratch decks that repeat the committed startup, wakeup and brownout testbenches with the extracted cells of the signoff run of commit 8627e45 and only the start-up changed. The figures are settling times after the 10 us ramp at ss, 85 C, 1.62 V with the MIM, unless the row says otherwise.

| attempt | change | result |
|---|---|---|
| 22 | OTA tie held 2 us after release, pull-up and pull-down released at once | 18.8 us, 20.2 us unloaded, 11.4 to 15.8 us at the four corners |
| 23 | pull-up replaced by a preset: an lvt follower on ctl from a replica of the OTA load, fed by a pfet w=0.42 l=16 | 16.9 us and one release everywhere, but 860 to 962 mV on 1 us ramps and wake-ups at the fast corners, where the pfet gives three times the current of the slow corners |
| 24 | 23 with an ideal reference current (0.30 uA times T/300 K) and an ideal limit on the pull-down at the working current | 16.3 us, every ramp and wake-up within 19 us and under 631 mV: the preset needs a reference that does not follow the supply |
| 25 | 23 fed by a Widlar cell, the pull-down stopped by a bank copy at 1.5 times the reference | 690 mV on a wake-up at fast_hot, because the copy tripped only as the core came on |
| 26 | 25 with the limit at 0.8 times the reference | 14.5 us, 11.9 us unloaded, 7 to 15 us at the four corners, but two releases after the brown-out at slow_cold |
| kept | 26 with the Widlar's resistor at 520 kOhm instead of 550 kOhm, and a short bank copy | one release after the brown-out, and the figures below |

A bank copy at the bank's length (w=4 l=15) in attempts 25 and 26 put 0.5 pF more on y and cost 0.2 to 0.5 dB of PSRR, so the kept copy is w=0.84 l=3. With the old netlists a wake-up sample at slow_cold also stopped in ngspice with a time step too small in a trim switch's drain junction, so the wakeup testbench sets gmin to 1e-11.

### Kept design

While the start-up runs, a Widlar cell (XMWS to XMWOFF) gives about 0.3 uA at 27 C, rising with temperature and falling with the resistor corner as the core's current does, and moving by 20 % from 1.62 to 1.98 V. Through a pfet mirror it feeds a stack of a follower replica and a replica of the OTA load at half its size and half its working current, whose gate drives the follower XMPF on ctl. At release ctl then lies 36 mV under to 5 mV over its working level over the four corners and ss, 85 C, 1.62 V (scratch deck on commit c18b056), so MNIN carries most of its share. The pull-down on y stops once a copy of a fifth of a bank unit carries 0.8 of the reference current, so the bank no longer overshoots before release. Every new device acts only while start is high, and the power-down switches hold their nodes at vss.

`signoff sim` of the startup, wakeup, brownout, powerdown, op and psrr testbenches on commit 1e34881 gave 12.8 us with the MIM and 9.8 us unloaded at ss, 85 C, 1.62 V, 8.5 to 14.6 us after the 10 us ramp at the four corners (10.6 to 16.1 us on the samples), wake-ups of 10.8 to 17.5 us, one release on every 1 and 10 us ramp, wake-up and sample, and peaks of 633.6 mV at most. The 100 us and 1 ms ramps at tt and slow_cold still release twice or three times, because the core starts while the supply is low and the preset reference is short of its level, and the 12 us rows are still missed at fs_hot and on the 1 us ramps. The signoff run of commit 79a9deb, with the a-side replica path of the slope tree added, gives 13.1 us with the MIM and 10.2 us unloaded at ss, 85 C, 1.62 V, 8.6 to 14.2 us after the 10 us ramp at the four corners (10.2 to 15.9 us on the samples), wake-ups of 11.1 to 17.4 us and peaks of 631.2 mV at most, and its other figures are in the README.
