* lemtrimref FVF output mirror with super-cascode outputs

* Gain stage that holds sense at ref: nfet pair with an lvt mirror load, then
* an inverting lvt stage. out falls when sense rises.
.subckt fvf_mirror_stage vdd vss sense ref out nbias ncas

* input pair, sense on the diode side
XMA da sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB db ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 db da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 1 uA
XMT tailc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTC tail ncas tailc vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inverting stage, twice the load so that it balances at 1 uA
XMP out db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS outc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSC out ncas outc vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cx across the inverting stage, about 0.53 pF
* The resistor moves the Miller zero out of the right half plane.
XRZ db cz vss sky130_fd_pr__res_xhigh_po_0p69 l=30
XCX cz out sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends fvf_mirror_stage

.subckt fvf_mirror vdd vss ctl y na nb top iref ino ing c1o c1g c2o c2g cvo cvg cio cig en enb

* bank on the gate line, lvt so that y stays near 0.7 V at slow_cold
XM1 x y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP1 d1 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 d2 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPVa dv y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPVb dv y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPI di y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPX dx y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB db y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bias copies
* Their cascodes take the gate line itself, which puts the copies' drains a
* little above vx and keeps the bias currents off the supply.
XMXC nbias y dx dx sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMBC ncas y db db sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input, MNIN at the current density of the OTA load (1.5 uA against 1 uA at w=12)
* Its source resistor is the load's 75 kOhm scaled to its current, so that
* ctl rests at the load's diode voltage.
XMNIN nin ctl ninr vss sky130_fd_pr__nfet_01v8_lvt w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58
XRLIN ninr vss vss sky130_fd_pr__res_xhigh_po_5p73 l=141.9   ; 50 kOhm
XMNC x ncas nin vss sky130_fd_pr__nfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* follower and its bias IB1, 0.5 uA
XMF y ing x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIB yc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBC y ncas yc vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsuper vdd vss x vx ino nbias ncas fvf_mirror_stage

* nfet bias, 1 uA per square at l=4
* Every sink sits below a cascode whose gate is ncas, one resistor drop above
* a diode, so that each bottom device sees about 0.15 V whatever vdd does.
XMR nr nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRC nbias ncas nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB ncas nd vss sky130_fd_pr__res_xhigh_po_5p73 l=283.6  ; 100 kOhm, the core's width so the drop tracks its resistors
XMD nd nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vx, 0.30 V below vdd
* Rx has the core's width, so the drop is a resistor ratio times the bank
* current at every resistor corner.
XRX vdd vx vss sky130_fd_pr__res_xhigh_po_5p73 l=416.1
XMX nx nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMXN vx ncas nx vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCVX vx vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* super-cascode outputs
XMC1 na c1g d1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xhold1 vdd vss d1 vx c1o nbias ncas fvf_mirror_stage
XMC2 nb c2g d2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xhold2 vdd vss d2 vx c2o nbias ncas fvf_mirror_stage
XMCVa top cvg dv vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCVb top cvg dv vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xholdv vdd vss dv vx cvo nbias ncas fvf_mirror_stage
XMCI iref cig di vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xholdi vdd vss di vx cio nbias ncas fvf_mirror_stage

* power-down, en low: the gate line, the follower's gate and every output
* cascode's gate go to vdd, and the nfet bias lines to vss, so that every
* current source has a defined gate and is off. MPI's drain goes to vss, so
* that its leakage (about 2 nA at fs_hot) does not reach iref. The switches
* are 0.5 um long for their own leakage when off, and the one on y is wider
* to lift the bank's 20 pF of gate within about a microsecond.
XSWY y en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWG ing en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW1 c1g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW2 c2g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWV cvg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWI cig en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWB nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWC ncas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWD di enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends fvf_mirror
