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
* The pair's degeneration multiplies the load's threshold mismatch by the
* ratio of the load's gm to the pair's. Four times the old area halves that
* term, and 50 kOhm under each device divides it by 1 + gm RL, about 1.6.
* The drop costs 50 mV of the pair's VSD, which is 0.13 V at fast_hot.
* A longer load in series kept its density but put a pole near the crossing.
XMNA da da dar vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRLA dar vss vss sky130_fd_pr__res_xhigh_po_5p73 l=141.9   ; 50 kOhm
XMNB out da outr vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRLB outr vss vss sky130_fd_pr__res_xhigh_po_5p73 l=141.9

* compensation on the output, six 30 um MIM units, about 11 pF
* MNIN's degeneration lowers the loop gain, so less capacitance holds the
* crossing near 40 kHz, which the start-up's settling needs.
XCCa out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCb out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCc out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCd out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCe out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCf out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ota
