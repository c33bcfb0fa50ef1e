* inner_nodes.spice    small subcircuits for the inner node reader

.subckt stack_cell A SLEEP VGND VNB VPB VPWR
+ X
X0 X mid_1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
* a comment between devices
X1 VPWR SLEEP top_2# VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e+06u l=150000u
X2 X mid_1 top_2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 mid_1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt no_inner A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
.ends

.subckt resistor_inside A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
R1 Y inner 1k
.ends

.subckt name_only A Y VGND VNB VPB VPWR
X0 w=1 l=1
.ends

.subckt unclosed A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
