sky130_fd_sc_hd__dfxtp_1 D setup to CLK, one skew
* ----------------------------------------------------------------------
* dfxtp_1_setup.sp: D rise before CLK rise at a given skew
* ----------------------------------------------------------------------

* MODELS, NETLIST and SKEW are replaced before the run, which must start
* from a folder whose .spiceinit sets ngbehavior=hsa and ng_nomodcheck.
.lib "MODELS" tt
.include "NETLIST"
.temp 25
.options reltol=1e-4 method=gear

* Both ramps are the full rail-to-rail time of a 0.01 ns slew
.param vdd  = 1.8
.param ramp = 16.6667p
.param skew = SKEW
.param tclk = 5n

Vvpwr vpwr 0 {vdd}
Xdut  clk  d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
Cload q    0 0.5f

* A CLK pulse with D low writes Q low, then D rises skew before the CLK
* rise, both taken at their 50 % points
Vclk clk 0 PWL(0 0 0.4n 0 0.43n {vdd} 1.2n {vdd} 1.23n 0
+              {tclk-ramp/2} 0 {tclk+ramp/2} {vdd})
Vd   d   0 PWL(0 0 {tclk-skew-ramp/2} 0 {tclk-skew+ramp/2} {vdd})

.tran 1p 9n 0 1p
.meas tran delay trig v(clk) val=0.9 td=4n rise=1 targ v(q) val=0.9 td=4n rise=1
.meas tran final find v(q) at=9n
.end
