* A made-up cell as ext2spice writes it with extresist on: the couplings
* A to Y and Y to VPWR both between their nets and spread over the pieces.
.subckt layout_cell A VGND VNB VPWR Y
X0 Y.t0 A.t0 n1.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 n1.t1 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
C0 A Y 0.02f
C1 Y VPWR 0.005f
R0 A A.t0 100
R1 n1.t0 n1.t1 50
R2 Y Y.t0 100
C2 A VNB 0.118f
C3 Y VNB 0.05f
C4 VPWR VNB 0.045f
C5 A.t0 VNB 0.012f $ **FLOATING
C6 Y.t0 VNB 0.025f $ **FLOATING
C7 n1.t0 VNB 0.006f $ **FLOATING
C8 n1.t1 VNB 0.004f $ **FLOATING
.ends
