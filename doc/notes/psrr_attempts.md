# PSRR at slow_cold, attempts

The psrr row asks for 55 dB at 1 kHz with 10 pF on vref at every corner. It is now met at every corner: the whole signoff run at commit 20476e0, with the core, the OTA and the mirror extracted, gives 62.1, 58.9 and 58.0 dB at tt, slow_cold and fast_hot. Attempt 5 met it first but broke the trim bench and was taken back, and attempt 6 keeps its source-tied pair with a trim bench that sweeps it. Each figure below comes from the psrr bench run by signoff, either whole (`signoff run`) or alone (`signoff sim signoff/lemtrimref.toml psrr --corner CORNER`).

| attempt | change | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 | OTA with two tail units and 300 kOhm degeneration, 5 pF | 29.5 dB | not run | not run |
| 2 | one tail unit, 150 kOhm, taps at three quarters of na | 55.3 dB | 32.6 dB | 58.1 dB |
| 3 | taps at two thirds of na, pair 120 by 10 um | 56.7 dB | 41.2 dB | 59.2 dB |
| 4 | 75 kOhm degeneration, 14 pF | 56.7 dB | 52.4 dB | 59.2 dB |
| 5 (taken back) | pair in source-tied n-wells, load and MNIN four times wider, 17 pF | 64.6 dB | 61.6 dB | 65.6 dB |
| 6 | pair in source-tied n-wells, load w=12 l=20 over 50 kOhm, MNIN to match, 11 pF | 64.4 dB | 60.9 dB | 59.3 dB |
| 6, extracted | the same, with bgr_core, ota and fvf_mirror extracted | 62.1 dB | 58.9 dB | 58.0 dB |

## Cause

At attempt 1 and 2 the OTA tail pfet was in triode, so the tail followed vdd and the OTA output moved with the supply at fixed inputs. Attempts 2 and 3 gave the tail headroom back, and attempt 4 doubled the OTA's transconductance, which raised the loop gain that rejects the rest. An AC run at slow_cold on the netlists of attempt 4 (the psrr deck with more nodes printed) shows vref at 1.4 + j(-1.9) mV/V at 1 kHz, the taps moving together by 1.8 mV/V in quadrature and the gate line y following vdd at 0.99976 with a quadrature part of 4e-4. The quadrature parts point at a capacitive path into the bank or the string that the OTA loop, at about 32 dB of gain, does not remove.

## Where the rest comes from

PSRR falls at 20 dB a decade from about 300 Hz at tt (73.6 dB at 10 Hz, 56.7 dB at 1 kHz) and from about 500 Hz at slow_cold (56.4 dB at 10 Hz), which is where the OTA loop's gain starts to fall (a dominant pole near 1 kHz, crossing near 34 kHz). At 10 Hz and tt the OTA sees 21 uV/V between its inputs. The OTA alone, biased as in the circuit with its inputs held, moves its output by 1.0 mV per volt of supply, which is 15 uV/V at its input. With an ideal 2 uA tail the same run gives 0.05 mV/V, so the residue is the output resistance of the tail pfet, which the loop then passes to Vref with a gain near 10.

## Attempt 5, taken back

Attempt 5 tied each pair device's n-well to its own source. Without body effect the pair's VSG drops by about 60 mV, which gives the tail that much more headroom at slow_cold. At fast_hot the lower VSG then left the pair only 54 mV of VSD above the load diode, so the load and MNIN were made four times wider (w=12 and 18 um, same density). The wider MNIN raised the OTA loop's crossing, and 17 pF on ctl held the phase margin at 53 to 55 degrees. Its figures are from `signoff sim ... psrr --corner CORNER` on commit 0ef18fa.

The whole signoff run of that commit then failed the trim bench at fast_hot and on two tt samples. At fast_hot, 1.98 V and -40 to -15 C the transient operating point that the bench takes at each temperature had not settled (vref 0.8 to 1.13 V), and a longer one failed with "timestep too small". A transient with the real supply ramp settles there to 599.4 mV within 30 us, so the circuit works, but the bench could not show it within CI's time. The netlists went back to attempt 4, and the row stays in signoff/pending with its best figure on the signed-off netlists, 52.4 dB at slow_cold.

