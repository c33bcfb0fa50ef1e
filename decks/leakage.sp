flowell leakage {{cell}}
*@ part preamble
.include "{{models}}"
.include "{{netlist}}"

* supplies and well bias
{{supplies}}

* inputs and cell, outputs unloaded
{{inputs}}
xdut {{ports}} {{cell}}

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
* state {{id}}
{{state_alters}}
op
let i_vpwr  = i(vvpwr)
let i_kapwr = i(vkapwr)
let i_vgnd  = i(vvgnd)
let i_vpb   = i(vvpb)
let i_vnb   = i(vvnb)
let v_vpwr  = v(vpwr)
let v_kapwr = v(kapwr)
let v_vgnd  = v(vgnd)
let v_vpb   = v(vpb)
let v_vnb   = v(vnb)
let v_out   = v({{pin_node}})

* every node of the cell
{{node_lines}}
echo flowell POINT block={{block}} id={{id}} status=ok i_vpwr=$&i_vpwr i_kapwr=$&i_kapwr i_vgnd=$&i_vgnd i_vpb=$&i_vpb i_vnb=$&i_vnb v_vpwr=$&v_vpwr v_kapwr=$&v_kapwr v_vgnd=$&v_vgnd v_vpb=$&v_vpb v_vnb=$&v_vnb v_out=$&v_out{{node_values}}

*@ part end
rusage netloadtime
echo flowell DONE
quit
.endc
.end
