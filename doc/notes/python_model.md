# Python model

lemtrimref/model.py is a behavioural model of the reference, fitted at each corner to block simulations that the command bench `model` (lemtrimref/model_bench.py) runs itself: Q1 and the eight Q2 units (VEB against emitter current at the trim bench's 12 temperatures), bgr_core with equal forced branch currents (R2, R1, the a side's tap ratio and the b side's ratio at each of its sixteen joints), the trim block driven with a current (R3 for every code), the OTA and the mirror together with a servo in place of the core (the OTA input difference needed at each current, the MP2 and MPV copy ratios and each output's conductance, at 1.62, 1.8 and 1.98 V), one bar of each resistor (its body's value, for the bodies' thermal noise) and `.noise` of the core and of the OTA with the mirror. The model solves the Banba cell at each temperature, supply and slope code, and trims both fields by the production procedure of lemtrimref/procedure.py. The bench then runs the whole circuit's sweep at the model's vref code and slope code with the trim bench's continuation and compares.

The model works on the kit as ngspice simulates it. It gives the agreement with the transistors, the two codes, the untrimmed spread, the yield and drift after both trims from 10,000 mismatch draws, and the 0.1 to 10 Hz noise.

## Slope field

The b-side shunt of bgr_core carries a string of fifteen short bars, whose joints sb0 (bottom) to sb15 (top) go to the slope tree in the trim block. The tree hands the OTA's inverting input (sbp) the joint of the slope code, and the a side holds sa at joint 9 of an identical string, so slope code 9 is the balanced divider and the nominal code 8 sits one step below it. The core deck leaves every joint open and reads all sixteen. The model keeps kb for every slope code at every temperature (`Core.kb`, temperatures by codes), each read where sa crosses sb8 in the equal-current sweep.

The Banba solve (`Model.solve`) takes the slope code as a number or as an array over draws, and the OTA then holds

    ka na - kb(slope) nb = vid(I) + vos

With ideal copies and no offset, and r = ka / kb, this becomes

    Vref = 2 R3 [(dVBE - (1 - r) VEB1) / R1 + r VEB1 / R2]

A higher code raises kb and holds nb lower by (1 - r) VEB1. That CTAT share is lost from R1's drop and from R2B's current alike, so vref falls and its slope turns up. `model.vref_ideal` holds this closed form, and tests/test_model.py checks the solver against it at several slope codes. The tree itself is taken as ideal (joint equals code, no current), so only the transistor sweep sees its wiring.

With the tap bars at 0.77 um each code raises kb by about 0.08 % of ka, lowers vref at code 16 by about 3 mV and turns the chord from 27 to 85 C up by 14.5 to 14.7 ppm/C (`model_slope_step_ppm`, taken between slope codes 4 and 12 at vref code 16). The procedure's step for the kit view, 14.6 ppm/C, agrees with that.

## Trim

`Model.trim` runs the production procedure on the model, calling the functions of lemtrimref.procedure and reading its constants. vref at 27 C and at 85 C, 1.8 V, at the nominal codes (vref code 16, slope code 8) gives the chord, `trim_slope()` aims it at the kit view's target chord with the kit view's step, and `vref_code()` then picks the tap nearest 600 mV at 27 C at that slope code. The kit view is the model's, because it is fitted to the kit as ngspice simulates it.

The bench sets `circuit["slope"]` to the model's slope code and runs the whole circuit's sweep at the model's two codes. `transistor_code` is the vref code that the transistors' taps at 27 C and 1.8 V pick at that slope code. The mismatch study trims every one of its draws the same way, each with its own chord and codes. A draw is cut short on the slope field where the procedure clipped its slope code, and out of the vref field's reach where 600 mV lies more than half an end step beyond its 32 taps at the chosen slope code.

| figure | meaning |
|---|---|
| model_code, model_slope_code | the codes the procedure gives the nominal model |
| transistor_code | the vref code of the transistor taps at 27 C at the model's slope code |
| model_chord_ppm, target_chord_ppm | chord at the nominal codes, and the chord the slope code aims at |
| model_slope_step_ppm | chord turned by one slope code |
| agreement_mv | largest model minus transistors from -40 to 85 C at the corner's supply and the model's codes (row model_agreement, at most 1 mV) |
| model_untrimmed_mv | the model at 27 C, 1.8 V and the nominal codes |
| model_code16_mv, transistor_code16_mv | vref code 16 at 27 C, 1.8 V and the model's slope code |
| spread_3sigma_mv | 3 sigma of the draws at the nominal codes, untrimmed (stretch row untrimmed_spread) |
| trimmed_yield_pct | draws within 6 mV after both trims over 1.62 to 1.98 V and -40 to 85 C |
| slope_unreachable_pct, vref_unreachable_pct, unreachable_pct | draws the slope field cut short, draws the vref field cannot reach at their slope code, and draws either field cannot reach |
| drift_worst_ppm, drift_p99_ppm, drift_over_limit_pct | box drift after both trims at the corner's supply: worst draw, 99th percentile, and share over 50 ppm/C |

