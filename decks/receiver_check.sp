flowell receiver check {{cell}} {{related_pin}}
*@ part preamble
.include "{{models}}"
.include "{{netlist}}"

* supplies and well bias
{{supplies}}

* the pin through the driver's resistance, which each point sets, the other
* inputs, cell and load
vdrive drive 0 pwl(0 0 1e-9 0 2e-9 0 3e-9 0)
rdrive drive {{related_node}} 1k
{{inputs}}
xdut {{ports}} {{cell}}
cload {{pin_node}} 0 {{first_load}}

* breakpoints through the window of a point after a latch write
vbreak breaks 0 pwl(0 0 1 0)
rbreak breaks 0 1meg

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
* After a latch write every time is taken from the offset as a difference,
* because meas gives seven digits and $& prints six, too few long after the
* write; absolute times a meas needs come as rendered text.
alter rdrive {{drive_ohms}}
alter @vdrive[pwl] = [ {{pwl}} ]
{{write_alters}}
set write_stops = ( {{write_stops}} )
let offset = {{offset}}
let window = {{window}}
let step = {{step}}
let tries = 0
let reached = 0
* the step stays fine while the window doubles, because the pin's edge is short
while tries < {{window_tries}}
  if offset > 0
    * breakpoints at the step from the offset through the window, and a
    * coarse largest step while the cell rests before it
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
    tran $&step $&window 0 $&step
  end
  let v_end = v({{related_node}})[length(v({{related_node}})) - 1]
  if v_end {{reach_compare}} {{reach_level}}
    let reached = 1
    break
  end
  let window = window * 2
  let tries = tries + 1
end
if reached = 1
  meas tran t_source trig at={{offset}} targ v(drive) val={{mid_level}} {{edge}}=1 td={{offset}}
  meas tran t_low trig at={{offset}} targ v({{related_node}}) val={{low_level}} {{edge}}=1 td={{offset}}
  meas tran t_mid trig at={{offset}} targ v({{related_node}}) val={{mid_level}} {{edge}}=1 td={{offset}}
  meas tran t_high trig at={{offset}} targ v({{related_node}}) val={{high_level}} {{edge}}=1 td={{offset}}
  meas tran t_tail trig at={{offset}} targ v({{related_node}}) val={{tail_level}} {{edge}}=1 td={{offset}}
  meas tran v_start find v({{pin_node}}) at={{offset}}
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
