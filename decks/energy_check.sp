flowell energy check {{cell}} {{related_pin}} to {{pin}}
*@ part preamble
.include "{{models}}"
.include "{{netlist}}"

* supplies and well bias
{{supplies}}

* inputs, cell and load
{{inputs}}
xdut {{ports}} {{cell}}
cload {{pin_node}} 0 {{first_load}}

* breakpoints of a tail run and of a window after a latch write, flat and
* outside every edge's window until a run sets them
vbreak breaks 0 pwl(0 0 1 0)
rbreak breaks 0 1meg

.option noinit
.control
set num_threads=1
set settle_nodes = ( {{settle_nodes}} )

* The window loop's vectors are made here, in the const plot, because every
* later plot sees the const plot; a vector made after an analysis belongs to
* that analysis' plot and is gone once the next analysis runs.
let offset = 0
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
* Values cross from one analysis to the next as set variables. After a latch
* write every time is taken from the offset as a difference, because meas
* gives seven digits and $& prints six, too few long after the write;
* absolute times a meas needs come as rendered text.
*
* Each run of a written point has a breakpoint at rest_from. The write
* starts a trapezoidal ringing of the supply currents, microamperes each way,
* that the equal steps through the rest never damp. The first step after a
* breakpoint, of order one, ends it, so the currents at the offset are the
* held state's.
alter cload {{load}}
set write_stops = ( {{write_stops}} )
let offset = {{offset}}
set start_off = 0
set start_node = 0
set hold_drift = 0

