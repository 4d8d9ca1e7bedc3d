* ota alone: differential DC gain and offset at the core's tap level
.include netlist/ota.spice
.include netlist/bgr_core.spice

* differential input held at -vspan/2 until t_hold, ramped to +vspan/2 and back
* The output lags the ramp through the compensation, so the offset is the
* mean of the crossings on the way up and on the way down.
.param vspan=10m t_hold=2m t_ramp=40m
.csparam t_hold={t_hold} t_turn={t_hold+t_ramp} t_end={t_hold+2*t_ramp}

Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 10

* bank unit on the gate line, 2 uA
XMbank y y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Ibank y 0 2u

* core at its balance, as the OTA holds it in the circuit
* The servo integrates na - nb into equal branch currents (1 uA per V of
* servo), so the operating point has na equal to nb and the taps sit at the
* corner's level. The nodeset keeps it off the zero-current state.
* the OTA sees joint 8 of the b side's tap string, slope code 8
Xcore na nb sa sbx0 sbx1 sbx2 sbx3 sbx4 sbx5 sbx6 sbx7 sb sbx9 sbx10 sbx11 sbx12 sbx13 sbx14 sbx15 0 bgr_core
Gservo 0 servo na nb 1m
Cservo servo 0 1n
Rservo servo 0 1T
Gna 0 na servo 0 1u
Gnb 0 nb servo 0 1u
.nodeset v(servo)=2

* differential ramp about the taps' common mode, in series with each tap
* The OTA sees the taps' own source resistance, 148 kOhm at sa and 170 kOhm
* at sb at tt.
Vramp ramp 0 pwl(0 {-vspan/2} {t_hold} {-vspan/2} {t_hold+t_ramp} {vspan/2} {t_hold+2*t_ramp} {-vspan/2})
Bdp inp sa V = (v(sb) - v(sa))/2 + v(ramp)/2
Bdn inn sb V = (v(sa) - v(sb))/2 - v(ramp)/2

* next stage: MNIN of the mirror with its source resistor, drain held by
* its cascode
Vnin vdd nin 0.3
XMNIN nin out ninr 0 sky130_fd_pr__nfet_01v8_lvt w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58
XRLIN ninr 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=141.9
Cwire out 0 20f

Xdut vdd 0 y inp inn out 0 0 ota

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(out) v(xdut.da) v(xdut.tail) v(vdd) v(na) v(nb) v(sa) v(sb) v(servo)
tran 2u $&t_end

* operating point before the ramp
* The res_xhigh_po bodies can settle on a false point, so the tail, the
* diode node and the core must sit in their windows.
let tail_start = -1
let da_start = -1
meas tran tail_start find v(xdut.tail) at=$&t_hold
meas tran da_start find v(xdut.da) at=$&t_hold
if (tail_start < 0.3) | (tail_start > 1.98) | (da_start < 0.2) | (da_start > 1.0)
  echo "ota operating point out of its window: tail $&tail_start da $&da_start"
  quit 1
end
let core_ua = -1
let na_start = -1
let branch_gap = 1
let tap_start = -1
let tap_end = -1
meas tran core_ua find v(servo) at=$&t_hold
meas tran na_start find v(na) at=$&t_hold
let gap_vector = abs(v(na) - v(nb))
let tap_vector = (v(sa) + v(sb)) / 2
meas tran branch_gap max gap_vector from=$&t_hold to=$&t_end
meas tran tap_start find tap_vector at=$&t_hold
meas tran tap_end find tap_vector at=$&t_end
if (core_ua < 0.5) | (core_ua > 4) | (na_start < 0.4) | (na_start > 0.9) | (branch_gap > 10u)
  echo "core not at its balance: $&core_ua uA, na $&na_start, largest na - nb $&branch_gap"
  quit 1
end
if (tap_start < 0.2) | (tap_start > 0.8) | (abs(tap_end - tap_start) > 10u)
  echo "tap level out of its window or moving: $&tap_start then $&tap_end"
  quit 1
end

* crossings of out with the diode node, rising then falling
let vd = v(inp) - v(inn)
let gap = v(out) - v(xdut.da)
let t_up = -1
let t_down = -1
meas tran t_up when gap=0 rise=1 from=$&t_hold
meas tran t_down when gap=0 fall=1 from=$&t_turn
if (t_up < t_hold) | (t_up > t_turn) | (t_down < t_turn)
  echo "out does not cross the diode node on both ramps"
  quit 1
end
let vd_up = 1
let vd_down = 1
meas tran vd_up find vd at=$&t_up
meas tran vd_down find vd at=$&t_down
if (vd_up > 0.5) | (vd_down > 0.5)
  echo "no input difference at a crossing"
  quit 1
end

* gain over 0.2 mV either side of the rising crossing
let vd_lo = vd_up - 0.2m
let vd_hi = vd_up + 0.2m
let t_lo = -1
let t_hi = -1
meas tran t_lo when vd=$&vd_lo rise=1
meas tran t_hi when vd=$&vd_hi rise=1
if (t_lo < t_hold) | (t_hi < t_hold) | (t_hi > t_turn)
  echo "the gain window left the ramp"
  quit 1
end
let out_lo = -1
let out_hi = -1
meas tran out_lo find v(out) at=$&t_lo
meas tran out_hi find v(out) at=$&t_hi
if (out_lo < 0) | (out_hi < 0)
  echo "out not found at the window edges"
  quit 1
end
let gain = (out_hi - out_lo) / (vd_hi - vd_lo)
if gain <= 0
  echo "out falls with the input difference"
  quit 1
end
let gain_db = 20 * log10(gain)
let offset_mv = 1000 * (vd_up + vd_down) / 2
let out_mv = 1000 * (out_hi + out_lo) / 2
let tap_mv = 1000 * tap_start
print gain_db
print offset_mv
print out_mv
print tap_mv
.endc
.end
