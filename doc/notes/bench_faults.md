# Faults in the first testbenches

Two benches of the first cut could not give a figure, and one block comment claimed a match the netlist did not have.

- The iref post script read a file with a DC sweep axis (`v-sweep`), while the deck runs a transient that holds the node at 0.5 V and then sweeps it slowly, and writes time, v(iref) and i(viref). The post now reads the deck's file and takes the sweep from the rising part, which starts at the time the bench passes as `--sweep-from-us` (111 us, after a hold at 90 mV, so that the rising sweep starts past the kink where the 200 fF of wiring on iref starts to carry its 1.8 nA). Its test builds the same record, with a glitch during the fall that the figure must not see.
- The noise deck gave its `noise` analysis the supply source as input, but that source had no AC value, so ngspice aborted the analysis ("ac input not found"). The source now has `ac 1`.
- The OTA load and MNIN were described as working at the same current density, but MNIN carried 1.5 uA at w=8 against 2 uA at w=4 in each load, about 2.7 times apart, which sets a systematic OTA offset that moves with temperature. The two are now sized from the same density (1.5 uA at w=4.5 against 1 uA at w=3).
