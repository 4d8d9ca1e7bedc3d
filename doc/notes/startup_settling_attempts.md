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
