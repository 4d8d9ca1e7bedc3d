# OTA load, loop speed and start-up

The review of the first circuit traced nearly all of the untrimmed spread (10.7 of 12.4 mV sigma at tt) to the OTA's nfet load, 60 um2 a device at w=3 l=20. The pair's source degeneration multiplies the load's threshold mismatch by the ratio of the load's gm to the pair's. Two ways of making the load larger were tried, both with the pair in source-tied n-wells (PSRR attempt 5). The figures come from `signoff sim signoff/lemtrimref.toml BENCH --corner CORNER` on the schematics, 2026-12-25.

| load and MNIN | compensation | OTA phase margin | crossing | start-up settling | untrimmed sigma at tt |
|---|---|---|---|---|---|
| first circuit: w=3 l=20, MNIN w=4.5 l=20 | 14 pF | 67.0 to 68.0 deg | 32 to 40 kHz | 14.4 to 18.2 us | 12.4 mV |
| two w=24 l=20 in series, MNIN two w=36 l=20 | 16.5 pF | 37.6 to 39.9 deg | 44 to 48 kHz | not run | 7.19 mV |
| the same | 29 pF (16 units) | 55.7 to 57.6 deg | 29 to 31 kHz | 19.4 to 27.0 us | not run |
| the same | 36 pF (20 units) | 61.6 to 63.3 deg | 24 to 25 kHz | 14.9 to 33.8 us | not run |
| w=12 l=20 over 50 kOhm, MNIN w=18 l=20 over 33 kOhm (adopted) | 11 pF (6 units) | 58.1 to 68.7 deg | 39 to 44 kHz | 11.8 to 15.5 us | 8.8 mV |

## Cause

The series load keeps the load's density, so its gm per current stays low, and at 960 um2 a side its mismatch term is a quarter of the first circuit's. But a 40 um channel is slow: the loop's phase at 100 kHz fell from -150 to -195 deg, and swapping MNIN and the load one at a time showed the load, not MNIN, as the cause (the load alone at w=3 gave 63 deg, the large load with the small MNIN 51 deg). Holding the margin then took 29 to 36 pF on ctl, and the start-up, which must move ctl through that capacitance with the OTA's 2 uA, settled in up to 34 us against the 20 us of the specification.

## Fix

The adopted load is one w=12 l=20 device a side (four times the first circuit's area) over a 50 kOhm res_xhigh_po, which divides the load's term by 1 + gm RL, about 1.6, and MNIN gets the same degeneration scaled to its 1.5 uA (33 kOhm) so that ctl still rests at the load's diode voltage. MNIN's degeneration lowers the loop gain, so 11 pF gives a crossing near 40 kHz with about 60 degrees. The drop costs the pair 50 mV of VSD, which leaves 0.13 V at fast_hot, where the OTA loop's gain at 10 Hz falls to 14 dB (36 dB at tt). The trimmed curve at fast_hot stays flat from 64.5 to 77 C and then rises about 0.6 mV by 85 C at every supply, where tt and slow_cold keep falling (`signoff sim signoff/lemtrimref.toml trim --corner fast_hot --samples 0`, the datasheet's plot). The bench's 12.5 C steps do not show the shape between those points, and the low loop gain there is a likely cause that no run has checked yet. A 30 kOhm load resistor raised the gain to 21.8 dB but cut the margin to 53 degrees and slowed the start-up at tt to 19.2 us, so 50 kOhm stays.

A source resistor under the w=12 load without MNIN's own resistor and with 100 kOhm was tried first and failed at fast_hot: the pair went into triode and the loop gain at 10 Hz was 0.2.
