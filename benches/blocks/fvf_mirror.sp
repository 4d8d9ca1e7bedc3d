* fvf_mirror alone: copy accuracy of the bank at 2 uA in na
.include netlist/fvf_mirror.spice

* ctl held at ctl_a until t_a, then ramped to ctl_b at t_b
.param ctl_a=0.75 t_a=50u
.param ctl_b=0.35 t_b=450u

Vsupply vsupply 0 pwl(0 0 10u {vdd})
Rsupply vsupply vdd 10

* ctl driven like the OTA output
Vctl ctlsrc 0 pwl(0 {ctl_a} {t_a} {ctl_a} {t_b} {ctl_b})
Rctl ctlsrc ctl 100k

* loads: core branches, trim string, bias input at 0.5 V
Vmna na nal 0
Rna nal 0 335k
Vmnb nb nbl 0
Rnb nbl 0 335k
Vmtop top topl 0
Rtop topl 0 150k
Viref irefload 0 0.5
Riref iref irefload 10k

* start-up stand-in, pulls the gate line down until 20 us
* Without it the block stays in its zero-current state with y at vdd.
Ikick y 0 pwl(0 0 2u 10u 20u 10u 21u 0)

* every local loop closed
Xdut vdd 0 ctl y na nb top iref lin lin l1 l1 l2 l2 lv lv li li vdd 0 fvf_mirror

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vmna) i(vmnb) i(vmtop) i(viref) v(vdd) v(xdut.vx) v(ctlsrc)

* slow ramp, for the ctl that gives about 2 uA
* A plain .op or .dc lands on the zero-current state or on a false point
* of the res_xhigh_po bodies, so every point here comes from a transient.
tran 0.2u 450u
let ctl_est = -1
meas tran ctl_est find v(ctlsrc) when i(vmna)=2u td=60u
if ctl_est < 0
  echo "no ctl on the ramp gives 2 uA in na"
  quit 1
end

* two settled points 10 mV either side, one transient
* The values go through strings because reset starts a new plot.
let ctl_lo = ctl_est - 0.01
let ctl_hi = ctl_est + 0.01
set ctl_lo_text = "$&ctl_lo"
set ctl_hi_text = "$&ctl_hi"
alterparam ctl_a = $ctl_lo_text
alterparam t_a = 150u
alterparam ctl_b = $ctl_hi_text
alterparam t_b = 160u
reset
tran 0.2u 260u

let ina_lo = -1
let inb_lo = -1
let itop_lo = -1
let iiref_lo = -1
let vdd_lo = -1
let vx_lo = -1
let ina_lo_early = -1
meas tran ina_lo find i(vmna) at=150u
meas tran inb_lo find i(vmnb) at=150u
meas tran itop_lo find i(vmtop) at=150u
meas tran iiref_lo find i(viref) at=150u
meas tran vdd_lo find v(vdd) at=150u
meas tran vx_lo find v(xdut.vx) at=150u
meas tran ina_lo_early find i(vmna) at=130u

let ina_hi = -1
let inb_hi = -1
let itop_hi = -1
let iiref_hi = -1
let vdd_hi = -1
let vx_hi = -1
let ina_hi_early = -1
meas tran ina_hi find i(vmna) at=260u
meas tran inb_hi find i(vmnb) at=260u
meas tran itop_hi find i(vmtop) at=260u
meas tran iiref_hi find i(viref) at=260u
meas tran vdd_hi find v(vdd) at=260u
meas tran vx_hi find v(xdut.vx) at=260u
meas tran ina_hi_early find i(vmna) at=240u

* checks: measured, settled, bracketing 2 uA
if (ina_lo < 0) | (inb_lo < 0) | (itop_lo < 0) | (iiref_lo < 0) | (vdd_lo < 0) | (vx_lo < 0) | (ina_lo_early < 0)
  echo "a measure failed at the low point"
  quit 1
end
if (ina_hi < 0) | (inb_hi < 0) | (itop_hi < 0) | (iiref_hi < 0) | (vdd_hi < 0) | (vx_hi < 0) | (ina_hi_early < 0)
  echo "a measure failed at the high point"
  quit 1
end
let settle_lo = abs(ina_lo / ina_lo_early - 1)
let settle_hi = abs(ina_hi / ina_hi_early - 1)
print settle_lo settle_hi
if (settle_lo > 1e-5) | (settle_hi > 1e-5)
  echo "na still moving at the end of a point"
  quit 1
end
if (ina_lo > 2u) | (ina_hi < 2u)
  echo "the two points do not bracket 2 uA"
  quit 1
end

* interpolated to 2 uA in na
let frac = (2u - ina_lo) / (ina_hi - ina_lo)
let ctl_2u = $ctl_lo_text + frac * ($ctl_hi_text - $ctl_lo_text)
let ina = ina_lo + frac * (ina_hi - ina_lo)
let inb = inb_lo + frac * (inb_hi - inb_lo)
let itop = itop_lo + frac * (itop_hi - itop_lo)
let iiref = iiref_lo + frac * (iiref_hi - iiref_lo)
let vvdd = vdd_lo + frac * (vdd_hi - vdd_lo)
let vvx = vx_lo + frac * (vx_hi - vx_lo)

* worst copy against na
let err_nb = abs(inb / ina - 1)
let err_top = abs(itop / (2 * ina) - 1)
let err_iref = abs(iiref / ina - 1)
let copy_error_pct = 100 * err_nb
if err_top > err_nb
  let copy_error_pct = 100 * err_top
end
if err_iref > copy_error_pct / 100
  let copy_error_pct = 100 * err_iref
end
let vx_drop_mv = 1000 * (vvdd - vvx)
print ctl_2u
print copy_error_pct
print vx_drop_mv
.endc
.end
