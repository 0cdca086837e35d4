sky130_fd_sc_hd__dfxtp_1 CLK to Q, one delay and energy point
* ----------------------------------------------------------------------
* dfxtp_1_point.sp: dfxtp_1 clock to output check point
* ----------------------------------------------------------------------

* MODELS and NETLIST are replaced with file paths before the run, which
* must start from a folder whose .spiceinit sets ngbehavior=hsa and
* ng_nomodcheck.
.lib "MODELS" tt
.include "NETLIST"
.temp 25
.options reltol=1e-4 method=gear

* ----------------------------------------------------------------------
* Point
* ----------------------------------------------------------------------
* The CLK ramp is the full rail-to-rail time of a 0.0531329 ns slew
* (20 % to 80 % is 0.6 of the ramp).
.param vdd   = 1.8
.param ramp  = 0.0885548n
.param cl    = 9.00162f
.param sharp = 30p

* ----------------------------------------------------------------------
* Supplies, load and flip-flop
* ----------------------------------------------------------------------
Vvpwr  vpwr 0    {vdd}
Xdut   clk  d    0    0    vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
Vload  q    qcap 0
Cload  qcap 0    {cl}

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* A short CLK pulse with D low clears Q, then D rises. The measured CLK
* ramps start at 3 ns (Q rises) and 9 ns (Q falls), and D falls between
* them while CLK is low.
Vclk clk 0 PWL(0 0  0.4n 0  {0.4n+sharp} {vdd}  1.2n {vdd}  {1.2n+sharp} 0
+              3n 0  {3n+ramp} {vdd}  7n {vdd}  {7n+sharp} 0
+              9n 0  {9n+ramp} {vdd})
Vd   d   0 PWL(0 0  1.6n 0  {1.6n+sharp} {vdd}  7.5n {vdd}  {7.5n+sharp} 0)

.tran 1p 13n 0 1p

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------
* Delays from CLK 50 % to Q 50 %, transitions from Q 20 % to 80 %
.meas tran rise_delay      trig v(clk) val=0.9  td=2.8n rise=1  targ v(q) val=0.9  td=2.8n rise=1
.meas tran fall_delay      trig v(clk) val=0.9  td=8.8n rise=1  targ v(q) val=0.9  td=8.8n fall=1
.meas tran rise_transition trig v(q)   val=0.36 td=2.8n rise=1  targ v(q) val=1.44 td=2.8n rise=1
.meas tran fall_transition trig v(q)   val=1.44 td=8.8n fall=1  targ v(q) val=0.36 td=8.8n fall=1

* Output stage's gate (a_1059_315#), 10 % to 90 %, moving against Q
.meas tran rise_gate trig v(xdut.a_1059_315#) val=1.62 td=2.8n fall=1 targ v(xdut.a_1059_315#) val=0.18 td=2.8n fall=1
.meas tran fall_gate trig v(xdut.a_1059_315#) val=0.18 td=8.8n rise=1 targ v(xdut.a_1059_315#) val=1.62 td=8.8n rise=1

* Charges over fixed windows from 0.2 ns before each CLK ramp to 3.5 ns
* after it, each closing before the next CLK or D edge
.meas tran rise_supply integ i(vvpwr) from=2.8n to=6.5n
.meas tran rise_load   integ i(vload) from=2.8n to=6.5n
.meas tran fall_supply integ i(vvpwr) from=8.8n to=12.5n
.meas tran fall_load   integ i(vload) from=8.8n to=12.5n

.end