draws.csv in the run folder holds every draw's untrimmed vref, chord, both codes, trimmed error and drift.

## Block decks

Each block simulation is a plain ngspice deck in benches/model, with its title line, circuit and analysis. The bench fills the placeholders written `${name}` with the corner's values (header, cell netlist, supply, temperatures) and with the pieces that come from the schematics (the Q2 units, the resistor bars, the OTA's half circuits, the string's node sets). It writes the filled deck into the run folder under the deck's own name, runs it there and reads the results. ngspice's own `$variables` are left alone. A placeholder without a value, or a value without a placeholder, stops the bench.

| deck | circuit | results |
|---|---|---|
| pnp.sp | Q1 and the Q2 units at one emitter current, 0.1 to 3 uA | pnp_N.txt |
| core.sp | bgr_core with equal branch currents, 0.8 to 4 uA | core_N.txt: na, nb, sa, sb0 to sb15 |
| string.sp | the trim block with a current into top, 2.5 to 6.5 uA | string_N.txt: the 32 taps |
| bars.sp | one bar each of R1, R2, the string base and a segment | bars_N.txt |
| devices.sp | the OTA's pair half and load half as diodes | devices_N.txt |
| forward.sp | the OTA and the mirror with a servo in place of the core | forward_N.txt |
| core_noise.sp | `.noise` of bgr_core across sa and the chosen joint | core_noise.txt |
| forward_noise.sp | `.noise` of the OTA and the mirror at one balance point | forward_noise_in.txt, _copy.txt, _top.txt |

The decks with one result per temperature loop over the twelve temperatures in their control section, with N counting 0 to 11. For example, core.sp runs

    let index = 0
    foreach celsius ${temps}
      option temp=$celsius
      dc Ina 0.8u 4u 0.05u
      wrdata core_{$&index}.txt v(na) v(nb) v(sa) v(sb0) ... v(sb15)
      let index = index + 1
    end

forward_noise.sp gives every node 1 TOhm to ground (`rshunt`), because a node between two of the mirror's capacitors floats at DC in that deck, and its operating point failed at slow_cold without that path. The shunt moved the spectra at tt by less than 2e-5.

The loop variable must not be called temp, because `option temp=$temp` then fails with "bad type given for option temp". The forward deck gives its load levels for each temperature as quoted lists, because ngspice keeps a bare number in a list to six digits only.

Moving the decks out of the Python changed nothing. On commit 743f9dc, before the slope field, the bench with the deck files at tt printed the same figures as the bench with the decks written in Python, and wrote byte-identical result files (every pnp, core, string, bars, devices and forward file, and draws.csv), both from `signoff sim signoff/lemtrimref.toml model --corner tt --schematic -j 1` on 2026-12-26.

## Silicon view

The model used to give a silicon estimate as well: it put the kit's res_xhigh_po body coefficient, which ngspice drops (design note "res_xhigh_po body in ngspice"), back on R1, R2 and R3 and printed a drift and a trimmed error from that. The review of the extracted design (finding E2) showed that this was optimistic by up to 30.6 ppm/C, because the OTA's degeneration and load resistors and the mirror's Rx, RB and RLIN move vref too. With every body restored the trimmed drift is 48.5, 47.9 and 85.2 ppm/C at tt, slow_cold and fast_hot, where the estimate read 42.0, 44.1 and 54.6.

There were two ways forward. We could extend the model with a fitted path from every resistor of the OTA and the mirror to vref, or we could simulate the silicon view at transistor level. We took the second. lemtrimref/silicon_bench.py gives every res_xhigh_po body the kit's coefficient and thermal noise and runs the trim procedure on the whole circuit, so it sees every resistor through the circuit itself and needs no extra fit that could miss one. Its rows (drift_silicon, vref_trimmed_silicon, noise_silicon_1khz) replace the model's silicon_drift and silicon_error, and the model and its bench no longer compute a silicon estimate or the body shares that fed it.

## Figures with the slope field

From the whole signoff run of commit fc21d7f, `signoff run signoff/lemtrimref.toml` on 2026-12-26, with bgr_core, ota and fvf_mirror extracted.

