flowell leakage check {{cell}}
*@ part preamble
.include "{{models}}"
.include "{{netlist}}"

* supplies and well bias
{{supplies}}

* inputs and cell, outputs unloaded
{{inputs}}
xdut {{ports}} {{cell}}

* each device of the cell alone, on four sources of its own
{{lone_devices}}

* each off stack of the cell, wired as in the cell, its inner nodes free and
* every other node on a source of its own
{{stack_devices}}

.option noinit
.control
set num_threads=1

*@ part block
* ---------------------------------------------------------------------------
* corner {{block}}
* ---------------------------------------------------------------------------
* gmin is written here rather than taken from the configuration, and lies far
* below any gmin whose current shows in a state's leakage, so a library run
* at such a gmin shows against it.
option temp={{temp}}
option gmin=1e-19
{{supply_alters}}

*@ part point
* state {{id}}, when {{when}}: the cell, every device outside a stack alone at
* the rail levels of its nodes in this state, and the stacks of this state at
* the levels of their outer nodes. The devices of those stacks and the other
* stacks stand at 0 V.
{{state_alters}}
{{lone_alters}}
{{stack_alters}}
op
let p_cell = -(v(vpwr)*i(vvpwr) + v(kapwr)*i(vkapwr) + v(vgnd)*i(vvgnd) + v(vpb)*i(vvpb) + v(vnb)*i(vvnb))
{{lone_powers}}
{{stack_powers}}
echo flowell POINT block={{block}} id={{id}} status=ok p_cell=$&p_cell {{record_values}}

*@ part end
echo flowell DONE
quit
.endc
.end
