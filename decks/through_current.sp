* Chelta through current of an unloaded stage: ${cell}
* ----------------------------------------------------------------------
* through_current.sp: DC supply current over the input swing
* ----------------------------------------------------------------------
.lib "${models}" ${section}
.include "cell.spice"
.temp ${temp}
.options reltol=1e-4

Vvpwr vpwr 0 ${vdd}
Vvgnd vgnd 0 0
${instance}
Vin ${input_net} 0 0

.control
set wr_singlescale
set wr_vecnames
dc Vin 0 ${vdd} ${step}
wrdata through.dat i(vvpwr)
quit
.endc
.end
