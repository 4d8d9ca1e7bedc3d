* lemtrimref start-up on a supply ramp
.include netlist/lemtrimref.spice

.param ramp_us=10

* supply through its source impedance
Vsupply vsupply 0 pwl(0 0 {ramp_us*1e-6} {vdd})
Rsupply vsupply vdd 10

* ramp length in us, written into the record for the post
Vramp ramp 0 {ramp_us}

Rtrim4 vdd trim4 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* slope code 8 through pin drivers
Rslope3 vdd slope3 1k
Rslope2 slope2 0 1k
Rslope1 slope1 0 1k
Rslope0 slope0 0 1k

* vref load, the 70 um MIM unless vref_mim is 0, which leaves vref unloaded
.param vref_mim=1
XCload vrefload 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Rload vref vrefload {vref_mim > 0 ? 1m : 1e15}
* next stage on iref: a bias input's nfet diode, near 0.5 V at 2 uA, and its wiring
Viref iref irefd 0
XMiref irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
Cwireiref iref 0 200f

Xdut vdd 0 vref iref trim4 trim3 trim2 trim1 trim0 vdd slope3 slope2 slope1 slope0 lemtrimref

* The step grows with the ramp but stops at 200 ns, which still resolves each
* release of the start-up on a 1 ms ramp.
.csparam tstep={min(200e-9, max(50e-9, 5e-9*ramp_us))}
.csparam tstop={(ramp_us + 70)*1e-6}

.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(vref) v(ramp) v(xdut.xloops.start)
tran $&tstep $&tstop uic
wrdata startup.txt v(vdd) v(vref) v(ramp) v(xdut.xloops.start)
.endc
.end
