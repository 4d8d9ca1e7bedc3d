* bgr_core balance point under equal branch currents
.include netlist/bgr_core.spice

* supply through its source impedance
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 10

* the mirror's two outputs, equal currents set by vctl (1 V per uA)
Vctl ctl 0 2
Gna vdd na ctl 0 1u
Gnb vdd nb ctl 0 1u

* taps loaded by the OTA's input pair gates
XMloada vdd sa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=10 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMloadb vdd sb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=10 ad=34.8 as=34.8 pd=240.58 ps=240.58

* the OTA sees tap 8 of the b side, slope code 8
Xdut na nb sa sbx0 sbx1 sbx2 sbx3 sbx4 sbx5 sbx6 sbx7 sb sbx9 sbx10 sbx11 sbx12 sbx13 sbx14 sbx15 0 bgr_core

.control
set num_threads=1
save v(na) v(nb) v(sa) v(sb)
dc Vctl 0.5 4 0.01

* balance where the taps cross
* A failed meas keeps its old value, so both start at -1 and are range-checked.
* The branch nodes must also stay between 0.1 and 1 V over the whole sweep,
* because the res_xhigh_po body can settle on a false point far outside it.
let tap_difference = v(sa) - v(sb)
let crossing = -1
let na_at = -1
meas dc crossing when tap_difference=0
meas dc na_at find v(na) when tap_difference=0
let balance_ua = crossing
let na_mv = na_at * 1000
let found = (balance_ua gt 0.5) * (balance_ua lt 4) * (na_mv gt 400) * (na_mv lt 900)
let sane = (vecmin(v(na)) gt 0.1) * (vecmax(v(na)) lt 1) * (vecmin(v(nb)) gt 0.1) * (vecmax(v(nb)) lt 1)
if found * sane lt 1
  echo bgr_core balance not found: balance_ua "$&balance_ua" na_mv "$&na_mv" branches "$&sane"
  quit 1
end
echo "balance_ua = $&balance_ua"
echo "na_mv = $&na_mv"
.endc
.end
