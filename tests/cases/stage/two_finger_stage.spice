* Two-finger output stage in an extracted netlist's form, written for tests
.subckt stagecase A VGND VNB VPB VPWR Y
X0 g1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.2 ps=1.2 w=0.42 l=0.15
X1 VPWR A g1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.1 as=0.2 ps=1.2 w=0.64 l=0.15
X2 Y g1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X3 VGND g1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.0877 pd=0.92 as=0.182 ps=1.86 w=0.65 l=0.15
X4 VPWR g1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.305 pd=2.61 as=0.135 ps=1.27 w=1 l=0.15
X5 Y g1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
Cw0 Y VGND 7.69e-17
Cw1 Y g1 8.125e-17
Cw2 g1 VPB 1.5529e-16
Cw3 Y n_far 2.15e-18
Cw4 A VGND 1.946e-17
Cw5 VGND VPWR 6.39e-17
Cw6 g1 VNB 1.816e-16
Cw7 VPWR Y 1.1118e-16
.ends
