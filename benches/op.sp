* lemtrimref operating point from a supply ramp
.include netlist/lemtrimref.spice

* supply through its source impedance, 10 us ramp
Vsupply vsupply 0 pwl(0 0 10u {vdd})
Rsupply vsupply vdd 10

* code 16 through pin drivers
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

* loads: ADC input capacitance on vref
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
save v(vref) i(viref) i(vsupply) v(xdut.xloops.xmirror.vx) v(xdut.xloops.xmirror.x) v(xdut.xloops.xmirror.d1) v(xdut.xloops.xmirror.d2) v(xdut.xloops.xmirror.dv) v(xdut.xloops.xmirror.di)
* Every node starts at zero with the supply. The DC point at t=0 put nb at
* -5 kV on one mismatch sample, a false point of the res_xhigh_po bodies.
tran 50n 100u uic
wrdata op.txt v(vref) i(viref) i(vsupply) v(xdut.xloops.xmirror.vx) v(xdut.xloops.xmirror.x) v(xdut.xloops.xmirror.d1) v(xdut.xloops.xmirror.d2) v(xdut.xloops.xmirror.dv) v(xdut.xloops.xmirror.di)

* every device's saturation margin at the end, read by the post for the OTA
show m : vds vdsat id w l > devices.txt
.endc
.end
