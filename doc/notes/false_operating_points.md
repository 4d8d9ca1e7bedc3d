# False operating points in the DC testbenches

The psrr, stability, noise and trim testbenches need a DC operating point of the whole reference, and ngspice found false ones in three ways.

## optran with a supply ramp

The decks first took their point from `optran 0 0 0 100n 100u 10u`, a transient operating point with a 10 us ramp on every source. At slow_cold this ended on a point with vdd at 3.2 V behind the 10 Ohm source resistor, vref at -0.75 V and the trim string at -1.06 to 4.08 V, the res_xhigh_po bodies in their negative-resistance range. The post script of the psrr bench rejected it because vref lay outside its window. With the ramp set to zero (`optran 0 0 0 100n 100u 0`, every source on at once) the same deck settles on vref = 599.4 mV, and every deck now uses that form.

## Codes by alter and op

The first trim bench stepped the five code pins with `alter` and solved each code with `op` from node sets of the code-16 point. On one mismatch sample code 31 gave 1741 mV. The tree carries no DC current, so the bench now reads the vref of every code from the 32 taps of the string at the code-16 point and checks that vref equals tap 16 and that each step lies between 1 and 3 mV.

## Temperature sweeps

A `dc temp` sweep in 6 to 7 C steps from node sets stopped with an overflow in the res_xhigh_po expression (6.7e185 out of range for ^), and a sweep that started from one transient point and then continued by Newton steps returned 750 mV at its first point. Each temperature therefore takes its own transient operating point. With a 200 ns step that transient failed with "timestep too small" on about a third of the 63 trim runs of one signoff run (first at -40 C, singular matrix at the replica pnps), and a 10 us ramp inside optran failed the same way. A 50 ns step with every source on at once (`optran 0 0 0 50n 40u 0`) passed both failing cases. The bench now sweeps in 12.5 C steps, which keeps a trim run near a minute, and runs a failed or jumping sweep once more with a 20 ns step. The trim bench at fast_hot with its 20 mismatch samples (`signoff sim signoff/lemtrimref.toml trim --corner fast_hot`) then passed all 21 runs without a retry. The bench fails if vref moves more than 3 mV between neighbouring points, or if vref and na at 27 C leave their windows.

## The DC point at the start of a supply ramp

The op and iref testbenches ramp the supply from zero, and ngspice first solved a DC point at t = 0 with every source at zero. With the OTA of the fourth corner (pair wells on vdd), mismatch sample 3 at tt (`signoff sim signoff/lemtrimref.toml op --corner tt --schematic --samples 20`) started from a point with nb at -5034 V, a false point of the R1 and R2B bodies, and vref then wandered between 375 and 431 mV to the end of the 100 us record. Both decks now pass `uic` to the transient, so every node starts at zero as the supply does, which is the physical state at t = 0 and the form the startup testbench already used. The same sample then settles at 591 mV by 30 us.
