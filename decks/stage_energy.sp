* Chelta output stage energy: ${cell} ${output} ${edge}
* ----------------------------------------------------------------------
* stage_energy.sp: supply and channel charge of an output stage
* ----------------------------------------------------------------------
.lib "${models}" ${section}
.include "stage.spice"
.temp ${temp}
.options reltol=1e-4 method=gear

* ----------------------------------------------------------------------
* Point parameters, changed by alterparam in the sweep
* ----------------------------------------------------------------------
.param vdd=${vdd} tau=1e-9 cl=1e-15
.param t1=${start}

* ----------------------------------------------------------------------
* Supplies, load and stage
* ----------------------------------------------------------------------
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Xstage in out vpwr vgnd chelta_stage
Vload out load 0
Cload load 0 {cl}

* Gate ramp of full length tau
Vin in 0 PWL(0 ${gate_old} {t1} ${gate_old} {t1+tau} ${gate_new})

* ----------------------------------------------------------------------
* Charge integrators
* ----------------------------------------------------------------------
* Each 1 fF capacitor takes a copy of one source current, so its voltage
* is the charge in fC. It is solved by the same Gear formula as the device
* charges, which keeps the charges exact. A trapezoidal sum over the saved
* points missed 0.11 fC of inv_1 gate charge at a 1 ps ramp.
Fsupply 0 qsupply Vvpwr 1
Csupply qsupply 0 1f
Floadq  0 qload   Vload 1
Cloadq  qload   0 1f
Fgate   0 qgate   Vin   1
Cgate   qgate   0 1f
.ic v(qsupply)=0 v(qload)=0 v(qgate)=0

.control
set wr_singlescale
set wr_vecnames
${sweep}
quit
.endc
.end
