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

* breakpoints through the window of a point after a latch write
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
  if offset > 0
    * after a latch write: breakpoints at the print step through the window,
    * and a coarse largest step while the cell relaxes before it
    compose window_times start=$&offset stop=$&stop step=$&step
    let window_breaks = vector(2 * length(window_times)) * 0
    let break_index = 0
    while break_index < length(window_times)
      let window_breaks[2 * break_index] = window_times[break_index]
      let break_index = break_index + 1
    end
    alter @vbreak[pwl] = window_breaks
    tran $&step $&stop 0 {{write_step}}
    alter @vbreak[pwl] = [ 0 0 1 0 ]
  else
    tran $&step $&stop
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
  * After a latch write the plot's times run from the offset, because meas
  * gives seven digits, too few for picoseconds a microsecond after the write
  if offset > 0
    let relative_time = time - offset
    setscale relative_time
  end
  meas tran q_in integ i(v{{related_node}}) from=0 to=$&window
  meas tran v_in_start find v({{related_node}}) at=0
  * the last sample, because $&window prints six digits and may lie past it
  let v_in_end = v({{related_node}})[length(v({{related_node}})) - 1]
  * charge over the input's ramp before and after its threshold, for
  * receiver capacitance; what flows after the ramp moves no voltage
  meas tran t_in when v({{related_node}})={{input_level}} {{input_edge}}=1 from=0
  meas tran q_first integ i(v{{related_node}}) from={{ramp_start}} to=$&t_in
  meas tran q_second integ i(v{{related_node}}) from=$&t_in to={{ramp_end}}
  meas tran v_in_mid find v({{related_node}}) at=$&t_in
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
