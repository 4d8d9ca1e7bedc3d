* lemtrimref model: bgr_core under equal branch currents
.include ${header}
.include ${cells}

* every joint of the b-side tap string open, since the slope tree draws no current
Xcore na nb sa sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 0 bgr_core

* equal branch currents, as from two ideal mirror outputs
Ina 0 mna dc 2u
Vmna mna na 0
Fnb 0 nb Vmna 1

.control
set wr_vecnames
set wr_singlescale
let index = 0
foreach celsius ${temps}
  option temp=$celsius
  dc Ina 0.8u 4u 0.05u
  wrdata core_{$&index}.txt v(na) v(nb) v(sa) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7) v(sb8) v(sb9) v(sb10) v(sb11) v(sb12) v(sb13) v(sb14) v(sb15)
  let index = index + 1
end
.endc
.end
