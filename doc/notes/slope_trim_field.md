# Slope trim field

The vref field trims the value at 27 C, but not the temperature slope, and the two views of the design disagree on the slope. With the slope pins at their nominal code the core's chord from 27 to 85 C is -65.2 ppm/C at tt in the kit as ngspice simulates it and +20.2 ppm/C in the silicon view, where every res_xhigh_po body gets its coefficient back (design note "res_xhigh_po body in ngspice"). A single R2/R1 cannot centre both, and mismatch moves the chord of each part by another -58 to +77 ppm/C (the 20 samples at each corner). With the vref code alone the tt part drifts 33.9 ppm/C simulated and 44.5 ppm/C in the silicon view. The slope field lets the tester set the slope of each part.

## Circuit

The OTA balances the a-side tap sa against a tap of the b-side divider. A short string of fifteen res_xhigh_po bars (5.73 um wide, l = 0.77, about 0.32 kOhm each) sits in each divider at the tap. The a side takes sa from joint 9 of its string, and the b side brings out all sixteen joints sb0 to sb15. A 4-bit tree in the trim block picks the joint that the OTA sees (node sbp), so the field's switches carry only the OTA gate's charge and none of the branch current. Their on-resistance and its temperature dependence therefore do not enter vref (review finding P2).

Moving the b tap by one bar changes the tap ratio kb by about 0.08 %, so the OTA holds nb that much away from na. The extra voltage across R1 is a fraction of VEB, a CTAT current, so a higher slope code turns vref's slope up and lowers vref at 27 C. The two strings are identical and interdigitated bar for bar in one row with a dummy at each end, and they carry the same contact heads, so the dividers match at code 9 in both views. Code 8, the untrimmed code, reads one step above the balanced divider, which also brings vref at code 16 back to about 600.5 mV at tt after the thirty bars had lowered it by 2 mV.

| figure, at tt | kit as simulated | silicon view |
|---|---|---|
| chord 27 to 85 C, per code | 14.6 ppm/C | 12.2 ppm/C |
| vref at 27 C, per code | -2.96 mV | -2.96 mV |
| chord at the nominal codes | -65.2 ppm/C | +20.2 ppm/C |
| target chord | -40.8 ppm/C | -25.1 ppm/C |
| code the procedure picks | 10 | 4 |

The steps come from the trim bench's search and hot insertion at slope codes 4, 8 and 12 on the netlists of commit 988cdf4 (scratch runs with the drawn core extracted, 2026-12-26), whose core is that of commit fc21d7f. The last three rows come from the signoff run of commit fc21d7f. The silicon view turns less per code because the added current is a fraction of VEB over R1, and R1 falls with temperature there.

The tree is made of lvt nfets alone. Each switch passes a tap near 0.4 V, where an nfet has overdrive to spare once vdd is up and a pfet has almost none.

A step moves vref at 27 C by about 0.2 mV per ppm/C, so the slope trim must come first and the vref trim after it (review finding P3). We did not make the step neutral at 27 C. That would need a PTAT term that switches without DC current, and a tap of the divider gives only the VEB term. Two things keep the vref field's reach. In the simulated samples the chord and the untrimmed error come mostly from the OTA's offset and go together, so the slope trim moves a part back towards 600 mV (sample 19 at tt reads +14.5 mV untrimmed and its slope code moves vref by -14.5 mV). And the field is centred so that the codes the two views need lie on either side of the middle. The rows code_margin and slope_code_margin check the reach after both trims on the 20 samples at every corner, and the model checks it on 10,000 draws.

## Results

From the signoff run of commit fc21d7f (2026-12-26), each view trimmed by its own run of the procedure, and beside it the same parts with the vref code alone (slope code 8, `make slope-codes` on the same netlists):

| figure | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|
| drift, kit as simulated, vref trim alone | 33.9 ppm/C | 35.0 ppm/C | 31.8 ppm/C | 35.5 ppm/C |
| drift, kit as simulated, both trims (row drift) | 18.7 ppm/C | 18.4 ppm/C | 23.2 ppm/C | 18.7 ppm/C |
| drift, silicon view, vref trim alone | 44.5 ppm/C | 46.1 ppm/C | 44.5 ppm/C | 44.7 ppm/C |
| drift, silicon view, both trims (row drift_silicon) | 14.4 ppm/C | 12.7 ppm/C | 15.0 ppm/C | 12.6 ppm/C |
| slope code, kit and silicon | 10, 4 | 10, 4 | 9, 4 | 10, 4 |
| trimmed error, kit and silicon | 0.80, 0.78 mV | 0.92, 0.54 mV | 2.17, 0.93 mV | 2.44, 0.73 mV |
| 20 samples: slope codes, drift, trimmed error | 5 to 14, 18.0 to 24.3 ppm/C, 0.86 to 2.62 mV | 5 to 14, 17.8 to 27.2 ppm/C, 0.99 to 2.98 mV | 4 to 13, 16.9 to 23.6 ppm/C, 0.87 to 2.52 mV | 5 to 14, 17.3 to 24.0 ppm/C, 0.88 to 2.60 mV |

