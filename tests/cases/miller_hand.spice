* A made-up cell for the Miller hand calculation (tests/hand.test): node A
* with 2 fF to ground and 1 fF to the output Y, which an ideal inverting
* source of gain -1 (Y = VPWR - A) drives through 1 kohm. Written here.
* Miller on: A and Y move apart, the 1 fF sees twice the swing: 4 fF.
* Y clamped by the deck's hold (1 ohm): Y moves by 1/1001 of the swing,
* and A sees 3 fF.
.subckt millerhand A Y VGND VNB VPB VPWR
C1 A VGND 2f
C2 A Y 1f
Bout yi VGND V=v(VPWR)-v(A)
R1 yi Y 1k
.ends
