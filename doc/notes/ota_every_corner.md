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

Body effect is the lever that moves the right way over the corners. With the pair's n-wells on vdd its threshold rises with the well-to-source voltage, which is 1.1 V at fs_hot and only 0.33 V at slow_cold, so the pair's sources climb 0.22 V where the pair needs it and 0.08 V where the tail does not have it. Halving the source degeneration (two 217.2 um bars in parallel a side) gives the tail back 38 mV at slow_cold and raises the loop gain by 2 dB. The loop's crossing then rose to 57 kHz, and 15 pF brings it back to 41 to 46 kHz.

The well on vdd cost 7 dB of PSRR at slow_cold. In a scratch run with the pair's body on a quiet source at the supply's DC level vref moved -59.8 dB of the supply against -54.2 dB with the body on vdd, and the error falls 20 dB a decade below 1 kHz, so the path is capacitive: the well moves with the supply and couples into the two gates, whose taps have unequal source resistances (148 and 170 kOhm at tt). A longer tail and a longer pair did not help. Half the pair's area (w=60 l=10 a side) halves that coupling and gave 60.2 dB at slow_cold on the schematic. The pair term of the offset grows by the square root of two, but the lower degeneration shrinks the load's term, and the untrimmed sigma of 20 samples at tt on the schematic went from 7.54 to 7.38 mV (op testbench, 19 samples, the 20th being the false point of the design note "False operating points in the DC testbenches"; the trim testbench's figure on the extracted layout is in the README).

## Figures after the change

On the extracted OTA, core and mirror (`signoff sim signoff/lemtrimref.toml BENCH --corner CORNER`, 2026-12-25):

| figure | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|
| OTA loop gain at 10 Hz | 37.5 dB | 38.2 dB | 35.8 dB | 34.5 dB |
| OTA phase margin | 61.7 deg | 64.9 deg | 59.7 deg | 64.9 deg |
| smallest saturation margin | 418 mV (tail) | 101 mV (tail) | 278 mV (pair) | 197 mV (pair) |
| PSRR at 1 kHz | 69.5 dB | 59.9 dB | 74.3 dB | 70.7 dB |

The loop gain meets the 30 dB of the project row at every corner but not the 40 dB aimed at. Most of what is left is the load's output resistance (about 16 MOhm at 1 uA for the w=12 l=20 lvt nfet over 50 kOhm), and a longer or wider load costs phase margin or the headroom won here.
