* lemtrimref error amplifier: lvt pfet pair, nfet mirror load
.subckt ota vdd vss y inp inn out

* tail, one bank unit on the gate line, 2 uA
XMPT tail y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, 1200 um2 a device for 0.44 mV offset
* Each device sits in an n-well tied to its own source. Without body effect
* the pair's VSG is about 60 mV lower, which keeps the tail saturated at
* slow_cold, so the tail's output resistance no longer lets the supply in.
XMPA da inp srca srca sky130_fd_pr__pfet_01v8_lvt w=120 l=10 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMPB out inn srcb srcb sky130_fd_pr__pfet_01v8_lvt w=120 l=10 ad=34.8 as=34.8 pd=240.58 ps=240.58

* source degeneration, 76 kOhm a side
* It cuts the pair's gm to about 9 uS, so that the compensation stays on chip.
* The core's 5.73 um width, twice the area of a 2.85 um bar, halves the
* resistors' share of the offset.
XRDA tail srca vss sky130_fd_pr__res_xhigh_po_5p73 l=217.2
XRDB tail srcb vss sky130_fd_pr__res_xhigh_po_5p73 l=217.2

* load at the current density of MNIN, so that out rests at the diode voltage
* The degeneration multiplies the load's threshold mismatch by the ratio of its
* gm to the pair's, so the load is large: two w=24 l=20 devices in series a
* side (the kit's lvt cards stop at l=20), 960 um2. Its W/L is low enough
* that the pair keeps its VSD above the diode at fast_hot.
XMNA1 da da dam vss sky130_fd_pr__nfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNA2 dam da vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB1 out da outm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNB2 outm da vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58

* compensation on the output, sixteen 30 um MIM units, about 29 pF
* The long load puts a pole near the crossing, so the crossing is held near
* 30 kHz. PSRR at 1 kHz no longer rests on this loop's gain there.
XCCa out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCb out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCc out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCd out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCe out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCf out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCg out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCh out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCi out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCj out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCk out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCl out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCm out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCn out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCo out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCp out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ota
