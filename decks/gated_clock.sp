* Chelta gated clock: ${cell} ${related} to ${output}
* ----------------------------------------------------------------------
* gated_clock.sp: delay, slew and energy of a clock gate's output
* ----------------------------------------------------------------------
.lib "${models}" ${section}
.include "cell.spice"
.temp ${temp}

* Gear integration, because the trapezoidal rule rings at about 0.1 % of
* the peak supply current and keeps the event window from closing.
.options reltol=1e-4 method=gear

* ----------------------------------------------------------------------
* Point parameters, changed by alterparam in the sweep
* ----------------------------------------------------------------------
.param vdd=${vdd} ramp=1e-11 cl=1e-15 settle=2e-9
.param t1=3e-9
.param t2={t1+ramp+settle}

* ----------------------------------------------------------------------
* Supplies, load and cell
* ----------------------------------------------------------------------
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
${instance}
Vload ${output_net} load 0
Cload load 0 {cl}

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* The enable is high from the start, so the latch holds 1 when the clock
* rises. Each clock edge is a straight rail-to-rail ramp of length ramp.
Vclk ${related_net} 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Venable ${data_net} 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
${sweep}
quit
.endc
.end
