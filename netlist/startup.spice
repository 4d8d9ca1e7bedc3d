* lemtrimref start-up and enable: releases once Q1 conducts, by comparing na
* with a replica VEB, presets ctl to its working level meanwhile, and holds
* the whole reference off while en is low
.subckt startup vdd vss sense y ctl start en enx enb

* en buffer, the only gates that stay powered in power-down besides the trim
* pins' inverters. Every pfet is 0.5 um long, because a 0.15 um pfet with its
* gate high leaks tens of nA at 85 C on the fast pfet corners.
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEXP enx enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26   ; drives the pull-ups of the blocks
XMEXN enx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* replica pnp on a feed of about 0.05 uA that runs while en is high
* The feeds' gates sit on enb, so that power-down turns them off with no
* switch in series.
* The feed does not come from the bank, so that a pull-down that drives the
* gate line low cannot also raise the replica and hold the start-up on.
* Release asks whether Q1 already carries about half the replica feed,
* which tracks VEB at every corner and supply. A feed of 0.1 uA left only
* 11 mV of margin at ss, -40 C, 1.98 V, where the start-up fired again after
* the first release.
XMRA1 ra1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; eight long pfets in series, about 0.06 uA at tt
XMRA2 ra2 enb ra1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRA3 ra3 enb ra2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRA4 ra4 enb ra3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRA5 ra5 enb ra4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRA6 ra6 enb ra5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRA7 ra7 enb ra6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRA8 vrep enb ra7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* four units of Q1's size, which puts vrep Vt ln 4 below Q1 at equal current
XQREPa vss vss vrep sky130_fd_pr__pnp_05v5_W3p40L3p40
XQREPb vss vss vrep sky130_fd_pr__pnp_05v5_W3p40L3p40
XQREPc vss vss vrep sky130_fd_pr__pnp_05v5_W3p40L3p40
XQREPd vss vss vrep sky130_fd_pr__pnp_05v5_W3p40L3p40

* feeds, independent of the bank, on while en is high
* Two long pfets in series with their gates on enb give 0.1 to 0.4 uA with the
* core off, which is all the comparator needs to tell the dead state. Every
* long pfet here is 16 um, because the kit's ss card for 20 um has a negative
* pclm, which ngspice's model check rejects.
XMFA1 fa1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFA2 tail enb fa1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFB1 fb1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFB2 start enb fb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* comparator, na against the replica
* The sense side is twice as wide, so that with both inputs at zero the output
* sits low and the start-up runs. Release then needs na about 20 mV above vrep.
XMCA da sense tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB cmp vrep tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLA da da vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLB cmp da vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down: start and the comparator output held low, so that the pull-down,
* the preset and the OTA's preset switch stay off and no gate floats
XMSOFF start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCOFF cmp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* inverting stage on its own feed
XMINV start cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* full-swing copy of start for the preset and the limit
* The comparator output stops about 0.8 V below vdd, which would leave
* the pfets on startb conducting after release.
XMSN startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP startb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-down on the gate line, 5 to 12 uA at full gate
* It stops once a copy of the bank carries about 0.8 of the working current
* (limit below), so that the bank never runs past its working current
* before release. Left on until Q1 conducted, it drove the bank to twice its
* working current at the hot corners, and the loop then took up to 24 us to
* settle after a wake-up.
XMPD y start pulldown vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPDS pulldown limitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference current while the start-up runs, a Widlar cell
* About 0.3 uA at 27 C. It grows with temperature and falls with the
* resistor corner, as the core's current does, and moves only 20 % from
* 1.62 to 1.98 V, where a plain pfet source moves 2 to 3 times.
XMWS refin startb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; 0.3 to 1 uA
XMWA refin refin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMWB refmirror refin refsource vss sky130_fd_pr__nfet_01v8 w=21 l=1 ad=6.09 as=6.09 pd=42.58 ps=42.58   ; 50 times XMWA
XRWB refsource vss vss sky130_fd_pr__res_xhigh_po_0p69 l=180   ; 520 kOhm
XMWP refmirror refmirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWQ preset refmirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The Widlar's input node carries about 1 pF of gate and would hold XMWB on
* for microseconds after release.
XMWOFF refin startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* preset of ctl: a follower on ctl from a replica of the OTA load
* The replica is half the load at half its working current, so that its
* gate sits at the load's diode voltage, and ctl at release lies within
* about 50 mV of its working level at every corner. MNIN then carries its
* share of the working current at release, and the OTA only trims the rest.
* The follower only sources, so once the bank's own tail lifts the OTA's
* tied diode node above the preset, the follower turns off.
XMPG preset preset presetmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; replica of XMPF at a quarter of its width
XMPN presetmid presetmid presetres vss sky130_fd_pr__nfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRPN presetres vss vss sky130_fd_pr__res_xhigh_po_5p73 l=425.7   ; 150 kOhm, twice the load resistor
XMPF vdd preset ctl vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPOFF preset startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* limit of the pull-down: a copy of about a fifth of a bank unit against
* 0.8 of the reference current, on only while the start-up runs
* The copy is short, because a copy at the bank's length (w=4 l=15) put
* 0.5 pF more on y and cost 0.2 to 0.5 dB of PSRR at 1 kHz. Its switch sits
* on the drain, so that at rest the copy's channel stays at vdd.
XMKC copy y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMKS limit startb copy vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMKB limit refin limitsource vss sky130_fd_pr__nfet_01v8 w=16.8 l=1 ad=4.87 as=4.87 pd=34.18 ps=34.18
XRKB limitsource vss vss sky130_fd_pr__res_xhigh_po_0p69 l=225
XMKOFF limit startb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKIP limitb limit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKIN limitb limit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends startup
