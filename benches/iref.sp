* lemtrimref iref output against its node voltage
.include netlist/lemtrimref.spice

Vsupply vsupply 0 pwl(0 0 10u {vdd})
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

* load node held at 0.5 V until 60 us, then swept slowly to 90 mV, held there
* and swept up to 1.0 V
* The post reads the rise from 111 us, past the kink, because the 200 fF of
* wiring carries 1.8 nA while the node rises and none while it is held.
Viref irefload 0 pwl(0 0.5 60u 0.5 100u 0.09 110u 0.09 210u 1.0)
Riref iref irefload 100
Cwireiref iref 0 200f

Xdut vdd 0 vref iref trim4 trim3 trim2 trim1 trim0 vdd slope3 slope2 slope1 slope0 lemtrimref

.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save v(vref) v(iref) i(viref) v(xdut.xloops.na)
* Every node starts at zero with the supply. The DC point at t=0 put nb at
* -5 kV on one mismatch sample, a false point of the res_xhigh_po bodies.
tran 50n 210u uic

* checked point before the sweep
meas tran vref_at find v(vref) at=59u
meas tran iref_at find i(viref) at=59u
meas tran na_at find v(xdut.xloops.na) at=59u
echo "vref $&vref_at" > oppoint.txt
echo "iref $&iref_at" >> oppoint.txt
echo "na $&na_at" >> oppoint.txt

* the slow part of the sweep, 0.1 to 1.0 V
linearize v(iref) i(viref)
wrdata iref.txt v(iref) i(viref)
.endc
.end
