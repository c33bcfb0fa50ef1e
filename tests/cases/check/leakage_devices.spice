* ----------------------------------------------------------------------------
* leakage_devices.spice    Buffer subcircuit between two neighbours
* ----------------------------------------------------------------------------

.subckt before A Y
R0 A Y 1k
.ends

* the kit's lpflow_clkbufkapwr_1, its ports and one device split over lines
.subckt sky130_fd_sc_hd__lpflow_clkbufkapwr_1 A KAPWR VGND
+ VNB VPB VPWR X
X0 VGND A a_75_212# VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u

X1 X a_75_212# KAPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt
+ w=790000u l=150000u
* output pull-down
X2 X a_75_212# VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 KAPWR A a_75_212# VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends

.subckt after A Y
X0 Y A
.ends
