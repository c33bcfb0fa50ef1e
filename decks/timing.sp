flowell timing {{cell}} {{related_pin}} to {{pin}}
*@ part preamble
.include "{{models}}"
.include "{{netlist}}"

* supplies and well bias
{{supplies}}

* inputs, cell and load
{{inputs}}
xdut {{ports}} {{cell}}
cload {{pin_node}} 0 {{first_load}}

* tail run breakpoints, flat and outside every edge's window until a tail
* sets them, and the clamps that start a tail from the window's end
vbreak breaks 0 pwl(0 0 1 0)
rbreak breaks 0 1meg
{{tail_clamps}}

.option noinit
.control
set num_threads=1
set settle_nodes = ( {{settle_nodes}} )
set write_stops = ( "0" )

*@ part block
* ---------------------------------------------------------------------------
* corner {{block}}
* ---------------------------------------------------------------------------
option temp={{temp}}
option gmin={{gmin}}
{{supply_alters}}
{{side_alters}}

*@ part point
* point {{id}}
* After a latch write every time is taken from the offset as a difference,
* because meas gives seven digits, too few for picoseconds long after the
* write, and $& prints six; absolute times a meas needs come as rendered text.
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
  if {{one_run}} = 1
    * breakpoints at the print step from the offset through the window, then
    * growing by tail_ratio out to the tail's end, and a coarse largest step
    * while the cell rests before the offset. A point written before its edge
    * runs on to the tail's end at once, because the latch's nodes relax for
    * milliseconds after every edge measured, and a window run alone would
    * need a largest step short enough to stop near the offset (69 us, not
    * 1 ms) through the whole rest.
    let break_count = floor(window / step)
    let window_times = offset + (vector(break_count) + 1) * step
    let geo_count = floor(ln({{tail_end}} / window) / ln({{tail_ratio}}))
    let geo_times = offset + window * exp((vector(geo_count) + 1) * ln({{tail_ratio}}))
    let window_breaks = vector(2 * (break_count + geo_count)) * 0
    let break_index = 0
    while break_index < break_count
      let window_breaks[2 * break_index] = window_times[break_index]
      let break_index = break_index + 1
    end
    let geo_index = 0
    while geo_index < geo_count
      let window_breaks[2 * (break_count + geo_index)] = geo_times[geo_index]
      let geo_index = geo_index + 1
    end
    alter @vbreak[pwl] = window_breaks
    let trynumber = tries + 1
    if offset > 0
      set window_end = "$write_stops[$&trynumber]"
    else
      set window_end = "$&window"
    end
    let tail_stop = offset + {{tail_end}}
    * ngspice merges breakpoints closer than a tenth of the step, so an
    * edge's corner a rounding away from a window breakpoint adds no step
    let break_merge = step / 10
    option minbreak=$&break_merge
    if offset > 0
      * Gear's rule, because the trapezoidal rule rings undamped through the
      * rest's long steps: with millisecond steps it left nodes 5 mV to 30 mV
      * off a second on
      option method=gear
      tran $&step $&tail_stop 0 {{tail_write_step}}
      option method=trap
    else
      tran $&step $&tail_stop 0 {{tail_step}}
    end
    option minbreak=0
    alter @vbreak[pwl] = [ 0 0 1 0 ]
    meas tran v_end find v({{pin_node}}) at=$window_end > /dev/null
  else
    set window_end = "$&window"
    tran $&step $window_end
    let v_end = v({{pin_node}})[length(v({{pin_node}})) - 1]
  end
  if v_end {{reach_compare}} {{reach_level}}
    let reached = 1
    break
  end
  let window = window * 2
  let step = step * 2
  let tries = tries + 1
