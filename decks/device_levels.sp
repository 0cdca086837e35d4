* Chelta output-stage device levels: ${cell} ${output}
* ----------------------------------------------------------------------
* device_levels.sp: DC gate sweep of the output-stage devices
* ----------------------------------------------------------------------
.lib "${models}" ${section}
.temp ${temp}
.options reltol=1e-4

Vvdd vdd 0 ${vdd}
Vin  in  0 0

* nMOS, drain at the far rail through its current probe
Vdn  vdd dn 0
Xn   dn  in 0   0   ${nmos_model} w=${nmos_w} l=${nmos_l} m=${nmos_m}

* pMOS, drain at the far rail through its current probe
Vdp  dp  0  0
Xp   dp  in vdd vdd ${pmos_model} w=${pmos_w} l=${pmos_l} m=${pmos_m}

.control
set wr_singlescale
set wr_vecnames
dc Vin 0 ${vdd} ${step}
wrdata levels.dat i(vdn) i(vdp)
quit
.endc
.end
