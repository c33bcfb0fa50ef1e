flowell leakage check {{cell}}
*@ part preamble
.lib "{{models}}" {{process}}
.include "{{netlist}}"

* supplies and well bias
{{supplies}}

* inputs and cell, outputs unloaded
{{inputs}}
xdut {{ports}} {{cell}}

* each device of the cell alone, on four sources of its own
{{lone_devices}}

.option noinit
.control
set num_threads=1

*@ part block
* ---------------------------------------------------------------------------
* corner {{block}}
* ---------------------------------------------------------------------------
option temp={{temp}}
option gmin={{gmin}}
{{supply_alters}}

*@ part point
* state {{id}}, when {{when}}
{{state_alters}}
op
let cell_power = -(v(vpwr)*i(vvpwr) + v(kapwr)*i(vkapwr) + v(vgnd)*i(vvgnd) + v(vpb)*i(vvpb) + v(vnb)*i(vvnb))

* Vectors of the first op are out of reach once the second opens its own plot,
* so the cell's power is carried in a variable. It is unset first, so that a
* failed set leaves no value of the state before.
unset cell_power
set cell_power = "$&cell_power"
{{lone_alters}}
op
{{lone_powers}}
echo flowell POINT block={{block}} id={{id}} status=ok p_cell=$cell_power {{lone_values}}

*@ part end
echo flowell DONE
quit
.endc
.end
