* Chelta leakage by state: ${cell}
* ----------------------------------------------------------------------
* leakage.sp: static supply current in each written state
* ----------------------------------------------------------------------
.lib "${models}" ${section}
.include "cell.spice"
.temp ${temp}

* The default gmin of 1e-12 S adds about 40 pW to a flip-flop that
* leaks 18 pW, so it is lowered for this deck only.
.options reltol=1e-4 gmin=1e-15 method=gear

Vvpwr vpwr 0 ${vdd}
Vvgnd vgnd 0 0
${instance}

* Each state is written by its own sequence of sharp edges, then held
${sources}

.control
set wr_singlescale
set wr_vecnames
${sweep}
quit
.endc
.end
