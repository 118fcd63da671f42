* Test case: an ideal 5 fF capacitor on pin A and a 1 kohm resistor on Y,
* with the kit's supply ports, for the hand calculation of method 1.
.subckt cap5f A VGND VNB VPB VPWR Y
C1 A VGND 5f
R1 Y VGND 1k
.ends