if {{written}} = 1
  * The held state before the edge: op settles a held latch on Q = D, not on
  * the written level, so the write alone runs to tail_end with the enable
  * held, and each node's level there is where it comes to rest. The write's
  * own PWL corners step it, and the largest step the rest after it.
  alter @vbreak[pwl] = [ 0 0 {{rest_from}} 0 ]
  alter @v{{related_node}}[pwl] = [ {{hold_pwl}} ]
  {{write_alters}}
  tran {{tail_step}} {{tail_end}} 0 {{tail_step}}
  alter @vbreak[pwl] = [ 0 0 1 0 ]
  set hold_plot = $curplot
  let held_levels = vector($#settle_nodes)
  let hold_deviation = time * 0
  let node_index = 0
  foreach node $settle_nodes
    let held_levels[node_index] = v($node)[length(v($node)) - 1]
    let node_off = abs(v($node) - held_levels[node_index])
    let hold_deviation = hold_deviation + (node_off - hold_deviation) * (node_off gt hold_deviation)
    let node_index = node_index + 1
  end
  * the last decade of the hold must lie within the band of its end
  meas tran hold_drift max hold_deviation from={{hold_settled}} to={{tail_end}} > /dev/null
  set hold_drift = "$&hold_drift"
else
  * static power before the edge
  alter @v{{related_node}}[pwl] = [ {{pwl}} ]
  op
  let p_start = -({{vpwr}} * i(vvpwr) + {{kapwr}} * i(vkapwr) + {{vgnd}} * i(vvgnd) + {{vpb}} * i(vvpb) + {{vnb}} * i(vvnb))
  let v_in = v({{related_node}})
  set p_start = "$&p_start"
  set v_in_start = "$&v_in"
end

* the edge, its window doubled until the output has settled
alter @v{{related_node}}[pwl] = [ {{pwl}} ]
{{write_alters}}
let window = {{window}}
let step = {{step}}
let tries = 0
let settled = 0
while tries < {{window_tries}}
  if offset > 0
    * breakpoints at the print step through the window, and a coarse
    * largest step while the cell rests before it
    let break_count = floor(window / step) + 1
    let window_times = offset + vector(break_count) * step
    let window_breaks = vector(2 * break_count + 2) * 0
    let window_breaks[0] = {{rest_from}}
    let break_index = 0
    while break_index < break_count
      let window_breaks[2 * break_index + 2] = window_times[break_index]
      let break_index = break_index + 1
    end
    alter @vbreak[pwl] = window_breaks
    let trynumber = tries + 1
    set window_end = "$write_stops[$&trynumber]"
    * ngspice merges breakpoints closer than a tenth of the step, so an
    * edge's corner a rounding away from a window breakpoint adds no step
    let break_merge = step / 10
    option minbreak=$&break_merge
    tran $&step $window_end 0 {{write_step}}
    option minbreak=0
    alter @vbreak[pwl] = [ 0 0 1 0 ]
  else
    set window_end = "$&window"
    tran $&step $window_end 0 $&step
  end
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
  meas tran q_vpwr  integ i(vvpwr) from={{offset}} to=$window_end
  meas tran q_kapwr integ i(vkapwr) from={{offset}} to=$window_end
  meas tran q_vgnd  integ i(vvgnd) from={{offset}} to=$window_end
  meas tran q_vpb   integ i(vvpb) from={{offset}} to=$window_end
  meas tran q_vnb   integ i(vvnb) from={{offset}} to=$window_end
  meas tran t50 trig at={{offset}} targ v({{pin_node}}) val={{output_half}} {{output_edge}}=last
  meas tran v_out_start find v({{pin_node}}) at={{offset}}
  let t_end = time[length(time) - 1] - offset
  let e_supplies = -({{vpwr}} * q_vpwr + {{kapwr}} * q_kapwr + {{vgnd}} * q_vgnd + {{vpb}} * q_vpb + {{vnb}} * q_vnb)
  set e_supplies = "$&e_supplies"
  set t50 = "$&t50"
  set t_end = "$&t_end"
  set v_out_start = "$&v_out_start"
  set v_out_end = "$&v_out_end"
  set v_final = "$&v_out_end"

  * A written point takes the static power before its edge from this run at
  * the offset, where every node must lie within the band of its held level.
  if {{written}} = 1
    meas tran i_vpwr  find i(vvpwr) at={{offset}}
    meas tran i_kapwr find i(vkapwr) at={{offset}}
    meas tran i_vgnd  find i(vvgnd) at={{offset}}
    meas tran i_vpb   find i(vvpb) at={{offset}}
    meas tran i_vnb   find i(vvnb) at={{offset}}
    meas tran v_in find v({{related_node}}) at={{offset}}
    let p_start = -({{vpwr}} * i_vpwr + {{kapwr}} * i_kapwr + {{vgnd}} * i_vgnd + {{vpb}} * i_vpb + {{vnb}} * i_vnb)
    set p_start = "$&p_start"
    set v_in_start = "$&v_in"
    let start_off = 0
    let start_node = 0
    let node_index = 0
    foreach node $settle_nodes
      meas tran level_at_offset find v($node) at={{offset}} > /dev/null
      let node_off = abs(level_at_offset - {$hold_plot}.held_levels[node_index])
      if node_off gt start_off
        let start_off = node_off
        let start_node = node_index
      end
      let node_index = node_index + 1
    end
    set start_off = "$&start_off"
    set start_node = "$&start_node"
  end

  * every node of the cell at the end of the window
  set edge_plot = $curplot
  let end_levels = vector($#settle_nodes)
  let node_index = 0
  foreach node $settle_nodes
    let end_levels[node_index] = v($node)[length(v($node)) - 1]
    let node_index = node_index + 1
  end

  * static power and levels after the edge
  alter @v{{related_node}}[pwl] = [ 0 {{input_end}} 1 {{input_end}} ]
  {{static_alters}}
  op
  set op_plot = $curplot
  let p_end = -({{vpwr}} * i(vvpwr) + {{kapwr}} * i(vkapwr) + {{vgnd}} * i(vvgnd) + {{vpb}} * i(vvpb) + {{vnb}} * i(vvnb))
  let v_in = v({{related_node}})
  set p_end = "$&p_end"
  set v_in_end = "$&v_in"
  let static_levels = vector($#settle_nodes)
  let node_index = 0
  foreach node $settle_nodes
    let static_levels[node_index] = v($node)
    let node_index = node_index + 1
  end
  let end_off = vecmax(abs(static_levels - {$edge_plot}.end_levels))
  set end_off = "$&end_off"

  * A node that the edge leaves between two paths that are both off moves for
  * up to milliseconds after the output has settled, so the point then runs
  * its tail.
  set tail_off = 0
  set t_settled = "$t_end"
  set e_tail = 0
  set tail_failed = 0
  if end_off gt {{settle_band}}
    * tail breakpoints: the window's own spacing through it, then growing;
    * a latch write before the offset is stepped by its own edges and the
    * rest's breakpoint, and the tail runs its full length after the offset
    let tail_stop = offset + {{tail_end}}
    let break_step = window / {{tail_steps}}
    compose break_lin start=$&break_step stop=$&window step=$&break_step
    let break_count = floor(ln({{tail_end}} / window) / ln({{tail_ratio}}))
    let break_geo = window * exp((vector(break_count) + 1) * ln({{tail_ratio}}))
    let pre_count = 0
    if offset > 0
      let pre_count = 1
    end
    let breaks = vector(2 * (pre_count + length(break_lin) + break_count)) * 0
    if offset > 0
      let breaks[0] = {{rest_from}}
    end
    let break_index = 0
    while break_index < length(break_lin)
      let breaks[2 * (pre_count + break_index)] = offset + break_lin[break_index]
      let break_index = break_index + 1
    end
    let geo_index = 0
    while geo_index < break_count
      let breaks[2 * (pre_count + break_index + geo_index)] = offset + break_geo[geo_index]
      let geo_index = geo_index + 1
    end
    alter @vbreak[pwl] = breaks
    alter @v{{related_node}}[pwl] = [ {{pwl}} ]
    {{write_alters}}
    if offset > 0
      * breakpoints closer than a tenth of the spacing merged, as in the window
      let break_merge = break_step / 10
      option minbreak=$&break_merge
    end
    tran {{tail_step}} $&tail_stop 0 {{tail_step}}
    option minbreak=0
    alter @vbreak[pwl] = [ 0 0 1 0 ]
    let p_excess = -({{vpwr}} * i(vvpwr) + {{kapwr}} * i(vkapwr) + {{vgnd}} * i(vvgnd) + {{vpb}} * i(vvpb) + {{vnb}} * i(vvnb)) - $p_end

    * each time's largest distance from a static level, and the tail run's
    * distance from the window's end levels, which it must pass through
    let deviation = time * 0
    let window_off = vector($#settle_nodes)
    let node_index = 0
    foreach node $settle_nodes
      let node_off = abs(v($node) - {$op_plot}.static_levels[node_index])
      let deviation = deviation + (node_off - deviation) * (node_off gt deviation)
      meas tran level_at_end find v($node) at=$window_end > /dev/null
      let window_off[node_index] = abs(level_at_end - {$edge_plot}.end_levels[node_index])
      let node_index = node_index + 1
    end
    let tail_off = vecmax(window_off)
    set tail_off = "$&tail_off"
    * excess power from the window's end to a decade after the first decade
    * mark from which every node stays settled; the marks count from the offset
    let mark = window * 10
    let settled_at = 0
    let tail_to = offset + {{tail_end}}
    while mark * 10 le {{tail_end}}
      let mark_at = offset + mark
      meas tran off_after max deviation from=$&mark_at to=$&tail_to > /dev/null
      if off_after le {{settle_band}}
        let settled_at = mark * 10
        break
      end
      let mark = mark * 10
    end
    if settled_at gt 0
      let settled_end = offset + settled_at
      meas tran e_tail integ p_excess from=$window_end to=$&settled_end
      meas tran v_final find v({{pin_node}}) at=$&settled_end
      set t_settled = "$&settled_at"
      set e_tail = "$&e_tail"
      set v_final = "$&v_final"
    else
      set tail_failed = 1
    end
  end

  * E_internal = E_supplies - E_leakage + E_tail - E_load
  let e_leakage = ($p_start) * ($t50) + ($p_end) * (($t_end) - ($t50))
  let e_load = {{output_rising}} * {{load}} * {{rail}} * (($v_final) - ($v_out_start))
  let e_internal = ($e_supplies) - e_leakage + ($e_tail) - e_load
  if $tail_failed = 1
    echo flowell POINT block={{block}} id={{id}} status=tail window=$t_end end_off=$end_off
  else
    echo flowell POINT block={{block}} id={{id}} status=ok e_internal=$&e_internal e_supplies=$e_supplies e_leakage=$&e_leakage e_tail=$e_tail e_load=$&e_load p_start=$p_start p_end=$p_end t50=$t50 window=$t_end v_start=$v_out_start v_end=$v_out_end v_in_start=$v_in_start v_in_end=$v_in_end end_off=$end_off tail_off=$tail_off t_settled=$t_settled v_final=$v_final start_off=$start_off start_node=$start_node hold_drift=$hold_drift
  end
else
  echo flowell POINT block={{block}} id={{id}} status=window window=$&window v_end=$&v_out_end
end
* ngspice keeps every plot, and each command slows as they pile up, so the
* point's plots are freed; the loop's vectors live in the const plot
destroy all

*@ part end
echo flowell DONE
quit
.endc
.end
