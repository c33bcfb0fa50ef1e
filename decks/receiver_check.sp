flowell receiver check {{cell}} {{related_pin}}
*@ part preamble
.lib "{{models}}" {{process}}
.include "{{netlist}}"

* supplies and well bias
{{supplies}}

* the pin through the driver's resistance, the other inputs, cell and load
vdrive drive 0 pwl(0 0 1e-9 0 2e-9 0 3e-9 0)
rdrive drive {{related_node}} {{drive_ohms}}
{{inputs}}
xdut {{ports}} {{cell}}
cload {{pin_node}} 0 {{first_load}}

.option noinit
.control
set num_threads=1

* The window loop's vectors are made here, in the const plot, because every
* later plot sees the const plot.
let offset = 0
let window = 0
let stop = 0
let step = 0
let tries = 0
let reached = 0

*@ part block
* ---------------------------------------------------------------------------
* corner {{block}}
* ---------------------------------------------------------------------------
option temp={{temp}}
{{supply_alters}}
{{side_alters}}
alter cload {{load}}

*@ part point
* point {{id}}
* Times run from the offset, after any latch write, and the record gives them
* from there.
alter @vdrive[pwl] = [ {{pwl}} ]
{{write_alters}}
let offset = {{offset}}
let window = {{window}}
let step = {{step}}
let tries = 0
let reached = 0
* the step stays fine while the window doubles, because the pin's edge is short
while tries < {{window_tries}}
  let stop = offset + window
  tran $&step $&stop 0 $&step
  let v_end = v({{related_node}})[length(v({{related_node}})) - 1]
  if v_end {{reach_compare}} {{reach_level}}
    let reached = 1
    break
  end
  let window = window * 2
  let tries = tries + 1
end
if reached = 1
  meas tran t_source when v(drive)={{mid_level}} {{edge}}=1 from={{offset}}
  meas tran t_low when v({{related_node}})={{low_level}} {{edge}}=1 from={{offset}}
  meas tran t_mid when v({{related_node}})={{mid_level}} {{edge}}=1 from={{offset}}
  meas tran t_high when v({{related_node}})={{high_level}} {{edge}}=1 from={{offset}}
  meas tran t_tail when v({{related_node}})={{tail_level}} {{edge}}=1 from={{offset}}
  meas tran v_start find v({{pin_node}}) at={{offset}}
  let t_source = t_source - offset
  let t_low = t_low - offset
  let t_mid = t_mid - offset
  let t_high = t_high - offset
  let t_tail = t_tail - offset
  echo flowell POINT block={{block}} id={{id}} status=ok window=$&window t_source=$&t_source t_low=$&t_low t_mid=$&t_mid t_high=$&t_high t_tail=$&t_tail v_start=$&v_start
else
  echo flowell POINT block={{block}} id={{id}} status=window window=$&window v_end=$&v_end
end
destroy all

*@ part end
echo flowell DONE
quit
.endc
.end
