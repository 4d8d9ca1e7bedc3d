# Trimmed error with mismatch, attempts

The trimmed-error limit of 6 mV now holds on every one of the 20 fixed-seed samples at tt, slow_cold and fast_hot. The figures come from the trim bench, run by signoff on the 20 samples of each corner.

| attempt | OTA | worst at tt | worst at slow_cold | worst at fast_hot | untrimmed at 27 C, tt, over the samples |
|---|---|---|---|---|---|
| 1 | 150 kOhm degeneration, 10 pF | 16.35 mV (sample 17), 2 of 20 over | not run | not run | 562.7 to 630.3 mV |
| 2 | 75 kOhm degeneration, 14 pF | 5.06 mV (sample 13) | 7.44 mV (sample 17), 1 of 20 over | 5.38 mV (sample 13) | 571.7 to 618.2 mV |
| 3 | pair in source-tied wells, load two w=24 l=20 in series a side, 16.5 pF | 4.64 mV (sample 4) | not run | not run | 588.3 to 614.6 mV (sigma 7.19 mV) |
| 4 | load w=12 l=20 over 50 kOhm, MNIN to match, 11 pF | 4.80 mV (sample 19) | not run | not run | 582.6 to 616.1 mV (sigma 8.8 mV) |
| 4, extracted | the same, with bgr_core, ota and fvf_mirror extracted | 3.82 mV (sample 8) | 3.73 mV (sample 19) | 3.30 mV (sample 2) | 593.6 to 630.1 mV (sigma 7.6 mV) |

Attempt 1 is a signoff run of the netlists at commit 541eeb2, whose trim runs already used the tap-reading trim bench that was committed next (c0a8321). Attempt 2 is the whole signoff run at commit 5f6bb1f. Attempt 1 ran no corner samples, because the corner rows did not exist yet. Attempts 3 and 4 are `signoff sim signoff/lemtrimref.toml trim --corner tt` on the schematics, and the last row is the whole signoff run at commit 20476e0. Attempt 3 lost too much phase margin in the OTA loop and was not kept (design note "OTA load, loop speed and start-up").

## Cause

The spread of the untrimmed value is far wider than the 5 mV sigma of the plan's table. Runs of the OTA alone with the kit's mismatch on, twelve seeds, and each device group's mismatch switched off in turn, showed that the lvt nfet load dominates the OTA's offset. The source degeneration that the OTA loop needs multiplies the load's threshold mismatch by the ratio of the load's gm to the pair's, a term the plan's table did not carry. Widening the pair, widening the degeneration resistors or making the load twice as wide changed the sigma by less than 10 %. Halving the degeneration cut the OTA's offset sigma from 1.3 to 0.86 mV and the worst trimmed error at tt from 16.4 to 5.1 mV.

Sample 17 sits at 570 mV untrimmed at slow_cold, so even code 31 leaves it 2 to 8 mV low over temperature. An OTA offset also adds a term that the 27 C trim does not cancel, which is why the samples with the largest code offsets also have the largest drift (up to 105 ppm/C).

## Fix

The OTA's load now has four times its first area and a 50 kOhm source resistor under each device, and MNIN has the same degeneration scaled to its current, so ctl still rests at the load's diode voltage. On the extracted core the untrimmed sigma at tt is 7.6 mV (12.4 mV before) and every sample trims within 3.9 mV at all three corners.

## Still open

The code-margin row asks that the chosen code stay at least 2 from either end on every sample. Sample 2 reads 630.1 mV untrimmed at tt and 631.8 mV at slow_cold, where it takes code 1, so the row misses there by one code. Its trimmed error is still 2.98 mV. The row is on the pending list.
