* Chelta hidden power: ${cell} ${pin} ${edge}
* ----------------------------------------------------------------------
* hidden_power.sp: supply energy of an input edge that moves no output
* ----------------------------------------------------------------------
.lib "${models}" ${section}
.include "cell.spice"
.temp ${temp}

* Gear integration, because the trapezoidal rule rings at about 0.1 % of
* the peak supply current and keeps the event window from closing.
.options reltol=1e-4 method=gear

Vvpwr vpwr 0 ${vdd}
Vvgnd vgnd 0 0
${instance}

* Every input is a PWL source, rewritten for each state and slew by alter
${sources}

.control
set wr_singlescale
set wr_vecnames
${sweep}
quit
.endc
.end
