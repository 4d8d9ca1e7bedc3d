# Python model

lemtrimref/model.py is a behavioural model of the reference, fitted at each corner to block simulations that the command bench `model` (lemtrimref/model_bench.py) runs itself: Q1 and the eight Q2 units (VEB against emitter current at the trim bench's 12 temperatures), bgr_core with equal forced branch currents (R2, R1 and the tap ratio), the trim block driven with a current (R3 for every code), the OTA and the mirror together with a servo in place of the core (the OTA input difference needed at each current, the MP2 and MPV copy ratios and each output's conductance, at 1.62, 1.8 and 1.98 V), one bar of each resistor (its body's value, for the bodies' thermal noise) and `.noise` of the core and of the OTA with the mirror. The model solves the Banba cell at each temperature and supply, picks the code nearest 600 mV at 27 C and 1.8 V, and the bench then runs the whole circuit's sweep at that code with the trim bench's continuation and compares.

The model works on the kit as ngspice simulates it. It gives the agreement with the transistors, the code, the untrimmed spread and the yield after trim from 10,000 mismatch draws, and the 0.1 to 10 Hz noise.

## Silicon view

The model used to give a silicon estimate as well: it put the kit's res_xhigh_po body coefficient, which ngspice drops (design note "res_xhigh_po body in ngspice"), back on R1, R2 and R3 and printed a drift and a trimmed error from that. The review of the extracted design (finding E2) showed that this was optimistic by up to 30.6 ppm/C, because the OTA's degeneration and load resistors and the mirror's Rx, RB and RLIN move vref too. With every body restored the trimmed drift is 48.5, 47.9 and 85.2 ppm/C at tt, slow_cold and fast_hot, where the estimate read 42.0, 44.1 and 54.6.

There were two ways forward. We could extend the model with a fitted path from every resistor of the OTA and the mirror to vref, or we could simulate the silicon view at transistor level. We took the second. lemtrimref/silicon_bench.py gives every res_xhigh_po body the kit's coefficient and thermal noise and runs the trim procedure on the whole circuit, so it sees every resistor through the circuit itself and needs no extra fit that could miss one. Its rows (drift_silicon, vref_trimmed_silicon, noise_silicon_1khz) replace the model's silicon_drift and silicon_error, and the model and its bench no longer compute a silicon estimate or the body shares that fed it.

## Figures

`signoff sim signoff/lemtrimref.toml model --corner CORNER` on 2026-12-25, on the working tree of commit c927f0e with the silicon estimate removed, bgr_core, ota and fvf_mirror extracted. Every figure at tt, slow_cold and fast_hot is the same as in the first run of the model (working tree at commit a68a829).

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| agreement, largest model minus transistors from -40 to 85 C | 0.040 mV | 0.059 mV | 0.044 mV |
| code, model and transistors | 16, 16 | 16, 16 | 16, 16 |
| box drift, model and transistors | 31.47, 31.59 ppm/C | 33.85, 34.05 ppm/C | 13.81, 14.43 ppm/C |
| trimmed error of the model, 1.62 to 1.98 V | 2.04 mV | 1.97 mV | 1.05 mV |
| untrimmed spread, 3 sigma of 10,000 draws | 25.4 mV | 26.3 mV | 24.5 mV |
| parts within 6 mV after trim, and parts the trim cannot reach | 99.99 %, 0.01 % | 99.98 %, 0.03 % | 100 %, 0 % |
| noise 0.1 to 10 Hz | 74.3 uV rms | 73.9 uV rms | 76.7 uV rms |

The spread at tt comes from the OTA offset (18.6 mV at 3 sigma), MP1 against MP2 (14.7 mV), MPV (6.3 mV), the tap ratios (5.6 mV), the resistors (2.3 mV) and the pnps (1.0 mV). The sigmas are the kit's mismatch coefficients read from the model files that the corner header includes. The 20 transistor samples at tt give 22.8 mV at 3 sigma (whole run at commit 20476e0), against 25.4 mV from the model.

## fs_hot

At fs_hot the bench stops before the model is fitted, so model_agreement is not measured there. The forward deck (OTA and mirror with the servo) does not settle on its 75 us plateaus at 77 C: the MP1 current still moves from 1.5120 to 1.5106 uA over the last 10 us of the low stair step, where the bench allows 2e-4 of the value.

The cause is the OTA, not the model. At fs_hot and 85 C the OTA's input pair sits in triode (review finding E1). In the forward deck its VSD is 51 to 53 mV at 85 C, against 164 to 187 mV at 27 C. The forward gain from the OTA input to the MP1 current (read from the scratch run below) falls with temperature from 21 mA/V at -40 C to 5.8 mA/V at 27 C, 0.17 mA/V at 77 C and 0.11 mA/V at 85 C, where tt still has 8.5 mA/V at 85 C. The deck's servo (20 kOhm from the current error to sa) then has a loop gain near 2 and settles with a time constant of about 18 us at 85 C, too slow for the plateaus.

To check that nothing else is wrong, a scratch copy of the bench with 300 us plateaus was run at fs_hot. It agreed with the transistors within 0.078 mV (at 77 C), at code 16 for both, with box drifts of 81.2 ppm/C (model) and 82.5 ppm/C (transistors), a trimmed error of 7.45 mV and 11 % of the draws within 6 mV after trim. Those are the OTA's losses at fs_hot, which the model follows. We keep the bench's plateaus at 75 us, because the re-biased OTA must bring the forward gain back and the bench should then settle as it does at the other corners.

## Limits

The stretch row on the spread misses by about 10 mV at every corner.

The model counts threshold and resistor-body mismatch only, and leaves out the mismatch of the contact heads, the pnps' beta, MNIN, the OTA tail and the bias sinks. Its noise leaves out the correlation between sources, and it adds the bodies' thermal noise for the core and the string but not for the OTA's and the mirror's resistors. It evaluates only at the 12 temperatures it simulated.

The bench's forward deck gives 22 mA/V from the OTA's input difference to the core current at tt, which corresponds to about 58 dB of loop gain, where the stability bench reads 36 dB at 10 Hz at tt. The cause is not settled, and the model uses only the DC relation.
