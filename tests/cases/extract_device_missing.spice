* Test input of vacap extract's comparison: inv_1 in the kit's port order,
* its pfet missing.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 Y VGND 0.1f
.ends
