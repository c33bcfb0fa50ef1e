* resistor subcircuit of the demo library
.subckt demo_load a b
r1 a b {rload}
.ends demo_load
