* lemtrimref recovery from a supply dip to 0.5 V
.include netlist/lemtrimref.spice

* supply through its source impedance, with a 20 us dip to 0.5 V from 60 us
Vsupply vsupply 0 pwl(0 0 10u {vdd} 60u {vdd} 65u 0.5 85u 0.5 95u {vdd})
Rsupply vsupply vdd 10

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

XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* next stage on iref: a bias input's nfet diode, near 0.5 V at 2 uA, and its wiring
Viref iref irefd 0
XMiref irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
Cwireiref iref 0 200f

Xdut vdd 0 vref iref trim4 trim3 trim2 trim1 trim0 vdd slope3 slope2 slope1 slope0 lemtrimref

* A 100 ns step gives the figures of a 20 ns one at a third of the time.
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save v(vsupply) v(vdd) v(vref) v(xdut.xloops.start)
tran 100n 170u uic
wrdata brownout.txt v(vsupply) v(vdd) v(vref) v(xdut.xloops.start)
.endc
.end