end
if reached = 1
  meas tran t_in trig at={{offset}} targ v({{related_node}}) val={{input_level}} {{input_edge}}=1 td={{offset}}
  meas tran t_mid trig at={{offset}} targ v({{pin_node}}) val={{output_level}} {{output_edge}}=last
  meas tran t_low trig at={{offset}} targ v({{pin_node}}) val={{slew_low_level}} {{output_edge}}=last
  meas tran t_high trig at={{offset}} targ v({{pin_node}}) val={{slew_high_level}} {{output_edge}}=last
  * charge from every supply and well source over the window, for internal power
  meas tran q_vpwr integ i(vvpwr) from={{offset}} to=$window_end
  meas tran q_kapwr integ i(vkapwr) from={{offset}} to=$window_end
  meas tran q_vgnd integ i(vvgnd) from={{offset}} to=$window_end
  meas tran q_vpb integ i(vvpb) from={{offset}} to=$window_end
  meas tran q_vnb integ i(vvnb) from={{offset}} to=$window_end
  meas tran v_start find v({{pin_node}}) at={{offset}}

  * after a latch write, how far any node moved over the last decade of the rest
  let pre_off = 0
  if offset > 0
    foreach node $settle_nodes
      meas tran pre_a find v($node) at={{rest_from}} > /dev/null
      meas tran pre_b find v($node) at={{offset}} > /dev/null
      let pre_node = abs(pre_b - pre_a)
      let pre_off = pre_off + (pre_node - pre_off) * (pre_node gt pre_off)
    end
  end

  * Every node against its static level after the edge. A node that the edge
  * leaves between two paths that are both off moves for up to milliseconds
  * after the output has settled, so the point then runs its tail.
  set edge_plot = $curplot
  set window_length = "$&window"
  set v_final = "$&v_end"
  let end_levels = vector($#settle_nodes)
  let node_index = 0
  foreach node $settle_nodes
    if {{one_run}} = 1
      meas tran level_at_end find v($node) at=$window_end > /dev/null
      let end_levels[node_index] = level_at_end
    else
      let end_levels[node_index] = v($node)[length(v($node)) - 1]
    end
    let node_index = node_index + 1
  end
  alter @v{{related_node}}[pwl] = [ 0 {{input_end}} 1 {{input_end}} ]
  {{static_alters}}
  op
  set op_plot = $curplot
  let p_after = -({{vpwr}} * i(vvpwr) + {{kapwr}} * i(vkapwr) + {{vgnd}} * i(vvgnd) + {{vpb}} * i(vvpb) + {{vnb}} * i(vvnb))
  set p_after = "$&p_after"
  let static_levels = vector($#settle_nodes)
  let node_index = 0
  foreach node $settle_nodes
    let static_levels[node_index] = v($node)
    let node_index = node_index + 1
  end
  let end_off = vecmax(abs(static_levels - {$edge_plot}.end_levels))
  set end_off = "$&end_off"
  set tail_off = 0
  set t_settled = "$window_length"
  set e_tail = 0
  set tail_failed = 0
  if end_off gt {{settle_band}}
    if {{one_run}} = 1
      * a written point ran on to the tail's end already
      set tail_from = "$window_end"
      set tail_zero = "{{offset}}"
      setplot $edge_plot
    else
*@ include tail.sp release
    end
*@ include tail.sp settle
  end
  setplot $edge_plot

  * output current: times at shares of the swing, then v and dv/dt at those
  * times, at even times between the first and last share and around
  * each corner of the input, where the shares leave stretches unsampled;
  * each meas prints a line, so its output is dropped (its errors still show)
  * v and dv/dt are taken from the offset on, on a scale counted from it,
  * because deriv and interpolate fit polynomials in the scale's own values:
  * 0.1 s after zero those fits failed ("ft_polyfit ... failed") and gave
  * slopes of 0 and -8.8e15 V/s within the SLEEP_B to Q rise
  set tran_plot = $curplot
  let last_index = length(time) - 1
  let first_index = floor(last_index + 1 - mean(time ge offset) * length(time) + 0.5)
  let from_offset = time[first_index, last_index] - offset
  let out_level = v({{pin_node}})[first_index, last_index]
  setplot new
  set rel_plot = $curplot
  let rel_scale = {$tran_plot}.from_offset
  setscale rel_scale
  let out_level = {$tran_plot}.out_level
  let dvdt = deriv(out_level)
  setplot $tran_plot
  compose levels values {{current_levels}}
  let ct = levels * 0
  let k = 0
  while k < length(levels)
    let level = levels[k]
    meas tran t_level trig at={{offset}} targ v({{pin_node}}) val=$&level {{output_edge}}=last > /dev/null
    let ct[k] = t_level
    let k = k + 1
  end
  let t_first = ct[0]
  let t_last = ct[length(ct) - 1]
  let span = t_last - t_first
  let evens = (vector({{current_times}}) + 1) * span / ({{current_times}} + 1) + t_first
  compose corner_times values {{input_corners}}
  compose corner_steps values {{corner_steps}}
  if $tail_failed = 1
    echo flowell POINT block={{block}} id={{id}} status=tail window=$&window end_off=$end_off
  else
    echo flowell POINT block={{block}} id={{id}} status=ok window=$&window t_in=$&t_in t_mid=$&t_mid t_low=$&t_low t_high=$&t_high v_start=$&v_start pre_off=$&pre_off v_end=$&v_end q_vpwr=$&q_vpwr q_kapwr=$&q_kapwr q_vgnd=$&q_vgnd q_vpb=$&q_vpb q_vnb=$&q_vnb p_after=$p_after end_off=$end_off tail_off=$tail_off t_settled=$t_settled e_tail=$e_tail v_final=$v_final
  end
  * v and dv/dt at each group of times from the offset, interpolated in a
  * plot whose scale is the group, which must increase: the shares, the even
  * times, and the times around each corner of the input
  let group = 0
  while group < length(corner_times) + 2
    setplot $tran_plot
    if group = 0
      let times = ct
    end
    if group = 1
      let times = evens
    end
    if group > 1
      let times = corner_times[group - 2] + span * corner_steps
    end
    set group_name = "$&group"
    setplot new
    let scale = {$tran_plot}.times
    setscale scale
    let levels = interpolate({$rel_plot}.out_level)
    let slopes = interpolate({$rel_plot}.dvdt)
    echo flowell SERIES block={{block}} id={{id}} name=wt$group_name $&scale
    echo flowell SERIES block={{block}} id={{id}} name=wv$group_name $&levels
    echo flowell SERIES block={{block}} id={{id}} name=wi$group_name $&slopes
    setplot $tran_plot
    let group = group + 1
  end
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