The tree costs PSRR: 57.0 dB at slow_cold and 62.7 dB at tt, where the design before the slope field gave 59.3 and 69.5 dB. The OTA's inverting input now has four switches in series that its other input does not, and a replica path on sa won back 1.3 dB at slow_cold (attempt 8 below), but we have not traced the rest of the loss.

## Procedure

A chord measured from 27 C alone cannot tell the two views apart, because at 27 C they are the same circuit (review finding P4). The tester therefore measures vref at two temperatures:

1. At 85 C, 1.8 V, slope code 8 and vref code 16, measure vref (V85).
2. At 27 C with the same codes, measure vref (V27). The chord is (V85 - V27) / 58 C / 600 mV.
3. Set the slope code to 8 + round((target - chord) / step), clipped to 0 to 15.
4. At 27 C, pick the vref code nearest 600 mV at that slope code.

Nulling the chord would leave the curvature's whole bow at one end of the range. For vref = a + b (T - 27) + c (T - 27)^2 the box from -40 to 85 C is smallest when both ends are level, and the chord from 27 to 85 C is then c (27 + 40). The target is that chord for the view's own curvature at tt, -0.365 uV/C^2 in the kit as simulated and -0.225 uV/C^2 in the silicon view. The trim bench and the silicon bench run these steps on their own circuits with their own target and step, and lemtrimref/procedure.py holds the rule that both benches and the model use. A tester uses the silicon view's target and step.

## Failures met

| attempt | what happened | cause | fix |
|---|---|---|---|
| 1 | The silicon bench at tt picked code 13 instead of 3 and read 91.8 ppm/C (scratch run on the schematics). | The procedure's step had the wrong sign: a tap higher on the divider turns the slope up, not down. | The step was measured on the transistors. The procedure's tests hold a chord above the target to a code below nominal and the reverse. |
| 2 | With sa at joint 8, the kit view needed code 10 and the silicon view code 3 at tt. | The field was centred on the balanced divider, not between the two views. | sa moved to joint 9. |
| 3 | The generator's shortest bar, l = 0.5, failed Magic's P+ poly.1a. | l = 0.5 is drawn as a 0.34 um body. | l = 0.51 at first (design note "Layout generator hazards"), then 0.77 (attempt 5). |
| 4 | With one step for both views (10.3 ppm/C), a silicon part at tt rounded to code 4 where code 3 fitted. | The silicon view turns less per code. | Each view has its own step in the procedure. |
| 5 | At 0.51 um bars (about 10 ppm/C a code) the 20 samples at tt needed codes 2 to beyond 15, and sample 10 was cut at 15 (slope_code_margin 0, signoff run of commit 92763f9). | The OTA's offset drifts with temperature, and mismatch spreads the chord by about 140 ppm/C. | Bars of 0.77 um, about 15 ppm/C a code, so sixteen codes cover 220 ppm/C. |
| 6 | On a 1 ms supply ramp at slow_cold vref reached 1088 mV, and a brown-out at slow_cold gave two releases (signoff run of commit 92763f9). | The tree's regular nfets opened only once vdd passed about 1.25 V at ss, -40 C, so the OTA lost its inverting input while the start-up let go. | lvt nfets, which conduct from about 1 V. The peak on that ramp is 600.5 mV. |
| 7 | PSRR at slow_cold fell from 59.3 to 54.9 dB, under the 55 dB row (signoff run of commit 92763f9). | The tree's pfets sit in wells on vdd, which put supply ripple on the OTA's inverting input through the tap's 135 kOhm. | nfets alone: 57.0 dB (signoff run of commit fc21d7f). |
| 8 | A replica of one path of the tree on sa, which evens out the two inputs' source resistance, gave 58.3 dB, but two releases after a brown-out at slow_cold (signoff run of commit 988cdf4). | The replica changes how sa returns after the supply dip. | Left out. |
| 9 | The trim bench's points at fast_hot, -40 C and the model's transistor sweep there failed Newton, gmin and source stepping, and each retry cost a minute or more (736 s for one run). | The trees' nodes were left out of the node sets, even between neighbours at the same codes. | Node sets carry the codes they were solved at, and the trees' nodes are set from a neighbour at the same codes (tests/test_trim_bench.py). |
| 10 | The model bench stopped at slow_cold on a failed source stepping in its noise deck of the OTA and the mirror (signoff run of commit 92763f9). | A node between two of the mirror's capacitors floats at DC in that deck. | rshunt = 1 TOhm in that deck, which moves its spectra by less than 2e-5. |
