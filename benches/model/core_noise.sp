* lemtrimref model: noise of bgr_core at the model's balance current
.include ${header}
.include ${cells}

Xcore na nb sa sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 0 bgr_core
Ina 0 mna dc ${current} ac 1
Vmna mna na 0
Fnb 0 nb Vmna 1

.control
set wr_vecnames
set wr_singlescale
option temp=${temp}
op
print v(na) v(nb) > core_noise_op.txt
* across the OTA's inputs, sa and the joint of the chosen slope code
noise v(sa,${tap}) Ina dec 10 ${low} ${high}
setplot noise1
wrdata core_noise.txt onoise_spectrum
.endc
.end
