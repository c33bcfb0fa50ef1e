* ----------------------------------------------------------------------------
* leakage_faulty_devices.spice    One subcircuit a device-line fault
* ----------------------------------------------------------------------------

.subckt no_model A VGND VNB Y
X0 Y A VGND VNB
.ends

.subckt parameter_without_value A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l
.ends

.subckt no_length A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u
.ends

.subckt resistor A Y
R0 A Y 1k
.ends

.subckt mosfet_element A VGND VNB Y
M0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt other_kit A VGND VNB Y
X0 Y A VGND VNB nokit__nfet_01v8 w=420000u l=150000u
.ends

.subckt not_a_transistor A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__res_generic_po w=420000u l=150000u
.ends

.subckt named_twice A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
x0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt option_inside A VGND VNB Y
.param wide=420000u
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt no_device A Y
* nothing but a comment
.ends

.subckt no_ends A VGND VNB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
