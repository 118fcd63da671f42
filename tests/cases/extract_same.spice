* Test input of vacap extract's comparison: inv_1 as the kit has it, with
* Magic's spelling of sizes and a parasitic capacitor and resistor.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.t0 10.5
R1 A A.t1 10.5
R2 Y Y.t0 5.2
R3 Y Y.t1 5.2
C0 Y VGND 0.1f
.ends
