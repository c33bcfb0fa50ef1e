flowell leakage {{cell}}, states settled by a transient
*@ part preamble
.include "{{models}}"
.include "{{netlist}}"

* supplies and well bias
{{supplies}}

* inputs and cell, outputs unloaded
{{inputs}}
xdut {{ports}} {{cell}}

* An operating point lands on Q = D while the enable is low, whatever was
* stored, so each state's power is taken at the end of a transient that
* writes Q, closes the latch and sets the inputs of the state. A state whose
* inputs determine Q also runs an operating point, as a second simulation.

* breakpoints of the run out to its end, flat until a point sets them
vbreak breaks 0 pwl(0 0 1 0)
rbreak breaks 0 1meg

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
{{op_lines}}
alter @v{{enable_node}}[pwl] = [ {{enable_pwl}} ]
{{write_alters}}

* breakpoints each tail_ratio later than the last, counted from the end of
* the state's last edge, out to the run's end tail_end after it
let break_first = {{tail_start}}
let break_base = {{tail_step}} / 1000
let break_count = floor(ln({{tail_end}} / break_base) / ln({{tail_ratio}}))
let break_geo = break_first + break_base * exp((vector(break_count) + 1) * ln({{tail_ratio}}))
let breaks = vector(2 * break_count) * 0
let break_index = 0
while break_index < break_count
  let breaks[2 * break_index] = break_geo[break_index]
  let break_index = break_index + 1
end
alter @vbreak[pwl] = breaks
tran {{tail_step}} {{run_end}} 0 {{tail_step}}
alter @vbreak[pwl] = [ 0 0 1 0 ]

* the settled state at the run's last time point
let end_index = length(time) - 1
let i_vpwr  = i(vvpwr)[end_index]
let i_kapwr = i(vkapwr)[end_index]
let i_vgnd  = i(vvgnd)[end_index]
let i_vpb   = i(vvpb)[end_index]
let i_vnb   = i(vvnb)[end_index]
let v_vpwr  = v(vpwr)[end_index]
let v_kapwr = v(kapwr)[end_index]
let v_vgnd  = v(vgnd)[end_index]
let v_vpb   = v(vpb)[end_index]
let v_vnb   = v(vnb)[end_index]
let v_out   = v({{pin_node}})[end_index]
{{input_lines}}

* every node of the cell at the run's last time point
{{node_lines}}

* each node's movement over the run's last decade
{{settle_lines}}
echo flowell POINT block={{block}} id={{id}} status=ok i_vpwr=$&i_vpwr i_kapwr=$&i_kapwr i_vgnd=$&i_vgnd i_vpb=$&i_vpb i_vnb=$&i_vnb v_vpwr=$&v_vpwr v_kapwr=$&v_kapwr v_vgnd=$&v_vgnd v_vpb=$&v_vpb v_vnb=$&v_vnb v_out=$&v_out settle_pct={{settle_pct}} held_pct={{held_pct}} nodes={{nodes}}{{settle_values}}{{input_values}} determined={{determined}}{{op_values}}{{node_values}}
* ngspice keeps every plot, and each command slows as they pile up
destroy all

*@ part end
rusage netloadtime
echo flowell DONE
quit
.endc
.end
