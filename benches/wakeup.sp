* lemtrimref wake-up from the enable pin
.include netlist/lemtrimref.spice

* supply through its source impedance, 10 us ramp
Vsupply vsupply 0 pwl(0 0 10u {vdd})
Rsupply vsupply vdd 10

* en low through the ramp, then three on-windows with 100 ns edges
Ven en 0 pwl(0 0 30u 0 30.1u {vdd} 90u {vdd} 90.1u 0 110u 0 110.1u {vdd} 170u {vdd} 170.1u 0 190u 0 190.1u {vdd})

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

Xdut vdd 0 vref iref trim4 trim3 trim2 trim1 trim0 en slope3 slope2 slope1 slope0 lemtrimref

* A 100 ns step gives the figures of a 20 ns one at a third of the time.
* gmin is ten times the default, because with the default ngspice stopped on
* a time step too small in a trim switch's drain junction, a few
* microseconds into a wake-up, on one of the 20 samples at slow_cold. It
* leaves vref about 0.4 mV higher at the end of each power-down and moves
* no other figure by more than 0.02 us or 0.4 mV.
.options method=gear reltol=1e-4 gmin=1e-11
.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(vref) v(en) v(xdut.xloops.start)
tran 100n 250u uic
wrdata wakeup.txt v(vdd) v(vref) v(en) v(xdut.xloops.start)
.endc
.end
