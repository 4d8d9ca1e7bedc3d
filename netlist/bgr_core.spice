* lemtrimref bandgap core: pnp 1:8 with split shunts
.subckt bgr_core na nb sa sb vss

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
XR2A1c r2a1_bc sa vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56

* R2A2a and R2A2b, the two units below the tap
XR2A2aa sa r2a2a_ab vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2A2ab r2a2a_ab r2a2a_bc vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2A2ac r2a2a_bc ra1 vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2A2ba ra1 r2a2b_ab vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2A2bb r2a2b_ab r2a2b_bc vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2A2bc r2a2b_bc vss vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56

* shunt over R1 and Q2, same units

* R2B1
XR2B1a nb r2b1_ab vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B1b r2b1_ab r2b1_bc vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B1c r2b1_bc sb vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56

* R2B2a and R2B2b
XR2B2aa sb r2b2a_ab vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B2ab r2b2a_ab r2b2a_bc vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B2ac r2b2a_bc rb1 vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B2ba rb1 r2b2b_ab vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B2bb r2b2b_ab r2b2b_bc vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56
XR2B2bc r2b2b_bc vss vss sky130_fd_pr__res_xhigh_po_5p73 l=191.56

.ends bgr_core
