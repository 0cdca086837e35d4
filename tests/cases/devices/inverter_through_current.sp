sky130_fd_sc_hd__inv_1 DC through current, output free
* ----------------------------------------------------------------------
* inverter_through_current.sp: inv_1 supply current against input
* ----------------------------------------------------------------------

* MODELS and NETLIST are replaced before the run
.lib "MODELS" tt
.include "NETLIST"
.temp 25
.options reltol=1e-4

Vpwr vpwr 0 1.8
Vin  in   0 0
Xinv in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1

.control
set wr_singlescale
set wr_vecnames
dc Vin 0 1.8 0.5m
wrdata through.dat i(Vpwr) v(out)
quit
.endc
.end
