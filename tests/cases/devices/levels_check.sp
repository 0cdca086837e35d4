sky130_fd_sc_hd__dfxtp_1 Q output-stage devices by measure
* ----------------------------------------------------------------------
* levels_check.sp: dfxtp_1 Q stage thresholds and on-currents
* ----------------------------------------------------------------------

* MODELS is replaced by the kit's combined model library before the run
.lib "MODELS" tt
.temp 25
.options reltol=1e-4

Vdd  vdd 0 1.8
Vsg  sg  0 0

* nMOS gate follows the sweep
Vmn  vdd dn 0
Xn   dn  sg  0   0   sky130_fd_pr__nfet_01v8     w=0.65 l=0.15

* pMOS source-gate voltage follows the sweep, so its gate falls from Vdd
Egp  gp  0   vdd sg  1
Vmp  dp  0   0
Xp   dp  gp  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15

* The sweep ends just past Vdd, so that the on-currents are read inside it
.dc Vsg 0 1.801 0.5m

* Thresholds by 100 nA times W/L (433.333 nA and 666.667 nA). The test
* runs the deck again with the two at= levels moved to the top of the beta
* fit range, found from these thresholds.
.meas dc n_threshold when i(Vmn)=433.333n rise=1
.meas dc p_threshold when i(Vmp)=666.667n rise=1
.meas dc n_on_current find i(Vmn) at=1.8
.meas dc p_on_current find i(Vmp) at=1.8

.end
