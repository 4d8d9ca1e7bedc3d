# res_xhigh_po body in ngspice

Every resistor in lemtrimref is a res_xhigh_po. The kit models it as two contact heads (ordinary resistors with their own temperature coefficients) around a body whose value is an expression of the voltage across it and of the substrate bias. Because the body's value depends on node voltages, ngspice builds it as a behavioural resistor, and such a resistor ignores the `tc1`, `tc2` and `tnom` of its model card and produces no thermal noise. The heads behave normally.

## What the check shows

The deck benches/checks/res_xhigh_po.sp drives one 5.73 um wide unit (l = 50.275 um, a trim base unit) with 1 uA at the tt corner. It reads the body between its internal nodes, so the heads are separated from it, and compares it with the kit's own coefficient for the body, tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 about tnom = 25 C (tc1 = -2.47e-3 at 2000 Ohm/sq). Run it from the project root with `ngspice -b benches/checks/res_xhigh_po.sp`. It prints `name = value` lines and exits with status 1 if any figure is missing. The figures below are those it printed on 2026-12-25 (`make res-check`), on ngspice 45 and the sky130A models of this machine.

| temperature | body in ngspice | body from the kit's coefficient | one head in ngspice | whole resistor |
|---|---|---|---|---|
| -40 C | 17700.3 Ohm | 20744 Ohm | 25.85 Ohm | 17752 Ohm |
| 27 C | 17700.3 Ohm | 17613 Ohm | 26.54 Ohm | 17753 Ohm |
| 85 C | 17700.3 Ohm | 15249 Ohm | 24.64 Ohm | 17750 Ohm |

The body keeps its 25 C value at every temperature, where the kit expects +17.2 % at -40 C and -13.4 % at 85 C. The heads follow their coefficients.

In .noise at 27 C and 1 kHz the same deck gives 0.938 nV/rtHz across the resistor. That is exactly the thermal noise of the two heads (2 x 26.5 Ohm). A body of 17.7 kOhm would add 17.15 nV/rtHz, so the body is silent.

## Consequences for the design

Vref is a ratio of resistors times VEB and VT, so the lost coefficient cancels in the ratios. It does not cancel in the core current. In silicon every resistor falls by about 2470 ppm/C, the branch current rises by the same fraction, and VEB of Q1 is pushed up by VT times that fraction (about 64 uV/C at 27 C). Through the gain 2 R3/R2 of about 0.48 this reaches Vref as about 30 uV/C, roughly 50 ppm/C more positive than in simulation. A design that is flat in ngspice will therefore tilt in silicon.

The noise figures from .noise leave out every resistor body. At the vref pin the string below the selected tap alone (about 150 kOhm) contributes about 50 nV/rtHz, and each core tap carries the noise of its divider halves.

## What the project does

- R2/R1 is set midway rather than centred. R1's length gives a simulated slope of about -25 ppm/C, so that silicon, about 50 ppm/C more positive, lands near +25 ppm/C. The trim bench at tt and 1.8 V gave a least-squares slope of -29.5 ppm/C and a box drift of 36.6 ppm/C in the whole signoff run at commit 5f6bb1f, and a box drift of 31.6 ppm/C in the whole run at commit 20476e0, with the core, the OTA and the mirror extracted. Centring for the simulation alone would have left the whole 50 ppm/C to silicon.
- The silicon bench (lemtrimref/silicon_bench.py) gives every res_xhigh_po body of the whole circuit the kit's coefficient and thermal noise at run time and runs the trim procedure and a .noise on it at every corner, with the rows drift_silicon, vref_trimmed_silicon and noise_silicon_1khz. Its one-resistor check runs in pytest (tests/test_silicon.py) and again at the start of every run. It replaced the Python model's silicon estimate, which restored the coefficient on R1, R2 and R3 only and read up to 30.6 ppm/C low (design note "Python model").
- The model adds the thermal noise of the core's and the string's resistor bodies to its .noise figures.
- The second trim field for the temperature slope is the first step after the specification is met, because it corrects this slope in silicon.
- The deck stays in the project so that a change of kit or simulator that restores the coefficient is noticed.

## Operating points

The body expression scales the body by 1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2), which turns negative once the voltage across a body reaches several volts (about 11 V for a 0.5 kOhm trim segment). Newton iterations that wander that far can settle on a false operating point with nodes at several volts of either sign. DC, AC and noise decks must therefore seed their operating point from a transient or from node sets and check it before they use it.
