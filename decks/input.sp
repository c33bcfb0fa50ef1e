flowell input {{cell}} {{related_pin}}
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

*@ part block
* ---------------------------------------------------------------------------
* corner {{block}}
* ---------------------------------------------------------------------------
option temp={{temp}}
{{supply_alters}}
{{side_alters}}

*@ part point
* point {{id}}
* Times run from the offset, after any latch write, and the record gives them
* from there.
alter cload {{load}}
alter @v{{related_node}}[pwl] = [ {{pwl}} ]
{{write_alters}}
let offset = {{offset}}
let window = {{window}}
let step = {{step}}
let tries = 0
let reached = 0
while tries < {{window_tries}}
  let stop = offset + window
  tran $&step $&stop
  let v_end = v({{pin_node}})[length(v({{pin_node}})) - 1]
  if v_end {{reach_compare}} {{reach_level}}
    let reached = 1
    break
  end
  let window = window * 2
  let step = step * 2
  let tries = tries + 1
end
if reached = 1
  let stop = offset + window
  let ramp_start = offset + {{ramp_start}}
  let ramp_end = offset + {{ramp_end}}
  meas tran q_in integ i(v{{related_node}}) from={{offset}} to=$&stop
  meas tran v_in_start find v({{related_node}}) at={{offset}}
  * the last sample, because $&window prints six digits and may lie past it
  let v_in_end = v({{related_node}})[length(v({{related_node}})) - 1]
  * charge over the input's ramp before and after its threshold, for
  * receiver capacitance; what flows after the ramp moves no voltage
  meas tran t_in when v({{related_node}})={{input_level}} {{input_edge}}=1 from={{offset}}
  meas tran q_first integ i(v{{related_node}}) from=$&ramp_start to=$&t_in
  meas tran q_second integ i(v{{related_node}}) from=$&t_in to=$&ramp_end
  meas tran v_in_mid find v({{related_node}}) at=$&t_in
  let t_in = t_in - offset
  echo flowell POINT block={{block}} id={{id}} status=ok window=$&window q_in=$&q_in v_in_start=$&v_in_start v_in_end=$&v_in_end v_end=$&v_end t_in=$&t_in q_first=$&q_first q_second=$&q_second v_in_mid=$&v_in_mid
else
  echo flowell POINT block={{block}} id={{id}} status=window window=$&window v_end=$&v_end
end
* ngspice keeps every plot, and each command slows as they pile up, so the
* point's plots are freed; the loop's vectors live in the const plot
destroy all

*@ part end
rusage netloadtime
echo flowell DONE
quit
.endc
.end
