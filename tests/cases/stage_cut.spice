* A made-up cell for the output-stage builder of tests/three_state_hand.test:
* A's inverter drives n1, TE_B's drives n2, and two output devices on Z.
* Written here; one device a line, in the kit's netlist form.
X1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND A n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VPWR TE_B n2 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Z n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Z n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
