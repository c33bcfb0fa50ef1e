* made-up cell netlist of the device checks

.subckt nokit_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB nokit_nfet w=0.65 l=0.15
M1 Y A VPWR VPB NOKIT_PMOS w = 1 l = 0.15
.ends

.subckt nokit_buf_1 A VGND VNB VPB VPWR X
X0 a_27_47# A VGND VNB nokit_nfet w=0.42 l=0.15
M1 a_27_47# A VPWR VPB nokit_pmos w=0.42 l=0.15
X2 X a_27_47# VGND VNB nokit_nfet_hvt w=0.65
+ l=0.15
M3 X a_27_47# VPWR VPB nokit_pmos w=1 l=0.15
.ends

.subckt nokit_local_1 A VGND VNB Y
M0 Y A VGND VNB nokit_nshort w=0.65 l=0.15
.ends

.subckt nokit_resistor_1 A Y
R0 A Y 1k
.ends

.subckt nokit_open_1 A VGND VNB Y
X0 Y A VGND VNB nokit_nfet w=0.65 l=0.15
