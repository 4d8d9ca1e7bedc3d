# Trim bench by continuation

The first trim bench gave every temperature of its three sweeps its own transient operating point from zero (design note "False operating points in the DC testbenches"). A run took about 140 s at tt, most of CI's time, and at fast_hot, -40 to -15 C, the transient from zero had not settled when the bench read it, although the circuit itself settles there.

## Cause

ngspice's `dc temp` sweep does try Newton from the previous point first, but on this circuit that never converged: every point of a sweep fell back to the transient operating point, even a 0.1 C step and even a one-point `dc vsupply` sweep at the solution itself. A longer iteration limit (itl2 = 400) and a 1e12 Ohm shunt on every node did not change that. A transient that starts from the neighbour's node voltages (`.ic` with `uic`) is no shortcut either, because a 12.5 C step excites the loop and vref takes about 75 us to settle within 10 uV.

What does work is an `op` with a `.nodeset` of every node voltage of the neighbouring point and the direct Newton attempt enabled (`optran 1 1 1 ...`). At tt a 12.5 C step then converges in about 0.6 s including the netlist read, to the same vref as a 150 us transient (599.775 mV against 599.7747 mV at 39.5 C). A 67 C step needs gmin stepping and 3.3 s, and still lands on the right point.

## Fix

The bench now takes one start-up transient at 27 C, 1.8 V and code 16, reads the code from the 32 taps, and solves the chosen code at 27 C and 1.8 V from that point. From there each supply is reached in steps of at most 90 mV at 27 C (45 mV before the slope field, which gave the same points), and each sweep walks outwards from 27 C to 85 C and to -40 C in steps of about 12.5 C, every point from its neighbour's node set. Two details came from failures on mismatch samples:

- A node set taken at code 16 put the tree on a false point (vref at -0.57 V) when the code changed, so the code pins, the trees' internal nodes and vref take no node set from a point at other codes. From a neighbour at the same codes they do: with the slope tree added, points at fast_hot, -40 C failed Newton, gmin and source stepping when those nodes were left out, and took a minute or more each (design note "Slope trim field").
- On 6 of 20 samples at fast_hot a step near -40 C at 1.98 V stopped with an overflow in the res_xhigh_po expression (5.3e289 out of range for ^). A failed point is now taken again in two half steps, and then from a start-up transient at that point. In the whole signoff run at commit 20476e0 the six runs that had failed that way at commit f963bd6 each passed with one retried point, and no point fell back to ngspice's own transient.

Every point keeps the checks of the old bench: vref, iref and na inside their windows, and vref within 3 mV of its neighbour. The bench prints `fallback_points` (points where ngspice fell back to its own transient) and `retried_points`. A run at tt now takes about 35 s (`signoff sim signoff/lemtrimref.toml trim --corner tt`, 21 runs, 2026-12-25).

## Real steps

The jump check stopped the bench on a real step of the circuit. Before the OTA was re-biased for fs_hot, vref at 1.62 V fell 3.45 mV between 64.5 and 77 C there, and continuation, the two half steps and a fresh start-up transient all gave the same point within 0.03 mV. The bench called it false and printed no figure, so the miss showed as "not measured". A point that all three tries give alike, within 0.1 mV of one another and inside the windows, is now kept and left for the rows to judge, and the bench prints how many it kept as `jump_points`. Tries that disagree still stop the run. The middle point of the two half steps is held to the windows only, because it is just a starting point. With that change the same fs_hot run printed a trimmed error of 8.94 mV and 82.5 ppm/C (`signoff sim signoff/lemtrimref.toml trim --corner fs_hot --samples 0`, 2026-12-25, on the working tree at commit c927f0e), which the OTA change of the design note "OTA at every corner" then mended. tests/test_trim_bench.py holds a real step of 4 mV that is kept and two disagreements that fail.

## Two fields

With the slope field the bench runs the trim procedure first (design note "Slope trim field"): the start-up transient at 27 C and 1.8 V at the nominal codes, one step to the hot insertion at 85 C, and, where the chord moves the slope code, a second search at 27 C continued from the first at the new slope code. The sweeps then run at both chosen codes as before. A run of a mismatch sample takes 41 ngspice runs.
