# OTA at every corner

At fs_hot (the kit's fs section, which simulates slow nfets with fast pfets, at 1.98 V and 85 C) the OTA pair ran out of drain-source voltage. The lvt pair needs only about 0.25 V of VSG at 0.9 uA there, the slow nfet load sits at 0.52 V of VGS plus the 50 mV across its degeneration, and the taps are at 0.38 V. The pair was left with 50 to 54 mV of VSD against a VDSAT of 95 mV, and the in-circuit loop gain at 10 Hz fell to -5.7 dB (schematic) with vref at 566 mV. At fast_hot the same loop had 14 dB. The constraint on the other side is the tail at slow_cold, which had 171 mV of margin, because the pair's VSG and the tap are highest there (tail node at 1.29 V under a 1.62 V supply).

## Attempts

Each row is the whole circuit on the schematics at the four corners, with the OTA's operating point and loop probe from a scratch deck and PSRR from `signoff sim signoff/lemtrimref.toml psrr --schematic` at slow_cold, 2026-12-25. The margin is |VDS| - |VDSAT| of the pair at fs_hot and of the tail at slow_cold.

| change | pair margin, fs_hot | tail margin, slow_cold | loop gain at 10 Hz | OTA phase margin | PSRR at slow_cold |
|---|---|---|---|---|---|
| none (the b1222be OTA) | -46 mV | 171 mV | -5.7 to 37.0 dB | 57 to 69 deg | 61.0 dB |
| pair w=60 l=20, same area | -6 mV | 96 mV | 3.0 to 37.2 dB | 59 to 119 deg | not run |
| load w=48 and MNIN w=72 | 27 mV | 171 mV | 12.9 to 36.6 dB | 37 to 63 deg | not run |
| load and MNIN without their resistors | (oscillates) | | | 16 deg | not run |
| pair wells on vdd | 179 mV | 94 mV | 33.3 to 36.6 dB | 56 to 62 deg | 53.4 dB |
| wells on vdd, degeneration 38 kOhm, 15 pF | 179 mV | 131 mV | 34.6 to 38.8 dB | 53 to 60 deg | 54.2 dB |
| the same with a tail of w=27 l=20 | 179 mV | 130 mV | 34.7 to 38.9 dB | 52 to 59 deg | 54.2 dB |
| wells on source, taps at 7/9, load w=48, 38 kOhm, 15 pF | 89 mV | 122 mV | 28.0 to 40.3 dB | 34 to 47 deg | not run |
| wells on vdd, 38 kOhm, 15 pF, pair w=60 l=10 (adopted) | 197 mV | 103 mV | 34.6 to 39.0 dB | 58 to 65 deg | 60.2 dB |

## Cause and fix

Body effect is the lever that moves the right way over the corners. With the pair's n-wells on vdd its threshold rises with the well-to-source voltage, which is 1.1 V at fs_hot and only 0.33 V at slow_cold, so the pair's sources climb 0.22 V where the pair needs it and 0.08 V where the tail does not have it. Halving the source degeneration (two 217.2 um bars in parallel a side) gives the tail back 38 mV at slow_cold and raises the loop gain by 2 dB. The loop's crossing then rose to 57 kHz, which the compensation and the resistor under MNIN of the next section bring back to 31 to 49 kHz.

The well on vdd cost 7 dB of PSRR at slow_cold. In a scratch run with the pair's body on a quiet source at the supply's DC level vref moved -59.8 dB of the supply against -54.2 dB with the body on vdd, and the error falls 20 dB a decade below 1 kHz, so the path is capacitive: the well moves with the supply and couples into the two gates, whose taps have unequal source resistances (148 and 170 kOhm at tt). A longer tail and a longer pair did not help. Half the pair's area (w=60 l=10 a side) halves that coupling and gave 60.2 dB at slow_cold on the schematic. The pair term of the offset grows by the square root of two, but the lower degeneration shrinks the load's term, and the untrimmed sigma of 20 samples at tt on the schematic went from 7.54 to 7.38 mV (op testbench, 19 samples, the 20th being the false point of the design note "False operating points in the DC testbenches"; the trim testbench's figure on the extracted layout is in the README).

## Start-up and offset

The 15 pF of the first cut slowed the start-up at slow_cold to 20.0 us after the ramp on the extracted OTA, against the 20 us of the specification (`signoff sim signoff/lemtrimref.toml startup --corner slow_cold --samples 0`), and 12.8 pF brought it to 13.6 us. The whole run of that design (clean clone of commit 370de60) then met every locked row, but the untrimmed sigma of the 20 samples at tt rose from 7.6 to 7.75 mV and the worst trimmed sample at fs_hot read 4.78 mV, above the 4.5 mV the earlier corners had kept. The model put the OTA's share of the spread at 20.2 mV (3 sigma at vref) against 18.6 before, because the pair's own term grows with half the area. Three changes to the load side were tried on the schematics (untrimmed sigma from `signoff sim signoff/lemtrimref.toml op --corner tt --schematic --samples 20`, 7.20 mV for the design of commit 370de60):

| change | untrimmed sigma at tt | loop gain at fs_hot | OTA phase margin, fast_hot | start-up at slow_cold, 20 samples |
|---|---|---|---|---|
| 100 kOhm under the load and 66 kOhm under MNIN, 12.8 pF | 6.66 mV | 29.2 dB | 62.9 deg | not run |
| load w=24 and MNIN w=36, 12.8 pF | 6.81 mV | 36.6 dB | 46.1 deg | not run |
| 75 kOhm under the load and 50 kOhm under MNIN, 12.8 pF | 6.85 mV | 32.5 dB | 58.4 deg | 9.5 to 19.7 us |
| 75 kOhm and 50 kOhm, 11 pF (adopted) | 6.85 mV | 32.2 dB | 54.7 deg | 13.9 to 16.1 us |

More resistance under the load divides the load's threshold mismatch by a larger 1 + gm RL, but it also takes VSD from the pair at fs_hot and loop gain through MNIN, and 100 kOhm left the loop below 30 dB there. The wider load put its pole near the crossing. 75 kOhm keeps 32 dB at fs_hot, and the higher degeneration of MNIN lowered the loop's crossing enough that 11 pF holds 55 degrees and the start-up is fast again.

## Figures after the change

From the whole run of record, a clean clone of commit 8d1ceb4 under `.ci/run` on 2026-12-26, with the OTA, the core and the mirror extracted:

| figure | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|
| OTA loop gain at 10 Hz | 36.6 dB | 36.9 dB | 34.9 dB | 32.0 dB |
| OTA phase margin | 59.5 deg | 64.8 deg | 56.0 deg | 63.3 deg |
| smallest saturation margin | 412 mV (tail) | 101 mV (tail) | 247 mV (pair) | 165 mV (pair) |
| PSRR at 1 kHz | 69.4 dB | 58.7 dB | 74.5 dB | 68.4 dB |
| start-up settling after the ramp | 16.4 us | 16.4 us | 8.7 us | 18.1 us |
| worst trimmed error of 20 samples | 3.82 mV | 4.25 mV | 5.65 mV | 4.18 mV |

The loop gain meets the 30 dB of the project row at every corner but not the 40 dB aimed at. Most of what is left is the load's output resistance, and a longer or wider load costs phase margin or the headroom won here.

Two figures are worse than the ones the review of the first circuit left. The untrimmed sigma of the 20 samples at tt is 8.05 mV against 7.6, and the worst trimmed sample at fast_hot is 5.65 mV (sample 5, untrimmed +7.2 mV, trimmed to code 12, 91 to 92 ppm/C at every corner) against the 4.5 mV that the other corners keep. Both are on the pending list. The schematic runs above went the other way (7.20 to 6.85 mV), and the model's OTA share is back to 19.1 mV from 20.2. Sample 5 was also the worst at fs_hot (4.78 mV) in the whole run of commit 370de60, so it is a poor draw of the blocks that did not change, while the extracted OTA's devices, and with them its share of each draw, change with its layout. A sigma from 20 samples carries about 16 % of statistical spread of its own.
