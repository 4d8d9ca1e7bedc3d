* lemtrimref output trim, R3 string with a 5-bit transmission-gate tree

* One level of the tree: in1 passes when sel is high, in0 when it is low.
* The nfets do the work at slow_cold, where vref near 0.64 V leaves the pfets
* almost off, so they are twice as wide. Worst tree at slow_cold is 3 kOhm.
.subckt trim_select in0 in1 sel selb out vdd vss
xn0 in0 selb out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp0 in0 sel out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 in1 sel out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 in1 selb out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends trim_select

* One level of the slope tree, the same logic as trim_select. It only
* charges the OTA gate through the taps' 135 kOhm, so small devices do.
* nfets alone, and lvt ones: at slow_cold regular nfets opened only once vdd
* passed about 1.25 V, so on a 1 ms ramp the OTA lost its input while the
* start-up let go and vref reached 1088 mV. Pfets' wells on vdd also put
* supply ripple on the OTA's input.
.subckt slope_select in0 in1 sel selb out vdd vss
xn0 in0 selb out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 in1 sel out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends slope_select

.subckt trim vdd vss top vref trim4 trim3 trim2 trim1 trim0 slope3 slope2 slope1 slope0
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sbp sa sap

* Base of R3, 142 kOhm
* Eight long units of the same 5.73 um width as the segments and the core
* shunts, so width bias cancels in every ratio. Cutting the base into 0.5 kOhm
* units would add 284 pairs of contact heads, whose temperature coefficient
* differs from the body's and would tilt Vref in silicon.
xbase1 base1 vss vss sky130_fd_pr__res_xhigh_po_5p73 l=50.275
xbase2 base2 base1 vss sky130_fd_pr__res_xhigh_po_5p73 l=50.275
xbase3 base3 base2 vss sky130_fd_pr__res_xhigh_po_5p73 l=50.275
xbase4 base4 base3 vss sky130_fd_pr__res_xhigh_po_5p73 l=50.275
xbase5 base5 base4 vss sky130_fd_pr__res_xhigh_po_5p73 l=50.275
xbase6 base6 base5 vss sky130_fd_pr__res_xhigh_po_5p73 l=50.275
xbase7 base7 base6 vss sky130_fd_pr__res_xhigh_po_5p73 l=50.275
xbase8 tap0 base7 vss sky130_fd_pr__res_xhigh_po_5p73 l=50.275

* Segments, 0.5 kOhm each with both heads
* At l=1.325 a segment is 499.3 Ohm at nominal sheet resistance. The base
* units are 10 nm longer than 17.75 kOhm would need, to bring code 16 back to
* 150.0 kOhm.
xseg0 tap1 tap0 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg1 tap2 tap1 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg2 tap3 tap2 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg3 tap4 tap3 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg4 tap5 tap4 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg5 tap6 tap5 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg6 tap7 tap6 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg7 tap8 tap7 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg8 tap9 tap8 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg9 tap10 tap9 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg10 tap11 tap10 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg11 tap12 tap11 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg12 tap13 tap12 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg13 tap14 tap13 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg14 tap15 tap14 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg15 tap16 tap15 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg16 tap17 tap16 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg17 tap18 tap17 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg18 tap19 tap18 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg19 tap20 tap19 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg20 tap21 tap20 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg21 tap22 tap21 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg22 tap23 tap22 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg23 tap24 tap23 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg24 tap25 tap24 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg25 tap26 tap25 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg26 tap27 tap26 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg27 tap28 tap27 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg28 tap29 tap28 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg29 tap30 tap29 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg30 tap31 tap30 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325
xseg31 top tap31 vss sky130_fd_pr__res_xhigh_po_5p73 l=1.325

* Code complements
* They stay powered in power-down with their inputs high or low, so both
* devices are 0.5 um long: a 0.15 um pfet with its gate high leaks tens of nA
* at 85 C on the fast pfet corners.
xinvn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Level 0, trim0
xsel0_0 tap0 tap1 trim0 trimb0 pick1_0 vdd vss trim_select
xsel0_1 tap2 tap3 trim0 trimb0 pick1_1 vdd vss trim_select
xsel0_2 tap4 tap5 trim0 trimb0 pick1_2 vdd vss trim_select
xsel0_3 tap6 tap7 trim0 trimb0 pick1_3 vdd vss trim_select
xsel0_4 tap8 tap9 trim0 trimb0 pick1_4 vdd vss trim_select
xsel0_5 tap10 tap11 trim0 trimb0 pick1_5 vdd vss trim_select
xsel0_6 tap12 tap13 trim0 trimb0 pick1_6 vdd vss trim_select
xsel0_7 tap14 tap15 trim0 trimb0 pick1_7 vdd vss trim_select
xsel0_8 tap16 tap17 trim0 trimb0 pick1_8 vdd vss trim_select
xsel0_9 tap18 tap19 trim0 trimb0 pick1_9 vdd vss trim_select
xsel0_10 tap20 tap21 trim0 trimb0 pick1_10 vdd vss trim_select
xsel0_11 tap22 tap23 trim0 trimb0 pick1_11 vdd vss trim_select
xsel0_12 tap24 tap25 trim0 trimb0 pick1_12 vdd vss trim_select
xsel0_13 tap26 tap27 trim0 trimb0 pick1_13 vdd vss trim_select
xsel0_14 tap28 tap29 trim0 trimb0 pick1_14 vdd vss trim_select
xsel0_15 tap30 tap31 trim0 trimb0 pick1_15 vdd vss trim_select

