* Chelta clock to output: ${cell} ${related} to ${output}
* ----------------------------------------------------------------------
* clock_to_output.sp: delay, slew and energy of a clocked arc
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
.param edge=0.02e-9
.param t1=3e-9
.param t2={t1+2*ramp+settle+${data_gap}}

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
* The first clock pulse writes the old state with sharp edges. The first
* measured edge t1 follows it by the settling time of the output's edge
* into the load. The data moves while the clock is low, then each measured
* clock edge is a straight rail-to-rail ramp of length ramp.
Vclk ${related_net} 0 PWL(0 0 0.5e-9 0 {0.5e-9+edge} {vdd} 1.5e-9 {vdd} {1.5e-9+edge} 0
+ {t1} 0 {t1+ramp} {vdd} {t1+ramp+settle} {vdd} {t1+2*ramp+settle} 0
+ {t2} 0 {t2+ramp} {vdd})
Vdata ${data_net} 0 PWL(0 ${data_old} {t1-${data_lead}} ${data_old} {t1-${data_lead}+edge} ${data_new}
+ {t1+2*ramp+settle+0.3e-9} ${data_new} {t1+2*ramp+settle+0.3e-9+edge} ${data_old})
${side_sources}

.control
set wr_singlescale
set wr_vecnames
${sweep}
quit
.endc
.end
