flowell timing {{cell}} {{related_pin}} to {{pin}}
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
alter cload {{load}}
alter @v{{related_node}}[pwl] = [ {{pwl}} ]
let window = {{window}}
let step = {{step}}
let tries = 0
let reached = 0
while tries < {{window_tries}}
  tran $&step $&window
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
  meas tran t_in when v({{related_node}})={{input_level}} {{input_edge}}=1
  meas tran t_mid when v({{pin_node}})={{output_level}} {{output_edge}}=last
  meas tran t_low when v({{pin_node}})={{slew_low_level}} {{output_edge}}=last
  meas tran t_high when v({{pin_node}})={{slew_high_level}} {{output_edge}}=last
  * charge from every supply and well source over the window, for internal power
  meas tran q_vpwr integ i(vvpwr) from=0 to=$&window
  meas tran q_kapwr integ i(vkapwr) from=0 to=$&window
  meas tran q_vgnd integ i(vvgnd) from=0 to=$&window
  meas tran q_vpb integ i(vvpb) from=0 to=$&window
  meas tran q_vnb integ i(vvnb) from=0 to=$&window
  let v_start = v({{pin_node}})[0]
  * output current: times at shares of the swing, then v and dv/dt at those
  * times, at even times between the first and last share and around
  * each corner of the input, where the shares leave stretches unsampled;
  * each meas prints a line, so its output is dropped (its errors still show)
  let dvdt = deriv(v({{pin_node}}))
  compose levels values {{current_levels}}
  let ct = levels * 0
  let k = 0
  while k < length(levels)
    let level = levels[k]
    meas tran t_level when v({{pin_node}})=$&level {{output_edge}}=last > /dev/null
    let ct[k] = t_level
    let k = k + 1
  end
  let t_first = ct[0]
  let t_last = ct[length(ct) - 1]
  let span = t_last - t_first
  let evens = (vector({{current_times}}) + 1) * span / ({{current_times}} + 1) + t_first
  compose corner_times values {{input_corners}}
  compose corner_steps values {{corner_steps}}
  echo flowell POINT block={{block}} id={{id}} status=ok window=$&window t_in=$&t_in t_mid=$&t_mid t_low=$&t_low t_high=$&t_high v_start=$&v_start v_end=$&v_end q_vpwr=$&q_vpwr q_kapwr=$&q_kapwr q_vgnd=$&q_vgnd q_vpb=$&q_vpb q_vnb=$&q_vnb
  * v and dv/dt at each group of times, interpolated in a plot whose scale
  * is the group, which must increase: the shares, the even times, and the
  * times around each corner of the input
  set tran_plot = $curplot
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
    let levels = interpolate({$tran_plot}.v({{pin_node}}))
    let slopes = interpolate({$tran_plot}.dvdt)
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