* Level 1, trim1
xsel1_0 pick1_0 pick1_1 trim1 trimb1 pick2_0 vdd vss trim_select
xsel1_1 pick1_2 pick1_3 trim1 trimb1 pick2_1 vdd vss trim_select
xsel1_2 pick1_4 pick1_5 trim1 trimb1 pick2_2 vdd vss trim_select
xsel1_3 pick1_6 pick1_7 trim1 trimb1 pick2_3 vdd vss trim_select
xsel1_4 pick1_8 pick1_9 trim1 trimb1 pick2_4 vdd vss trim_select
xsel1_5 pick1_10 pick1_11 trim1 trimb1 pick2_5 vdd vss trim_select
xsel1_6 pick1_12 pick1_13 trim1 trimb1 pick2_6 vdd vss trim_select
xsel1_7 pick1_14 pick1_15 trim1 trimb1 pick2_7 vdd vss trim_select

* Level 2, trim2
xsel2_0 pick2_0 pick2_1 trim2 trimb2 pick3_0 vdd vss trim_select
xsel2_1 pick2_2 pick2_3 trim2 trimb2 pick3_1 vdd vss trim_select
xsel2_2 pick2_4 pick2_5 trim2 trimb2 pick3_2 vdd vss trim_select
xsel2_3 pick2_6 pick2_7 trim2 trimb2 pick3_3 vdd vss trim_select

* Level 3, trim3
xsel3_0 pick3_0 pick3_1 trim3 trimb3 pick4_0 vdd vss trim_select
xsel3_1 pick3_2 pick3_3 trim3 trimb3 pick4_1 vdd vss trim_select

* Level 4, trim4
xsel4_0 pick4_0 pick4_1 trim4 trimb4 vref vdd vss trim_select


* Slope field: a 4-bit tree that picks the b-side tap the OTA sees
* It carries only the OTA gate's charge, so its on-resistance and its
* temperature dependence add no error at DC.

* slope code complements, long for the same leakage reason
xsinvn0 slopeb0 slope0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsinvp0 slopeb0 slope0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsinvn1 slopeb1 slope1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsinvp1 slopeb1 slope1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsinvn2 slopeb2 slope2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsinvp2 slopeb2 slope2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsinvn3 slopeb3 slope3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsinvp3 slopeb3 slope3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* slope level 0, slope0
xssel0_0 sb0 sb1 slope0 slopeb0 spick1_0 vdd vss slope_select
xssel0_1 sb2 sb3 slope0 slopeb0 spick1_1 vdd vss slope_select
xssel0_2 sb4 sb5 slope0 slopeb0 spick1_2 vdd vss slope_select
xssel0_3 sb6 sb7 slope0 slopeb0 spick1_3 vdd vss slope_select
xssel0_4 sb8 sb9 slope0 slopeb0 spick1_4 vdd vss slope_select
xssel0_5 sb10 sb11 slope0 slopeb0 spick1_5 vdd vss slope_select
xssel0_6 sb12 sb13 slope0 slopeb0 spick1_6 vdd vss slope_select
xssel0_7 sb14 sb15 slope0 slopeb0 spick1_7 vdd vss slope_select

* slope level 1, slope1
xssel1_0 spick1_0 spick1_1 slope1 slopeb1 spick2_0 vdd vss slope_select
xssel1_1 spick1_2 spick1_3 slope1 slopeb1 spick2_1 vdd vss slope_select
xssel1_2 spick1_4 spick1_5 slope1 slopeb1 spick2_2 vdd vss slope_select
xssel1_3 spick1_6 spick1_7 slope1 slopeb1 spick2_3 vdd vss slope_select

* slope level 2, slope2
xssel2_0 spick2_0 spick2_1 slope2 slopeb2 spick3_0 vdd vss slope_select
xssel2_1 spick2_2 spick2_3 slope2 slopeb2 spick3_1 vdd vss slope_select

* slope level 3, slope3
xssel3_0 spick3_0 spick3_1 slope3 slopeb3 sbp vdd vss slope_select

* a-side replica of one path of the slope tree, always on
* The OTA pair's wells on vdd inject supply ripple into both inputs through
* their source resistances, so sa passes the same four levels as sbp to keep
* the two inputs' resistances equal.
xsrep0 sa sa vss vdd sarep1 vdd vss slope_select
xsrep1 sarep1 sarep1 vss vdd sarep2 vdd vss slope_select
xsrep2 sarep2 sarep2 vss vdd sarep3 vdd vss slope_select
xsrep3 sarep3 sarep3 vss vdd sap vdd vss slope_select
.ends trim
