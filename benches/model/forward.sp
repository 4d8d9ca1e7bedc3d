* lemtrimref model: OTA and mirror with a servo in place of the core
.include ${header}
.include ${cells}

* supply at the corner, then the three supply plateaus
Vsupply vsupply 0 ${supply_source}
Rsupply vsupply vdd 10
Xota vdd 0 y sa sb ctl 0 0 ota
Xmirror vdd 0 ctl y na nb top iref lin lin l1 l1 l2 l2 lv lv li li vdd 0 fvf_mirror

* outputs held at the core's balance levels, each stepped in turn
Vmna na na1 0
Vnastep na1 na2 ${na_step}
Vnabase na2 0 dc 0.67
Vmnb nb nb1 0
Vnbstep nb1 nb2 ${nb_step}
Vnbbase nb2 0 dc 0.67
Vmtop top top1 0
Vtopstep top1 top2 ${top_step}
Vtopbase top2 0 dc 0.63
Viref iref irefd 0
XMiref irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
Cwireiref iref 0 200f

* servo on the iref copy in place of the core, sb at the core's tap level
* The servo is held open for the first 40 us with sa 20 mV high, because it
* would otherwise pull ctl down while the kick on y has the bank far above
* its set current, and the block then sits in its zero-current state.
Vibal ibal 0 dc 2
Vstair stair 0 ${stair}
Vcm cm 0 dc 0.45
Vservo servo 0 pwl(0 0 30u 0 40u 1)
Bsa sa 0 V = v(cm) + (1 - v(servo))*20m + v(servo)*${servo_ohms}*(1e-6*v(ibal)*v(stair) - i(viref))
Vsb sb cm dc 0 ac 1

* start-up stand-in, pulls the gate line down for 20 us
Ikick y 0 pwl(0 0 2u 10u 20u 10u 21u 0)

.options method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale

* balance levels of the core (V) and its current (uA) at each temperature
* Each value is quoted, because ngspice keeps a bare number in a list to six
* digits only.
set na_levels = ( ${na_levels} )
set nb_levels = ( ${nb_levels} )
set top_levels = ( ${top_levels} )
set sb_levels = ( ${sb_levels} )
set balance_ua = ( ${balance_ua} )

* ngspice's lists count from 1 and the result files from 0
let index = 0
foreach celsius ${temps}
  let position = index + 1
  option temp=$celsius
  alter vnabase dc=$na_levels[$&position]
  alter vnbbase dc=$nb_levels[$&position]
  alter vtopbase dc=$top_levels[$&position]
  alter vcm dc=$sb_levels[$&position]
  alter vibal dc=$balance_ua[$&position]
  tran 0.5u ${end}u uic
  wrdata forward_{$&index}.txt v(sa) v(sb) i(vmna) i(vmnb) i(vmtop) i(viref) v(y) v(ctl) v(vdd)
  let index = index + 1
end
.endc
.end
