flowell constraint {{cell}}
*@ part preamble
* Sourced once by ngspice in pipe mode; every probe is sent to it as commands.
.include "{{models}}"
.include "{{netlist}}"

* supplies and well bias
{{supplies}}

* inputs, cell and load
{{inputs}}
xdut {{ports}} {{cell}}
cload {{q_node}} 0 {{load}}

* breakpoints after a latch write, flat until a width probe sets them
vbreak breaks 0 pwl(0 0 1 0)
rbreak breaks 0 1meg

.option noinit
.end

*@ part block
* ---------------------------------------------------------------------------
* corner {{block}}
* ---------------------------------------------------------------------------
option temp={{temp}}
option gmin={{gmin}}
* ngspice merges breakpoints closer than this, by default a share of the
* largest step, which a width probe's coarse step through the rest would make
* far wider than the probe's own step
option minbreak={{min_break}}
{{supply_alters}}

*@ part output
* Q over the probe, from the offset on. A meas result keeps seven digits, so
* every time is measured as a difference from a time near it, never as an
* absolute time after a long offset.
meas tran q_max max v({{q_node}}) from={{offset}}
meas tran q_min min v({{q_node}}) from={{offset}}
let q_end = v({{q_node}})[length(v({{q_node}})) - 1]
* Q's last crossing of half its swing, from the offset. A lost probe has none,
* and a meas that finds nothing prints an error line, so it runs only where Q
* spans the level.
let crossed = 0
let t_q = 0
if q_max gt {{q_half}} and q_min lt {{q_half}}
  meas tran t_q trig at={{offset}} targ v({{q_node}}) val={{q_half}} cross=last td={{offset}}
  let crossed = 1
end

*@ part reference
* reference {{id}}: the latch open throughout, D moves
alter @v{{enable_node}}[pwl] = [ {{enable_pwl}} ]
alter @v{{data_node}}[pwl] = [ {{data_pwl}} ]
alter @vbreak[pwl] = [ {{breaks}} ]
tran {{step}} {{stop}} 0 {{max_step}}
meas tran t_d when v({{data_node}})={{data_half}} {{data_edge}}=1
let v_start = v({{q_node}})[0]
{{output}}
echo flowell POINT block={{block}} id={{id}} status=ok t_d=$&t_d v_start=$&v_start q_end=$&q_end q_max=$&q_max q_min=$&q_min crossed=$&crossed t_q=$&t_q
destroy all

*@ part setup
* setup probe {{id}}: the latch open, D moves, SLEEP_B falls
alter @v{{enable_node}}[pwl] = [ {{enable_pwl}} ]
alter @v{{data_node}}[pwl] = [ {{data_pwl}} ]
alter @vbreak[pwl] = [ {{breaks}} ]
tran {{step}} {{stop}} 0 {{max_step}}
meas tran t_d when v({{data_node}})={{data_half}} {{data_edge}}=1
meas tran separation trig v({{data_node}}) val={{data_half}} {{data_edge}}=1 targ v({{enable_node}}) val={{enable_half}} fall=1
let v_start = v({{q_node}})[0]
{{output}}
echo flowell POINT block={{block}} id={{id}} status=ok separation=$&separation t_d=$&t_d v_start=$&v_start q_end=$&q_end q_max=$&q_max q_min=$&q_min crossed=$&crossed t_q=$&t_q
destroy all

*@ part hold
* hold probe {{id}}: the latch open, SLEEP_B falls, D moves
alter @v{{enable_node}}[pwl] = [ {{enable_pwl}} ]
alter @v{{data_node}}[pwl] = [ {{data_pwl}} ]
alter @vbreak[pwl] = [ {{breaks}} ]
tran {{step}} {{stop}} 0 {{max_step}}
meas tran t_d when v({{data_node}})={{data_half}} {{data_edge}}=1
meas tran separation trig v({{enable_node}}) val={{enable_half}} fall=1 targ v({{data_node}}) val={{data_half}} {{data_edge}}=1
let v_start = v({{q_node}})[0]
{{output}}
echo flowell POINT block={{block}} id={{id}} status=ok separation=$&separation t_d=$&t_d v_start=$&v_start q_end=$&q_end q_max=$&q_max q_min=$&q_min crossed=$&crossed t_q=$&t_q
destroy all

*@ part width
* width probe {{id}}: Q written opposite D's level, then a high pulse on
* SLEEP_B. The largest step is coarse while the cell relaxes after the write,
* and breakpoints from the offset on keep the pulse's steps fine.
alter @v{{enable_node}}[pwl] = [ {{enable_pwl}} ]
alter @v{{data_node}}[pwl] = [ {{data_pwl}} ]
alter @vbreak[pwl] = [ {{breaks}} ]
tran {{step}} {{stop}} 0 {{max_step}}
meas tran t_s trig at={{offset}} targ v({{enable_node}}) val={{enable_half}} rise=1 td={{offset}}
meas tran separation trig v({{enable_node}}) val={{enable_half}} rise=1 td={{offset}} targ v({{enable_node}}) val={{enable_half}} fall=1 td={{offset}}
meas tran v_start find v({{q_node}}) at={{offset}}
{{output}}
echo flowell POINT block={{block}} id={{id}} status=ok separation=$&separation t_s=$&t_s v_start=$&v_start q_end=$&q_end q_max=$&q_max q_min=$&q_min crossed=$&crossed t_q=$&t_q
destroy all
