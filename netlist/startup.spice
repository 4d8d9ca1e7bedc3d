* lemtrimref start-up and enable: releases once Q1 conducts, by comparing na
* with a replica VEB, and holds the whole reference off while en is low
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
* the pull-up and the OTA's preset switch stay off and no gate floats
XMSOFF start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCOFF cmp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* inverting stage on its own feed
XMINV start cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down on the gate line
* It is kept weak, 5 to 6 uA at full gate, so that the bank does not overshoot
* the working current. A strong pull-down drove the OTA to the bottom rail, and the loop
* then fell back under the release point and restarted every few microseconds.
XMPD y start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-up on the OTA output while the start-up runs
* MNIN is then already conducting at release, so the OTA does not have to
* climb out of the range where MNIN is off through its compensation capacitor.
* The OTA ties its output to its diode node meanwhile, so the pull-up raises
* ctl and the bank together. It is 3.5 um long, 2 to 5 uA, because a 2 um
* pull-up drove ctl 0.2 V past its working level before the output cascodes
* opened, and vref rose to 1.04 V on a wake-up at fast_hot.
* Its gate needs a full swing, because the comparator output stops about
* 0.8 V below vdd and would leave the pull-up conducting after release.
XMSN startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSP startb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPU ctl startb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends startup
