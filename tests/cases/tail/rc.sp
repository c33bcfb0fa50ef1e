flowell tail of a capacitor released through a resistor
* A capacitor at v0 is released at the window's end through a resistor to
* the supply at v1; the tail parts of decks/tail.sp run as in a timing deck.
* A second capacitor rests at ground, because ngspice takes a vector of one
* value for a scalar that cannot be indexed.
vvpwr  vpwr  0 dc {{vpwr}}
vkapwr kapwr 0 dc {{kapwr}}
vvgnd  vgnd  0 dc {{vgnd}}
vvpb   vpb   0 dc {{vpb}}
vvnb   vnb   0 dc {{vnb}}
r1 vpwr n {{resistance}}
c1 n 0 {{capacitance}}
r2 m 0 {{resistance}}
c2 m 0 {{capacitance}}

* tail run breakpoints and clamps
vbreak breaks 0 pwl(0 0 1 0)
rbreak breaks 0 1meg
{{tail_clamps}}

.control
set num_threads=1
set settle_nodes = ( n m )
let step = {{step}}
let window = {{window}}
set window_length = "$&window"
set tail_failed = 0
set t_settled = 0
set e_tail = 0
set v_final = 0

* the window's end, with the capacitor at v0
setplot new
set edge_plot = $curplot
compose end_levels values {{v0}} 0

* static level and power
op
set op_plot = $curplot
let p_after = -({{vpwr}} * i(vvpwr))
set p_after = "$&p_after"
compose static_levels values 0 0
let static_levels[0] = v(n)
let static_levels[1] = v(m)

    if 1 = 1
*@ include ../../../decks/tail.sp release
    end
*@ include ../../../decks/tail.sp settle
meas tran v_tau find v(n) at={{tau}}
echo flowell POINT block=rc id=tail status=ok tail_failed=$tail_failed e_tail=$e_tail t_settled=$t_settled tail_off=$tail_off v_final=$v_final v_tau=$&v_tau
echo flowell DONE
quit
.endc
.end
