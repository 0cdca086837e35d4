* Chelta enabled arc: ${cell} ${related} to ${output}
* ----------------------------------------------------------------------
* enabled_to_output.sp: delay, slew and energy with an enable held high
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
* The enable is high from the start, so a clock gate's latch holds 1 and
* a latch is transparent. Each edge of the related pin is a straight
* rail-to-rail ramp of length ramp. The first starts at t1, the settling
* time of an output edge into the load, as in the decks that write a state.
Vrelated ${related_net} 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
Venable ${enable_net} 0 {vdd}
${side_sources}

.control
set wr_singlescale
set wr_vecnames
${sweep}
quit
.endc
.end
