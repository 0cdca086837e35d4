* Chelta constraint: ${cell} ${pin} ${edge} to ${related}, ${timing_type}
* ----------------------------------------------------------------------
* constraint.sp: one search step per transient, driven through a pipe
* ----------------------------------------------------------------------
.lib "${models}" ${section}
.include "cell.spice"
.temp ${temp}
.options reltol=1e-4 method=gear

Vvpwr vpwr 0 ${vdd}
Vvgnd vgnd 0 0
${instance}
Cload ${output_net} 0 ${load}

* Every input is a PWL source, rewritten for each step by alter
${sources}
.end
