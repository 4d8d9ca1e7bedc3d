# Slope trim field

The vref field trims the value at 27 C, but not the temperature slope, and the two views of the design disagree on the slope. In the kit as ngspice simulates it the trimmed core sits about 30 ppm/C below flat, and in the silicon view, where every res_xhigh_po body gets its coefficient back, about 42 ppm/C above it (design note "res_xhigh_po body in ngspice"). A single R2/R1 cannot centre both, and mismatch moves the slope of each part by another 10 to 25 ppm/C. The slope field lets the tester set the slope of each part.

## Circuit

The OTA balances the a-side tap sa against a tap of the b-side divider. A short string of fifteen res_xhigh_po bars (l = 0.51, about 0.23 kOhm each) now sits in each divider at the tap. The a side takes sa from joint 9 of its string, and the b side brings out all sixteen joints sb0 to sb15. A 4-bit transmission-gate tree in the trim block picks the joint that the OTA sees (node sbp), so the field's switches carry only the OTA gate's charge and none of the branch current. Their on-resistance and its temperature dependence therefore do not enter vref (review finding P2).

Moving the b tap by one bar changes the tap ratio kb by about 0.055 %, so the OTA holds nb that much below or above na. The extra voltage across R1 is a fraction of VEB, a CTAT current, so a higher slope code turns vref's slope up and lowers vref at 27 C. The two strings are identical and interdigitated, bar for bar, in one row with a dummy at each end, and carry the same contact heads, so the dividers match at code 9 in both views.

| figure | kit as simulated | silicon view |
|---|---|---|
| chord 27 to 85 C per code | 9.9 to 10.3 ppm/C | 8.7 ppm/C |
| vref at 27 C per code | -2.04 mV | -2.04 mV |

The step in the table comes from scratch runs at tt on this working tree (the trim bench's search and hot insertion at slope codes 0, 4, 8 and 12, and `make slope-codes` at codes 0, 4, 8, 12 and 15). The silicon view turns less per code, because the added current is a fraction of VEB over R1, and R1 falls with temperature there. The procedure uses the silicon view's step, because that is the part the tester trims.

A step moves vref at 27 C by about 0.2 mV per ppm/C, so the slope trim must come first and the vref trim after it (review finding P3). We did not make the step neutral at 27 C. That would need a PTAT term that switches without DC current, and a tap of the divider gives only the VEB term. Instead the field is centred so that the codes that the two views need lie on either side of code 7.5, and the vref field's reach is checked after the slope trim on every sample (rows code_margin and slope_code_margin) and in the model's 10,000 draws.

## Procedure

A chord measured from 27 C alone cannot tell the two views apart, because at 27 C they are the same circuit (review finding P4). The tester therefore measures vref at two temperatures:

1. At 85 C, 1.8 V, slope code 8 and vref code 16, measure vref (V85).
2. At 27 C with the same codes, measure vref (V27). The chord is (V85 - V27) / 58 C / 600 mV.
3. Set the slope code to 8 + round((target - chord) / 8.7 ppm/C), clipped to 0 to 15.
4. At 27 C, pick the vref code nearest 600 mV at that slope code.

Nulling the chord would leave the curvature's bow at one end of the range. For vref = a + b (T - 27) + c (T - 27)^2 the box from -40 to 85 C is smallest when both ends are level, which happens at a chord of c (27 + 40) from 27 to 85 C. The target is that chord for the view's own curvature at tt: -0.365 uV/C^2 in the kit as simulated (target -40.8 ppm/C) and -0.225 uV/C^2 in the silicon view (target -25.1 ppm/C). The curvature varies by less than 2 % over the corners in our runs, so one target serves every part. The trim bench and the silicon bench run exactly these steps on their own circuits, and lemtrimref/procedure.py holds the rule that both benches and the model use.

## Failures met

- The first procedure used a step of the wrong sign. A tap higher on the divider was taken to turn the slope down, so the silicon bench at tt picked code 13 instead of 3 and read 91.8 ppm/C (scratch run with the schematics). The step was then measured on the transistors, and the procedure's tests hold a chord above the target to a code below nominal and the reverse.
- With sa at joint 8 the kit as simulated needed code 10 and the silicon view code 3 at tt, which left three codes below the silicon part for mismatch and five above the simulated one. sa moved to joint 9, which shifts every part up by one code and puts the untrimmed code 8 one step above the balanced divider. That step also brings the untrimmed vref back to about 600.4 mV, which the thirty added bars had lowered by 2 mV.
- The shortest bar that the generator accepts (l = 0.5) fails Magic's P+ poly.1a. The bars are 0.51 um long in the schematic and the layout (design note "Layout generator hazards").
- The silicon view turns 8.7 ppm/C a code where the kit as simulated turns 10, so a step of 10.3 rounded some silicon parts one code short (about 10 ppm/C of chord left). The procedure now uses 8.7.
