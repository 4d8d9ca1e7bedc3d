* lemtrimref model: VEB of Q1 and of the Q2 units against emitter current
.include ${header}

XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
${q2_units}

* Q2 carries the same emitter current as Q1
Ie1 0 m1 dc 1u
Vm1 m1 e1 0
Fe2 0 e2 Vm1 1

.control
set wr_vecnames
set wr_singlescale
let index = 0
foreach celsius ${temps}
  option temp=$celsius
  dc Ie1 0.1u 3u 0.05u
  wrdata pnp_{$&index}.txt v(e1) v(e2)
  let index = index + 1
end
.endc
.end
