* Chelta inverter supply energy: ${cell}
* ----------------------------------------------------------------------
* inverter_energy.sp: supply and load charge of an inverter
* ----------------------------------------------------------------------
.lib "${models}" ${section}
.include "cell.spice"
.temp ${temp}
* Gear integration, because the trapezoidal rule rings at about 0.1 % of
* the peak supply current and keeps the event window from closing.
.options reltol=1e-4 method=gear

.param vdd=${vdd} ramp=1e-11 cl=1e-15 settle=2e-9
.param t1=1e-9
.param t2={t1+ramp+settle}

Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
${instance}
Vload ${output_net} load 0
Cload load 0 {cl}

* Input falls first, so the output rises, then the input rises back
Vin ${input_net} 0 PWL(0 {vdd} {t1} {vdd} {t1+ramp} 0 {t2} 0 {t2+ramp} {vdd})

.control
set wr_singlescale
set wr_vecnames
${sweep}
quit
.endc
.end
