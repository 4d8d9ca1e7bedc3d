* lemtrimref supply rejection into 10 pF
.include netlist/lemtrimref.spice

Vsupply vsupply 0 dc {vdd} ac 1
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

.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale

* operating point from a transient, checked by the post
* The sources switch on at once, because a supply ramp inside optran settled
* at slow_cold on a false point with vdd near 3.2 V.
optran 0 0 0 100n 100u 0
op
echo "vref $&v(vref)" > oppoint.txt
echo "iref $&i(viref)" >> oppoint.txt
echo "na $&v(xdut.xloops.na)" >> oppoint.txt

ac dec 20 10 1meg
wrdata psrr.txt v(vdd) v(vref)
.endc
.end
