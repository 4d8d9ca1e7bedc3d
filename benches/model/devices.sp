* lemtrimref model: OTA half circuits as diodes, for their gm at the working current
.include ${header}

Vsupply vdd 0 dc ${supply}
Iunit 0 mu dc 2u
Vmu mu 0 0

* pair half with its degeneration, each half carrying half the tail
${degeneration}
${pair_half}
Fp pd 0 Vmu 0.5

* load half over its source resistor
Fl 0 ld Vmu 0.5
${load_half}
${load_resistor}

.control
set wr_vecnames
set wr_singlescale
let index = 0
foreach celsius ${temps}
  option temp=$celsius
  dc Iunit 1u 3.5u 0.05u
  wrdata devices_{$&index}.txt v(pd) v(ld)
  let index = index + 1
end
.endc
.end