## Attempt 6, kept

The trim bench now reaches each temperature by node-set continuation (design note "Trim bench by continuation"), so the source-tied pair of attempt 5 could come back. Its load and MNIN were changed again for mismatch and for the loop's speed (design note "OTA load, loop speed and start-up"). The figures of attempt 6 come from `signoff sim signoff/lemtrimref.toml psrr --corner CORNER --schematic`, those of the extracted row from the whole signoff run. fast_hot is now the lowest, because the pair has about 0.13 V of VSD there and the OTA loop's gain at 10 Hz falls to 14 dB.

## After the fourth corner

The pair's wells moved to vdd for fs_hot, which cost 7 dB at slow_cold through the wells' coupling into the taps, and half the pair's area won it back (design note "OTA at every corner"). The run of record at commit 8d1ceb4 gives 69.4, 58.7, 74.5 and 68.4 dB at tt, slow_cold, fast_hot and fs_hot.

## The cold, low-supply crossings

The slope tree in series with the OTA's inverting input took slow_cold from 59.3 to 57.0 dB, and the crossings were not run again after it. The psrr testbench then gave 54.3 dB at ss, -40 C, 1.62 V with the passives low and 53.3 dB at sf, -40 C, 1.62 V with them high, against 55 dB (`signoff sim signoff/crossings.toml psrr` on commit 1e34881). The configuration crossings holds both cases as one row since commit b64497a.

The attempts below ran on scratch decks that repeat the psrr testbench with the extracted cells of the signoff run of commit 8627e45 and the start-up of commit 1e34881.

| attempt | change | ss, passives low | sf, passives high |
|---|---|---|---|
| 7 | a-side replica path: sa passes four always-on levels of the tree's switches | 54.8 dB | 53.9 dB |
| 8 | 7 with a balancing resistor after the replica, 3, 5 and 7 kOhm | 54.8, 55.1 and 54.7 dB | 54.0 dB at 5 kOhm |
| 9 | a resistor on sa in place of the replica, 10, 15, 20, 25 and 40 kOhm | 54.4, 55.1, 55.0, 54.6 and 53.4 dB | not run |
| 10 | 7 with the OTA's tail a third longer at the same W/L (w=26.67 l=20, the longest lvt pfet the kit's models bin) | 55.0 dB | 53.3 dB |

Attempt 7 raises every corner: 66.2, 58.8, 69.7 and 65.7 dB at tt, slow_cold, fast_hot and fs_hot, against 62.7, 57.0, 65.7 and 62.6 dB without it (`signoff sim` on commit c18b056). It moves the noise at 1 kHz by 0.6 % at most and leaves the start-up, wake-up, brown-out and loop margins where they were, so it is kept. It had been dropped in commit fc21d7f because it doubled the releases after a brown-out at slow_cold, which the start-up of commit 1e34881 no longer does. Attempts 8 and 9 reach 55 dB only in a notch a few kOhm wide, which no resistor corner or sample would hold, so neither is kept, and attempt 10 stays on the scratch deck.

With the pair's wells tied to their sources the same deck gives 61.2 dB at the ss crossing, and with an ideal current source in place of the OTA's tail 65.9 and 62.9 dB at the two crossings. The tail is a bank unit with no cascode, and at these crossings the pair's body effect and the low supply leave it little headroom, so its current follows the supply (the residue already traced under "Where the rest comes from"). A longer tail (attempt 10) barely moves the ss crossing and loses 0.5 dB at sf, so the tail's own output resistance is not the whole of it: the bank's gate line y also follows the supply imperfectly at 1 kHz, and every other bank output has a super-cascode where the tail has none. A remedy lies in the drawn blocks, in the tail of the five-transistor OTA, the FVF's tracking of y or the core's tap ratio that sets the pair's common mode, and the row stays on the pending list with 54.8 dB.
