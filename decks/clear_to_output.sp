* Chelta clear to output: ${cell} ${related} to ${output}
* ----------------------------------------------------------------------
* clear_to_output.sp: delay, slew and energy of an asynchronous clear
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
.param vdd=${vdd} ramp=1e-11 cl=1e-15
.param edge=0.02e-9
.param t1=3e-9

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
* A clock pulse with sharp edges writes a 1 while the clear is inactive,
* then, once the output's edge into the load has settled (t1), the clear
* falls as a straight ramp of length ramp and stays low.
Vclk ${clock_net} 0 PWL(0 0 0.5e-9 0 {0.5e-9+edge} {vdd} 1.5e-9 {vdd} {1.5e-9+edge} 0)
Vdata ${data_net} 0 {vdd}
Vclear ${related_net} 0 PWL(0 {vdd} {t1} {vdd} {t1+ramp} 0)
${side_sources}

.control
set wr_singlescale
set wr_vecnames
${sweep}
quit
.endc
.end
