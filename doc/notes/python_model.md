# Python model

lemtrimref/model.py is a behavioural model of the reference, fitted at each corner to block simulations that the command bench `model` (lemtrimref/model_bench.py) runs itself: Q1 and the eight Q2 units (VEB against emitter current at the trim bench's 12 temperatures), bgr_core with equal forced branch currents (R2, R1 and the tap ratio), the trim block driven with a current (R3 for every code), the OTA and the mirror together with a servo in place of the core (the OTA input difference needed at each current, the MP2 and MPV copy ratios and each output's conductance, at 1.62, 1.8 and 1.98 V), one bar of each resistor (its body's value, for the bodies' thermal noise) and `.noise` of the core and of the OTA with the mirror. The model solves the Banba cell at each temperature and supply, picks the code nearest 600 mV at 27 C and 1.8 V, and the bench then runs the whole circuit's sweep at that code with the trim bench's continuation and compares.

The model works on the kit as ngspice simulates it. It gives the agreement with the transistors, the code, the untrimmed spread and the yield after trim from 10,000 mismatch draws, and the 0.1 to 10 Hz noise.

## Silicon view

The model used to give a silicon estimate as well: it put the kit's res_xhigh_po body coefficient, which ngspice drops (design note "res_xhigh_po body in ngspice"), back on R1, R2 and R3 and printed a drift and a trimmed error from that. The review of the extracted design (finding E2) showed that this was optimistic by up to 30.6 ppm/C, because the OTA's degeneration and load resistors and the mirror's Rx, RB and RLIN move vref too. With every body restored the trimmed drift is 48.5, 47.9 and 85.2 ppm/C at tt, slow_cold and fast_hot, where the estimate read 42.0, 44.1 and 54.6.

There were two ways forward. We could extend the model with a fitted path from every resistor of the OTA and the mirror to vref, or we could simulate the silicon view at transistor level. We took the second. lemtrimref/silicon_bench.py gives every res_xhigh_po body the kit's coefficient and thermal noise and runs the trim procedure on the whole circuit, so it sees every resistor through the circuit itself and needs no extra fit that could miss one. Its rows (drift_silicon, vref_trimmed_silicon, noise_silicon_1khz) replace the model's silicon_drift and silicon_error, and the model and its bench no longer compute a silicon estimate or the body shares that fed it.

## Figures

From the whole run of record, a clean clone of commit 8d1ceb4 under `.ci/run` on 2026-12-26, with bgr_core, ota and fvf_mirror extracted and the OTA of the design note "OTA at every corner":

| figure | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|
| agreement, largest model minus transistors from -40 to 85 C | 0.040 mV | 0.060 mV | 0.044 mV | 0.042 mV |
| code, model and transistors | 16, 16 | 16, 16 | 16, 16 | 16, 16 |
| box drift, model and transistors | 32.77, 32.89 ppm/C | 33.95, 34.16 ppm/C | 30.67, 30.75 ppm/C | 34.77, 34.85 ppm/C |
| trimmed error of the model, 1.62 to 1.98 V | 2.14 mV | 2.01 mV | 2.15 mV | 1.98 mV |
| untrimmed spread, 3 sigma of 10,000 draws | 25.8 mV | 26.7 mV | 25.1 mV | 25.6 mV |
| parts within 6 mV after trim, and parts the trim cannot reach | 99.97 %, 0.07 % | 99.94 %, 0.07 % | 99.97 %, 0.04 % | 99.97 %, 0.05 % |
| noise 0.1 to 10 Hz | 66.6 uV rms | 67.8 uV rms | 66.9 uV rms | 52.3 uV rms |

The spread at tt comes from the OTA offset (19.1 mV at 3 sigma), MP1 against MP2 (14.9 mV), MPV (6.3 mV), the tap ratios (5.7 mV), the resistors (2.2 mV) and the pnps (1.0 mV). The sigmas are the kit's mismatch coefficients read from the model files that the corner header includes. The 20 transistor samples at tt in the same run give 24.2 mV at 3 sigma.

## fs_hot

Before the OTA was re-biased the bench stopped at fs_hot before the model was fitted. Its forward deck (the OTA and the mirror with a servo in place of the core) did not settle on its 75 us plateaus at 77 C, because the OTA pair sat in triode and the forward gain fell from 21 mA/V at -40 C to 0.11 mA/V at 85 C (review finding E1). A scratch copy with 300 us plateaus agreed with the transistors within 0.078 mV there, so the model itself held. With the re-biased OTA the bench settles at fs_hot as at the other corners. Two changes of the bench came with the OTA: it reads the degeneration as the parallel bars of each side (XRDA1, XRDA2 and XRDB1, XRDB2) and their mismatch weighted by each bar's share of the current, and its device deck puts the pair's body where the schematic puts it (vdd now). One noise deck at fs_hot reported a failed true gmin stepping that source stepping then completed, which the project's ngspice runner no longer treats as a failed run (tests/test_ngspice.py).

## Limits

The stretch row on the spread misses by about 10 mV at every corner.

The model counts threshold and resistor-body mismatch only, and leaves out the mismatch of the contact heads, the pnps' beta, MNIN, the OTA tail and the bias sinks. Its noise leaves out the correlation between sources, and it adds the bodies' thermal noise for the core and the string but not for the OTA's and the mirror's resistors. It evaluates only at the 12 temperatures it simulated.

The bench's forward deck gave 22 mA/V from the OTA's input difference to the core current at tt on the former OTA (26.7 mA/V at tt and 18.6 to 26.7 mA/V over the four corners on the present one, in the run of record at commit 8d1ceb4), which corresponds to about 58 dB of loop gain, where the stability bench reads 36 to 37 dB at 10 Hz at tt. The cause is not settled, and the model uses only the DC relation.
