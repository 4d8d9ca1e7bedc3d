* lemtrimref model: noise of the OTA and mirror at one balance point
.include ${header}
.include ${cells}

Vsupply vdd 0 dc ${supply}
Xota vdd 0 y sa sb ctl 0 0 ota
Xmirror vdd 0 ctl y na nb top iref lin lin l1 l1 l2 l2 lv lv li li vdd 0 fvf_mirror

* loads at the core's levels through noiseless sense resistors, top at half the value for its two units
Rsna na na2 ${sense} noisy=0
Vnabase na2 0 dc ${na_base}
Rsnb nb nb2 ${sense} noisy=0
Vnbbase nb2 0 dc ${nb_base}
Rstop top top2 ${sense_top} noisy=0
Vtopbase top2 0 dc ${top_base}
Viref iref irefd 0
XMiref irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* The servo on the iref copy reaches sa through a pole at 1 uHz, so that it
* sets the point at DC and leaves the noise band alone.
Bservo servo 0 V = ${servo_ohms}*(${current} - i(viref))
Rservo servo servof 1e9 noisy=0
Cservo servof 0 0.159
Vcm cm 0 dc ${cm}
Bsa sa 0 V = v(cm) + v(servof)
Vsb sb cm dc 0 ac 1

* operating point started from the gate line and ctl of the forward transient
.nodeset v(y)=${y} v(ctl)=${ctl}
* A node between two of the mirror's capacitors floats at DC, and Newton failed
* at slow_cold without a path to ground. 1 TOhm on every node gives it one
* and moves the noise by less than 2e-5.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
option temp=${temp}
op
print v(na) v(na2) v(y) v(ctl) > forward_noise_op.txt
noise v(na) Vsb dec 10 ${low} ${high}
setplot noise1
wrdata forward_noise_in.txt inoise_spectrum
noise v(na,nb) Vsb dec 10 ${low} ${high}
setplot noise3
wrdata forward_noise_copy.txt onoise_spectrum
noise v(top,na) Vsb dec 10 ${low} ${high}
setplot noise5
wrdata forward_noise_top.txt onoise_spectrum
.endc
.end
