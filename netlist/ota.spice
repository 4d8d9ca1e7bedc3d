* lemtrimref error amplifier: lvt pfet pair, nfet mirror load
.subckt ota vdd vss y inp inn out start enb

* tail, one bank unit on the gate line, 2 uA
XMPT tail y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, 600 um2 a device
* The n-wells sit on vdd. Body effect then raises the pair's VSG most where
* its sources sit far below vdd (hot, high supply, fast pfets), which keeps
* the pair saturated over a slow load at fs_hot, and least at slow_cold,
* where the tail needs the room. The well moves with the supply, and its
* capacitance to each gate injects into taps of unequal source resistance;
* half the former area keeps that below the PSRR row.
XMPA da inp srca vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPB out inn srcb vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58

* source degeneration, 38 kOhm a side, two 76 kOhm bars in parallel
* It holds the pair's gm near 11 uS, so that the compensation stays on chip,
* and leaves the tail 0.1 V of saturation margin at slow_cold.
XRDA1 tail srca vss sky130_fd_pr__res_xhigh_po_5p73 l=217.2
XRDA2 tail srca vss sky130_fd_pr__res_xhigh_po_5p73 l=217.2
XRDB1 tail srcb vss sky130_fd_pr__res_xhigh_po_5p73 l=217.2
XRDB2 tail srcb vss sky130_fd_pr__res_xhigh_po_5p73 l=217.2

* load at the current density of MNIN, so that out rests at the diode voltage
* The pair's degeneration multiplies the load's threshold mismatch by the
* ratio of the load's gm to the pair's. Four times the first area halves that
* term, and 75 kOhm under each device divides it by 1 + gm RL, about 2.1.
* 100 kOhm cut it further but left the loop 29 dB at fs_hot, and a wider
* load put its pole near the crossing.
XMNA da da dar vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRLA dar vss vss sky130_fd_pr__res_xhigh_po_5p73 l=212.85   ; 75 kOhm
XMNB out da outr vss sky130_fd_pr__nfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRLB outr vss vss sky130_fd_pr__res_xhigh_po_5p73 l=212.85

* compensation on the output, eight 26 um MIM units, about 11 pF
* The lower degeneration of the pair raises the loop's crossing, and the
* larger resistor under MNIN lowers it again. 15 pF with 50 kOhm under the
* load slowed the start-up at slow_cold to 20 us.
XCCa out vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCCb out vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCCc out vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCCd out vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCCe out vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCCf out vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCCg out vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCCh out vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* start-up preset: while the start-up runs, out is tied to the load's diode
* node, so that ctl sits where the OTA would hold it at the tail current of
* the moment and MNIN carries the share of the bank that the working point
* gives it; without it the start-up's pull-up drove ctl 0.18 V past its
* working level at fs_hot and vref peaked at 856 mV. About 5 kOhm, against
* the 11 pF and the microseconds of the start-up.
XMTIE out start da vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down: out held at vss, so that MNIN is off and ctl does not float
XMOFF out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ota
