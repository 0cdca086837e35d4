sky130_fd_sc_hd__inv_1 short-circuit charge per input edge
* ----------------------------------------------------------------------
* inverter_short_circuit.sp: inv_1 supply charge per edge
* ----------------------------------------------------------------------

* Run from a folder whose .spiceinit sets ngbehavior=hsa and
* ng_nomodcheck, as the kit models expect.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.option reltol=1e-4 gmin=1e-15
.temp 25

.param vdd=1.8 tau=1n

* inverter, unloaded
Vpwr vpwr 0 {vdd}
Vin  in   0 pwl(0 0 1n 0 {1n+tau} {vdd} 6n {vdd} {6n+tau} 0 12n 0)
Xinv in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1

* output devices alone, in saturation
Xn   dn gn 0 0       sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
Vdn  dn 0  {vdd}
Vgn  gn 0  0
Xp   dp gp sp sp     sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
Vsp  sp 0  {vdd}
Vdp  dp 0  0
Vgp  gp 0  {vdd}

.control
set wr_singlescale

* threshold by 100 nA times W/L, beta at half supply
dc Vgn 0 1.8 1m
let idn = -i(Vdn)
meas dc vtn   find v(gn) when idn=433.33n
meas dc in_mid find idn at=0.9
let beta_n = 2 * in_mid / (0.9 - vtn)^2
print vtn beta_n

dc Vgp 1.8 0 -1m
let idp = -i(Vsp)
meas dc vgp_t find v(gp) when idp=666.67n
meas dc ip_mid find idp at=0.9
let vtp_abs = 1.8 - vgp_t
let beta_p = 2 * ip_mid / (0.9 - vtp_abs)^2
print vgp_t vtp_abs beta_p

* quasi-static through current of the inverter
dc Vin 0 1.8 0.5m
let ithru = -i(Vpwr)
meas dc ipeak max ithru
meas dc area integ ithru from=0 to=1.8
let q_static = area * 1n / 1.8
print ipeak q_static

* 1 ns ramp, then 10 ps ramp as baseline
foreach ramp 1n 10p
  alterparam tau=$ramp
  reset
  tran 1p 12n
  let isup = -i(Vpwr)
  meas tran ileak_high find isup at=5.9n
  meas tran ileak_low  find isup at=11.9n
  meas tran q_rise integ isup from=0.8n to=5.8n
  meas tran q_fall integ isup from=5.8n to=11.8n
  let q_rise_net = q_rise - ileak_high * 5n
  let q_fall_net = q_fall - ileak_low * 5n
  echo "ramp $ramp"
  print q_rise_net q_fall_net ileak_high ileak_low
end
.endc
.end
