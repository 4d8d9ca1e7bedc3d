# Python model

lemtrimref/model.py is a behavioural model of the reference, fitted at each corner to block simulations that the command bench `model` (lemtrimref/model_bench.py) runs itself: Q1 and the eight Q2 units (VEB against emitter current at the trim bench's 12 temperatures), bgr_core with equal forced branch currents (R2, R1 and the tap ratio), the trim block driven with a current (R3 for every code), the OTA and the mirror together with a servo in place of the core (the OTA input difference needed at each current, the MP2 and MPV copy ratios and each output's conductance, at 1.62, 1.8 and 1.98 V), one bar of each resistor (the body's share, for the silicon estimate) and `.noise` of the core and of the OTA with the mirror. The model solves the Banba cell at each temperature and supply, picks the code nearest 600 mV at 27 C and 1.8 V, and the bench then runs the whole circuit's sweep at that code with the trim bench's continuation and compares.

## Figures

`signoff sim signoff/lemtrimref.toml model --corner CORNER` on 2026-12-25, on the working tree at commit a68a829 with the model's files added, bgr_core, ota and fvf_mirror extracted:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| agreement, largest model minus transistors from -40 to 85 C | 0.040 mV | 0.059 mV | 0.044 mV |
| code, model and transistors | 16, 16 | 16, 16 | 16, 16 |
| box drift, model and transistors | 31.47, 31.59 ppm/C | 33.85, 34.05 ppm/C | 13.81, 14.43 ppm/C |
| silicon drift (kit's body coefficient restored) | 42.0 ppm/C | 44.1 ppm/C | 54.6 ppm/C |
| trimmed error, model and silicon | 2.04, 2.43 mV | 1.97, 2.22 mV | 1.05, 2.63 mV |
| untrimmed spread, 3 sigma of 10,000 draws | 25.4 mV | 26.3 mV | 24.5 mV |
| parts within 6 mV after trim, and parts the trim cannot reach | 99.99 %, 0.01 % | 99.98 %, 0.03 % | 100 %, 0 % |
| noise 0.1 to 10 Hz | 74.3 uV rms | 73.9 uV rms | 76.7 uV rms |

The spread at tt comes from the OTA offset (18.6 mV at 3 sigma), MP1 against MP2 (14.7 mV), MPV (6.3 mV), the tap ratios (5.6 mV), the resistors (2.3 mV) and the pnps (1.0 mV). The sigmas are the kit's mismatch coefficients read from the model files that the corner header includes. The 20 transistor samples at tt give 22.8 mV at 3 sigma (whole run at commit 20476e0), against 25.4 mV from the model.

## Misses and limits

The silicon estimate of the drift misses the 50 ppm/C of the specification at fast_hot by 4.6 ppm/C. ngspice drops the res_xhigh_po body coefficient (design note "res_xhigh_po body in ngspice"), and the tilt of R2/R1 that allows for it lands tt and slow_cold near 43 ppm/C but leaves fast_hot over. The second trim field for the temperature slope is the specification's later work. The stretch row on the spread misses by about 10 mV.

The model counts threshold and resistor-body mismatch only, and leaves out the mismatch of the contact heads, the pnps' beta, MNIN, the OTA tail and the bias sinks. Its noise leaves out the correlation between sources, and it adds the bodies' thermal noise for the core and the string but not for the OTA's and the mirror's resistors. It evaluates only at the 12 temperatures it simulated.

The bench's forward deck gives 22 mA/V from the OTA's input difference to the core current, which corresponds to about 58 dB of loop gain, where the stability bench reads 36 dB at 10 Hz at tt. The cause is not settled, and the model uses only the DC relation.
