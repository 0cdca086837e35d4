* Chelta constraint: ${cell} ${pin} ${edge} to ${related}, ${timing_type}
* ----------------------------------------------------------------------
* constraint.sp: a constraint search in one batch control block
* ----------------------------------------------------------------------
.lib "${models}" ${section}
.include "cell.spice"
.temp ${temp}
* noinit keeps each step's operating point out of the log
.options reltol=1e-4 method=gear noinit

Vvpwr vpwr 0 ${vdd}
Vvgnd vgnd 0 0
${instance}
Cload ${output_net} 0 ${load}

* Every input is a PWL source, rewritten for each step by alter
${sources}

${control}
.end
