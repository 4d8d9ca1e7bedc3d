* lemtrimref bandgap core: pnp 1:8 with split shunts
.subckt bgr_core na nb sa sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vss

* Q1, one unit
XQ1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, eight units (common centroid around Q1 in layout)
XQ2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring, sixteen units around the 3 x 3 array, so that Q1 and every Q2
* unit has a neighbour on each side
XQD1 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD3 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD4 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD5 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD6 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD7 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD8 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD9 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD16 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* PTAT resistor
* R1 sets I with R2. Its length tilts the simulated drift to about -25 ppm/C,
* because ngspice drops the body coefficient that adds about +50 ppm/C in silicon.
XR1 nb e2 vss sky130_fd_pr__res_xhigh_po_5p73 l=173.8  ; 61 kOhm, 5.73 um wide for matching

* shunt over Q1, tapped at one third
* The tap sits at two thirds of na, 0.53 V at slow_cold, because the OTA's
* degenerated pair needs that much less common mode to keep its tail in
* saturation at 1.62 V.
* Each 574.67 um unit is drawn as three straight 191.56 um bars in series,
* near the length of R1, so that the bars interleave with R1 and the other
* shunt. The four extra heads add 61 Ohm (300 ppm) to every unit alike.

* R2A1, 203 kOhm, a third of R2
XR2A1a na r2a1_ab vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2A1b r2a1_ab r2a1_bc vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2A1c r2a1_bc ta15 vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56

* tap string of the a side, fifteen shortest bars, sa fixed at joint 9
* It copies the b side's string, so that the two dividers match at slope
* code 9 and carry the same contact heads. Code 8, the untrimmed code, reads
* one step (3 mV) above the balanced divider, which brings vref at code 16
* back near 600 mV, and the codes that the kit as simulated and the silicon
* view need at tt (10 and 4) lie on either side of the middle.
XRSA15 ta15 ta14 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA14 ta14 ta13 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA13 ta13 ta12 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA12 ta12 ta11 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA11 ta11 ta10 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA10 ta10 sa vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA9 sa ta8 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA8 ta8 ta7 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA7 ta7 ta6 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA6 ta6 ta5 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA5 ta5 ta4 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA4 ta4 ta3 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA3 ta3 ta2 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA2 ta2 ta1 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSA1 ta1 ta0 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77

* R2A2a and R2A2b, the two units below the tap
XR2A2aa ta0 r2a2a_ab vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2A2ab r2a2a_ab r2a2a_bc vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2A2ac r2a2a_bc ra1 vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2A2ba ra1 r2a2b_ab vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2A2bb r2a2b_ab r2a2b_bc vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2A2bc r2a2b_bc vss vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56

* shunt over R1 and Q2, same units

* R2B1
XR2B1a nb r2b1_ab vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B1b r2b1_ab r2b1_bc vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B1c r2b1_bc sb15 vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56

* tap string of the b side, the slope field's taps sb15 (top) to sb0
* Each bar is about 0.32 kOhm, 0.08 % of the divider below the tap, which
* turns vref's chord from 27 to 85 C by about 15 ppm/C in simulation and
* 12 ppm/C in silicon. Sixteen codes of that step cover the spread of the
* mismatch samples. The slope tree in the trim block picks the joint that the
* OTA sees, so no switch carries current.
XRSB15 sb15 sb14 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB14 sb14 sb13 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB13 sb13 sb12 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB12 sb12 sb11 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB11 sb11 sb10 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB10 sb10 sb9 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB9 sb9 sb8 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB8 sb8 sb7 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB7 sb7 sb6 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB6 sb6 sb5 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB5 sb5 sb4 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB4 sb4 sb3 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB3 sb3 sb2 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB2 sb2 sb1 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77
XRSB1 sb1 sb0 vss sky130_fd_pr__res_xhigh_po_5p73 l=0.77

* R2B2a and R2B2b
XR2B2aa sb0 r2b2a_ab vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B2ab r2b2a_ab r2b2a_bc vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B2ac r2b2a_bc rb1 vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B2ba rb1 r2b2b_ab vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B2bb r2b2b_ab r2b2b_bc vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B2bc r2b2b_bc vss vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56

.ends bgr_core
