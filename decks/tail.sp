* flowell tail from the window's end
*@ part source
* The clamps hold every settled node while the release source is high, and
* draw no current and add no conductance while it is low
vrelease release 0 pwl(0 0 1 0)
*@ part clamp
vhold{{index}} hold{{index}} 0 dc 0
bhold{{index}} {{node}} 0 i = v(release) * (v({{node}}) - v(hold{{index}}))
*@ part hold
let hold_level = {$edge_plot}.end_levels[{{index}}]
alter vhold{{index}} dc = $&hold_level
*@ part release
      * The state at the window's end, every node clamped to its level there
      * and the inputs at their final levels, is the operating point of the
      * tail run, and the clamps let go within its first step. The run's time
      * counts from the window's end.
{{tail_holds}}
      let release_end = step / 10
      set tail_from = "$&release_end"
      set tail_zero = "-$window_length"
      alter @vrelease[pwl] = [ 0 1 $tail_from 0 ]

      * breakpoints from the edge's print step, each end_tail_ratio later
      let tail_stop = {{tail_end}} - window
      let break_count = floor(ln(tail_stop / step) / ln({{end_tail_ratio}}))
      let break_geo = step * exp((vector(break_count) + 1) * ln({{end_tail_ratio}}))
      let breaks = vector(2 * break_count) * 0
      let geo_index = 0
      while geo_index < break_count
        let breaks[2 * geo_index] = break_geo[geo_index]
        let geo_index = geo_index + 1
      end
      alter @vbreak[pwl] = breaks
      tran $&step $&tail_stop 0 {{end_tail_step}}
      alter @vbreak[pwl] = [ 0 0 1 0 ]
      alter @vrelease[pwl] = [ 0 0 1 0 ]
*@ part settle
    * Energy above the static power from tail_from to a decade after the
    * first decade mark from which every node stays settled. The marks count
    * from the edge's start, which lies at tail_zero on the run's time axis.
    let p_excess = -({{vpwr}} * i(vvpwr) + {{kapwr}} * i(vkapwr) + {{vgnd}} * i(vvgnd) + {{vpb}} * i(vvpb) + {{vnb}} * i(vvnb)) - $p_after

    * each time's largest distance from a static level, and the run's
    * distance from the window's end levels at tail_from
    let deviation = time * 0
    let window_off = vector($#settle_nodes)
    let node_index = 0
    foreach node $settle_nodes
      let node_off = abs(v($node) - {$op_plot}.static_levels[node_index])
      let deviation = deviation + (node_off - deviation) * (node_off gt deviation)
      meas tran level_at_end find v($node) at=$tail_from > /dev/null
      let window_off[node_index] = abs(level_at_end - {$edge_plot}.end_levels[node_index])
      let node_index = node_index + 1
    end
    let tail_off = vecmax(window_off)
    set tail_off = "$&tail_off"

    * The first decade mark at or after the last fall of the largest distance
    * through the band is the first from which every node stays settled. The
    * distance starts the run above the band, so a run that ends within it
    * crosses it.
    let settled_at = 0
    if deviation[length(deviation) - 1] le {{settle_band}}
      meas tran last_off when deviation={{settle_band}} fall=last > /dev/null
      let decades = ceil(log10((last_off - $tail_zero) / window))
      let mark = window * 10 ^ (decades + (decades lt 1) * (1 - decades))
      if mark * 10 le {{tail_end}}
        let settled_at = mark * 10
      end
    end
    if settled_at gt 0
      let settled_end = $tail_zero + settled_at
      meas tran e_tail integ p_excess from=$tail_from to=$&settled_end
      meas tran v_final find v({{pin_node}}) at=$&settled_end
      set t_settled = "$&settled_at"
      set e_tail = "$&e_tail"
      set v_final = "$&v_final"
    else
      set tail_failed = 1
    end
