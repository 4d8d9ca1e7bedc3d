* lemtrimref power-down leakage with en held low
.include netlist/lemtrimref.spice

* 1 puts every trim pin high
.param trim_high=0

* supply through its source impedance, 10 us ramp
Vsupply vsupply 0 pwl(0 0 10u {vdd})
Rsupply vsupply vdd 10

Ven en 0 0

* trim pins driven from their own source, so that their current is not counted as supply current
Vtrim trimlevel 0 {trim_high*vdd}
Rtrim4 trimlevel trim4 1k
Rtrim3 trimlevel trim3 1k
Rtrim2 trimlevel trim2 1k
Rtrim1 trimlevel trim1 1k
Rtrim0 trimlevel trim0 1k

* slope code 8 through pin drivers
Rslope3 trimlevel slope3 1k
Rslope2 slope2 0 1k
Rslope1 slope1 0 1k
Rslope0 slope0 0 1k

XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* next stage on iref: a bias input's nfet diode, near 0.5 V at 2 uA, and its wiring
Viref iref irefd 0
XMiref irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
Cwireiref iref 0 200f

Xdut vdd 0 vref iref trim4 trim3 trim2 trim1 trim0 en slope3 slope2 slope1 slope0 lemtrimref

.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(vref) i(vsupply) i(viref)
tran 100n 300u uic
wrdata powerdown.txt v(vdd) v(vref) i(vsupply) i(viref)
.endc
.end