| figure | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|
| agreement, largest model minus transistors from -40 to 85 C | 0.104 mV | 0.107 mV | 0.074 mV | 0.109 mV |
| codes, model (vref, slope) and transistors (vref) | 19, 10 and 19 | 19, 10 and 19 | 17, 9 and 17 | 18, 10 and 18 |
| chord at the nominal codes, against a target of -40.76 ppm/C | -66.3 ppm/C | -68.6 ppm/C | -62.5 ppm/C | -70.3 ppm/C |
| chord turned by one slope code | 14.60 ppm/C | 14.53 ppm/C | 14.71 ppm/C | 14.59 ppm/C |
| box drift after both trims, model and transistors | 19.39, 18.72 ppm/C | 18.94, 18.45 ppm/C | 23.56, 23.17 ppm/C | 19.30, 18.73 ppm/C |
| untrimmed spread, 3 sigma of 10,000 draws | 25.8 mV | 26.6 mV | 25.0 mV | 25.6 mV |
| draws within 6 mV after both trims, and the worst | 100 %, 5.00 mV | 100 %, 5.92 mV | 100 %, 4.01 mV | 100 %, 5.30 mV |
| draws cut short by the slope field, out of the vref field's reach, either | 0, 0.02 %, 0.02 % | 0.01 %, 0.02 %, 0.03 % | 0, 0.01 %, 0.01 % | 0, 0.02 %, 0.02 % |
| slope codes of the draws | 5 to 15 | 4 to 15 | 5 to 14 | 5 to 15 |
| drift of the draws after both trims: worst, 99th percentile, over 50 ppm/C | 45.5, 33.3 ppm/C, 0 % | 48.8, 36.0 ppm/C, 0 % | 38.4, 30.1 ppm/C, 0 % | 39.6, 30.8 ppm/C, 0 % |
| noise 0.1 to 10 Hz | 67.5 uV rms | 68.7 uV rms | 67.0 uV rms | 52.7 uV rms |

The spread at tt comes from the OTA offset, MP1 against MP2, MPV, the tap ratios, the resistors and the pnps, in that order, as before the slope field. The sigmas are the kit's mismatch coefficients read from the model files that the corner header includes.

The agreement is 0.07 to 0.11 mV with both fields, against 0.04 to 0.06 mV with the vref field alone before the slope field. We have not traced the difference. The model takes the slope tree as ideal (joint equals code), while the transistors see its wiring.

## Figures before the slope field

From the whole run of record, a clean clone of commit 8d1ceb4 under `.ci/run` on 2026-12-26, with bgr_core, ota and fvf_mirror extracted and the OTA of the design note "OTA at every corner". The trim then had one field, and the model picked the vref code alone.

| figure | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|
| agreement, largest model minus transistors from -40 to 85 C | 0.040 mV | 0.060 mV | 0.044 mV | 0.042 mV |
| code, model and transistors | 16, 16 | 16, 16 | 16, 16 | 16, 16 |
| box drift, model and transistors | 32.77, 32.89 ppm/C | 33.95, 34.16 ppm/C | 30.67, 30.75 ppm/C | 34.77, 34.85 ppm/C |
| trimmed error of the model, 1.62 to 1.98 V | 2.14 mV | 2.01 mV | 2.15 mV | 1.98 mV |
| untrimmed spread, 3 sigma of 10,000 draws | 25.8 mV | 26.7 mV | 25.1 mV | 25.6 mV |
| parts within 6 mV after trim, and parts the trim cannot reach | 99.97 %, 0.07 % | 99.94 %, 0.07 % | 99.97 %, 0.04 % | 99.97 %, 0.05 % |
| noise 0.1 to 10 Hz | 66.6 uV rms | 67.8 uV rms | 66.9 uV rms | 52.3 uV rms |

The 20 transistor samples at tt in the same run give 24.2 mV at 3 sigma.

## fs_hot

Before the OTA was re-biased the bench stopped at fs_hot before the model was fitted. Its forward deck (the OTA and the mirror with a servo in place of the core) did not settle on its 75 us plateaus at 77 C, because the OTA pair sat in triode and the forward gain fell from 21 mA/V at -40 C to 0.11 mA/V at 85 C (review finding E1). A scratch copy with 300 us plateaus agreed with the transistors within 0.078 mV there, so the model itself held. With the re-biased OTA the bench settles at fs_hot as at the other corners. Two changes of the bench came with the OTA: it reads the degeneration as the parallel bars of each side (XRDA1, XRDA2 and XRDB1, XRDB2) and their mismatch weighted by each bar's share of the current, and its device deck puts the pair's body where the schematic puts it (vdd now). One noise deck at fs_hot reported a failed true gmin stepping that source stepping then completed, which the project's ngspice runner no longer treats as a failed run (tests/test_ngspice.py).

## Limits

The stretch row on the spread misses by about 10 mV at every corner.

The model counts threshold and resistor-body mismatch only, and leaves out the mismatch of the contact heads, the pnps' beta, MNIN, the OTA tail, the bias sinks and the short bars of the two tap strings. It takes every joint's kb at the balance of the nominal slope code. Its noise leaves out the correlation between sources, and it adds the bodies' thermal noise for the core and the string but not for the OTA's and the mirror's resistors. It evaluates only at the 12 temperatures it simulated.

The bench's forward deck gave 22 mA/V from the OTA's input difference to the core current at tt on the former OTA (26.7 mA/V at tt and 18.6 to 26.7 mA/V over the four corners on the present one, in the run of record at commit 8d1ceb4), which corresponds to about 58 dB of loop gain, where the stability bench reads 36 to 37 dB at 10 Hz at tt. The cause is not settled, and the model uses only the DC relation.
