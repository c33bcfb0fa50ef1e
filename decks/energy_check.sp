flowell energy check {{cell}} {{related_pin}} to {{pin}}
*@ part preamble
.lib "{{models}}" {{process}}
.include "{{netlist}}"

* supplies and well bias
{{supplies}}

* inputs, cell and load
{{inputs}}
xdut {{ports}} {{cell}}
cload {{pin_node}} 0 {{first_load}}

.option noinit
.control
set num_threads=1

* The window loop's vectors are made here, in the const plot, because every
* later plot sees the const plot; a vector made after an analysis belongs to
* that analysis' plot and is gone once the next analysis runs.
let window = 0
let step = 0
let tries = 0
let settled = 0

*@ part block
* ---------------------------------------------------------------------------
* corner {{block}}
* ---------------------------------------------------------------------------
option temp={{temp}}
option gmin={{gmin}}
{{supply_alters}}
{{side_alters}}

*@ part point
* ---------------------------------------------------------------------------
* point {{id}}
* ---------------------------------------------------------------------------
* Values cross from one analysis to the next as set variables.
alter cload {{load}}

* static power before the edge
alter @v{{related_node}}[pwl] = [ {{pwl}} ]
op
let p_start = -({{vpwr}} * i(vvpwr) + {{kapwr}} * i(vkapwr) + {{vgnd}} * i(vvgnd) + {{vpb}} * i(vvpb) + {{vnb}} * i(vvnb))
let v_in = v({{related_node}})
set p_start = "$&p_start"
set v_in_start = "$&v_in"

* the edge, its window doubled until the output has settled
let window = {{window}}
let step = {{step}}
let tries = 0
let settled = 0
while tries < {{window_tries}}
  tran $&step $&window 0 $&step
  let v_out_end = v({{pin_node}})[length(v({{pin_node}})) - 1]
  if abs(v_out_end - {{output_end}}) le {{settle_band}}
    let settled = 1
    break
  end
  let window = window * 2
  let step = step * 2
  let tries = tries + 1
end

if settled = 1
  meas tran q_vpwr  integ i(vvpwr)
  meas tran q_kapwr integ i(vkapwr)
  meas tran q_vgnd  integ i(vvgnd)
  meas tran q_vpb   integ i(vvpb)
  meas tran q_vnb   integ i(vvnb)
  meas tran t50 when v({{pin_node}})={{output_half}} {{output_edge}}=last
  let t_end = time[length(time) - 1]
  let v_out_start = v({{pin_node}})[0]
  let e_supplies = -({{vpwr}} * q_vpwr + {{kapwr}} * q_kapwr + {{vgnd}} * q_vgnd + {{vpb}} * q_vpb + {{vnb}} * q_vnb)
  let e_load = {{output_rising}} * {{load}} * {{rail}} * (v_out_end - v_out_start)
  set e_supplies = "$&e_supplies"
  set e_load = "$&e_load"
  set t50 = "$&t50"
  set t_end = "$&t_end"
  set v_out_start = "$&v_out_start"
  set v_out_end = "$&v_out_end"

  * static power after the edge
  alter @v{{related_node}}[pwl] = [ 0 {{input_end}} 1 {{input_end}} ]
  op
  let p_end = -({{vpwr}} * i(vvpwr) + {{kapwr}} * i(vkapwr) + {{vgnd}} * i(vvgnd) + {{vpb}} * i(vvpb) + {{vnb}} * i(vvnb))
  let v_in = v({{related_node}})

  * E_internal = E_supplies - E_leakage - E_load
  let e_leakage = ($p_start) * ($t50) + p_end * (($t_end) - ($t50))
  let e_internal = ($e_supplies) - e_leakage - ($e_load)
  echo flowell POINT block={{block}} id={{id}} status=ok e_internal=$&e_internal e_supplies=$e_supplies e_leakage=$&e_leakage e_load=$e_load p_start=$p_start p_end=$&p_end t50=$t50 window=$t_end v_start=$v_out_start v_end=$v_out_end v_in_start=$v_in_start v_in_end=$&v_in
else
  echo flowell POINT block={{block}} id={{id}} status=window window=$&window v_end=$&v_out_end
end

*@ part end
echo flowell DONE
quit
.endc
.end
