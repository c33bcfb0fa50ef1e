flowell input {{cell}} {{related_pin}}
*@ part preamble
.include "{{models}}"
.include "{{netlist}}"

* supplies and well bias
{{supplies}}

* inputs, cell and load
{{inputs}}
xdut {{ports}} {{cell}}
cload {{pin_node}} 0 {{first_load}}

* breakpoints through the window of a point after a latch write
vbreak breaks 0 pwl(0 0 1 0)
rbreak breaks 0 1meg

.option noinit
.control
set num_threads=1
set settle_nodes = ( {{settle_nodes}} )

*@ part block
* ---------------------------------------------------------------------------
* corner {{block}}
* ---------------------------------------------------------------------------
option temp={{temp}}
{{supply_alters}}
{{side_alters}}

*@ part point
* point {{id}}
* After a latch write every time is taken from the offset as a difference,
* and a charge up to a crossing from the running integral, because meas gives
* seven digits and $& prints six, too few long after the write.
alter cload {{load}}
alter @v{{related_node}}[pwl] = [ {{pwl}} ]
{{write_alters}}
set write_stops = ( {{write_stops}} )
let offset = {{offset}}
let window = {{window}}
let step = {{step}}
let tries = 0
let reached = 0
while tries < {{window_tries}}
  if offset > 0
    * breakpoints at the print step from the offset through the window, and
    * a coarse largest step while the cell rests before it
    let break_count = floor(window / step)
    let window_times = offset + (vector(break_count) + 1) * step
    let window_breaks = vector(2 * break_count) * 0
    let break_index = 0
    while break_index < break_count
      let window_breaks[2 * break_index] = window_times[break_index]
      let break_index = break_index + 1
    end
    alter @vbreak[pwl] = window_breaks
    let trynumber = tries + 1
    set window_end = "$write_stops[$&trynumber]"
    * ngspice merges breakpoints closer than a tenth of the step, so an
    * edge's corner a rounding away from a window breakpoint adds no step
    let break_merge = step / 10
    option minbreak=$&break_merge
    * Gear's rule, because the trapezoidal rule rings undamped through the
    * rest's long steps: with millisecond steps it left nodes 5 mV to 30 mV
    * off a second on
    option method=gear
    tran $&step $window_end 0 {{write_step}}
    option method=trap
    option minbreak=0
    alter @vbreak[pwl] = [ 0 0 1 0 ]
  else
    set window_end = "$&window"
    tran $&step $window_end
  end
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
  meas tran q_in integ i(v{{related_node}}) from={{offset}} to=$window_end
  meas tran v_in_start find v({{related_node}}) at={{offset}}
  * the last sample, because $&window prints six digits and may lie past it
  let v_in_end = v({{related_node}})[length(v({{related_node}})) - 1]
  * charge over the input's ramp before and after its threshold, for
  * receiver capacitance; what flows after the ramp moves no voltage
  meas tran t_in trig at={{offset}} targ v({{related_node}}) val={{input_level}} {{input_edge}}=1 td={{offset}}
  let q_running = integ(i(v{{related_node}}))
  meas tran q_at_start find q_running at={{ramp_start_at}}
  meas tran q_at_input find q_running when v({{related_node}})={{input_level}} {{input_edge}}=1 td={{offset}}
  meas tran q_at_end find q_running at={{ramp_end_at}}
  let q_first = q_at_input - q_at_start
  let q_second = q_at_end - q_at_input
  meas tran v_in_mid find v({{related_node}}) when v({{related_node}})={{input_level}} {{input_edge}}=1 td={{offset}}

  * after a latch write, the output where the edge starts and how far any node
  * moved over the last decade of the rest
  meas tran v_start find v({{pin_node}}) at={{offset}}
  let pre_off = 0
  if offset > 0
    foreach node $settle_nodes
      meas tran pre_a find v($node) at={{rest_from}} > /dev/null
      meas tran pre_b find v($node) at={{offset}} > /dev/null
      let pre_node = abs(pre_b - pre_a)
      let pre_off = pre_off + (pre_node - pre_off) * (pre_node gt pre_off)
    end
  end
  echo flowell POINT block={{block}} id={{id}} status=ok window=$&window q_in=$&q_in v_in_start=$&v_in_start v_in_end=$&v_in_end v_end=$&v_end t_in=$&t_in q_first=$&q_first q_second=$&q_second v_in_mid=$&v_in_mid v_start=$&v_start pre_off=$&pre_off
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
