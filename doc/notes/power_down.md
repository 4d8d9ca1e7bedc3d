# Power-down and the enable pin

The sensing chip turns the reference off between measurements, so lemtrimref has a pin `en` (high for on, a static 1.8 V level). With en low every current source of the design is off and the supply current is leakage only.

## Switches

The start-up block buffers en into enb and enx with two inverters. Each switch sits in the block it acts on:

| block | switch | node and level in power-down | reason |
|---|---|---|---|
| fvf_mirror | XSWY, pfet w=1 l=0.5 | y to vdd | turns the whole bank and the OTA tail off |
| fvf_mirror | XSWG, pfet | ing to vdd | turns the follower MF off |
| fvf_mirror | XSW1, XSW2, XSWV, XSWI, pfets | the four output cascodes' gates to vdd | no output conducts |
| fvf_mirror | XSWB, XSWC, nfets | nbias and ncas to vss | every nfet sink off with a defined gate |
| fvf_mirror | XSWD, nfet | MPI's drain di to vss | MPI's leakage goes to vss instead of iref |
| ota | XMOFF, nfet | out (ctl) to vss | MNIN off |
| startup | feeds' gates on enb | replica, comparator tail and start feeds off | the only paths from vdd that need no bank current |
| startup | XMSOFF, XMCOFF, nfets | start and the comparator output to vss | pull-down, the preset of ctl and its reference, the pull-down's limit and the OTA's preset switch off |
| startup | XMWOFF, XMPOFF, XMKOFF, nfets on startb | the reference's input, the preset and the limit to vss | no gate of the preset floats |

Every switch is 0.5 um long, and so are both devices of the en buffer and of the trim pins' inverters, which stay powered in power-down. A 0.15 um pfet with its gate high leaks tens of nA at 85 C on the fast pfet corners, which alone would use up the 200 nA row with all five trim pins high. No switch sits in series with a current that flows at en high, so the working point and every row at en high are unchanged.

## Results

The powerdown testbench ramps the supply with en held low and averages the supply current over 250 to 300 us, with every trim pin low and with every pin high. A first check on the schematics (scratch deck, commit dc9f95f with the switches, 2026-12-26) read 0.44, 0.31, 5.6 and 16.5 nA at tt, slow_cold, fast_hot and fs_hot, the same with either trim level, vref under 0.8 mV and iref a few pA. The figures of record are in the README.

## Wake-up

When en rises the start-up sees the dead core as at power-on, with the supply already up. The replica of the comparator and the bank come up within a fraction of a microsecond of each other, so the wakeup testbench toggles en three times on one record and counts the releases of each wake-up. Each wake-up is a start-up with the supply up, with the same preset of ctl (design note "Start-up settling, attempts"), and its figures of record are in the README.
