sky130_fd_sc_hd__dfxtp_1 VPWR supply power at 100 MHz
* ----------------------------------------------------------------------
* dfxtp_power.sp: dfxtp_1 VPWR power under five D stimuli
* ----------------------------------------------------------------------

* SPICE has no string variables, so the netlist path is this include.
.include "/tmp/power_probe/sky130_fd_sc_hd__dfxtp_1.spice"
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.options reltol=1e-4 method=gear
.temp 25

.param vdd    = 1.8
.param period = 10n
.param edge   = 0.1n
.param cload  = 5f
.param start  = 11n
.param stop   = 91n

* ----------------------------------------------------------------------
* Shared sources
* ----------------------------------------------------------------------
Vgnd vgnd 0 0
Vpb  vpb  0 {vdd}
Vclk clk  0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* ----------------------------------------------------------------------
* Benches
* ----------------------------------------------------------------------
* Each bench has its own VPWR source. The CLK, VGND and VPB sources
* are shared but ideal, so the benches do not load each other.

* D held low
Vpwr_low vpwr_low 0 {vdd}
Vd_low   d_low    0 0
Xlow     clk d_low vgnd vgnd vpb vpwr_low q_low sky130_fd_sc_hd__dfxtp_1
Cq_low   q_low    0 {cload}

* D held high
Vpwr_high vpwr_high 0 {vdd}
Vd_high   d_high    0 {vdd}
Xhigh     clk d_high vgnd vgnd vpb vpwr_high q_high sky130_fd_sc_hd__dfxtp_1
Cq_high   q_high    0 {cload}

* D toggling every period, 2.5 ns after CLK falls
Vpwr_toggle vpwr_toggle 0 {vdd}
Vd_toggle   d_toggle    0 pulse(0 {vdd} 2.5n {edge} {edge} {period-edge} {2*period})
Xtoggle     clk d_toggle vgnd vgnd vpb vpwr_toggle q_toggle sky130_fd_sc_hd__dfxtp_1
Cq_toggle   q_toggle    0 {cload}

* D toggling every other period, 2.5 ns after CLK falls
Vpwr_alternate vpwr_alternate 0 {vdd}
Vd_alternate   d_alternate    0 pulse(0 {vdd} 2.5n {edge} {edge} {2*period-edge} {4*period})
Xalternate     clk d_alternate vgnd vgnd vpb vpwr_alternate q_alternate sky130_fd_sc_hd__dfxtp_1
Cq_alternate   q_alternate    0 {cload}

* D toggling every period, 2.5 ns after CLK rises
Vpwr_late vpwr_late 0 {vdd}
Vd_late   d_late    0 pulse(0 {vdd} 7.5n {edge} {edge} {period-edge} {2*period})
Xlate     clk d_late vgnd vgnd vpb vpwr_late q_late sky130_fd_sc_hd__dfxtp_1
Cq_late   q_late    0 {cload}

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* The first period is warm-up. The window runs from a CLK-low instant
* over exactly eight periods.
* The step is capped at 1 ps because the average is taken over the
* solver's own points. A 20 ps cap reads about 0.4 % low.
.tran 1p {stop} 0 1p

.meas tran i_low       avg i(Vpwr_low)       from={start} to={stop}
.meas tran i_high      avg i(Vpwr_high)      from={start} to={stop}
.meas tran i_toggle    avg i(Vpwr_toggle)    from={start} to={stop}
.meas tran i_alternate avg i(Vpwr_alternate) from={start} to={stop}
.meas tran i_late      avg i(Vpwr_late)      from={start} to={stop}
.meas tran i_vpb_all   avg i(Vpb)            from={start} to={stop}

.meas tran uw_low       param='-vdd*i_low*1e6'
.meas tran uw_high      param='-vdd*i_high*1e6'
.meas tran uw_toggle    param='-vdd*i_toggle*1e6'
.meas tran uw_alternate param='-vdd*i_alternate*1e6'
.meas tran uw_late      param='-vdd*i_late*1e6'
.meas tran uw_vpb_all   param='-vdd*i_vpb_all*1e6'

.end
