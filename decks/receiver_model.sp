flowell receiver model {{cell}} {{related_pin}}
*@ part preamble
* The pin's model: a charge that is piecewise linear in its voltage, C1 on
* the side of the threshold where the edge starts and C2 beyond it, and zero
* at the threshold, so the two parts join there.
.param c_first=1e-15 c_second=1e-15 v_mid=0.9 sense=1
vdrive drive 0 pwl(0 0 1e-9 0 2e-9 0 3e-9 0)
rdrive drive pin 1k
cpin pin 0 q='(v(pin) - v_mid) * sense < 0 ? c_first * (v(pin) - v_mid) : c_second * (v(pin) - v_mid)'

.option noinit
.control
set num_threads=1

let window = 0
let step = 0
let tries = 0
let reached = 0

*@ part block
* ---------------------------------------------------------------------------
* corner {{block}}
* ---------------------------------------------------------------------------

*@ part point
* point {{id}}
* A parameter takes its new value only when reset parses the circuit again,
* which also drops earlier alter lines, so the resistor and source are
* altered after it.
alterparam c_first={{c_first}}
alterparam c_second={{c_second}}
alterparam v_mid={{mid_level}}
alterparam sense={{sense}}
reset
alter rdrive {{drive_ohms}}
alter @vdrive[pwl] = [ {{pwl}} ]
let window = {{window}}
let step = {{step}}
let tries = 0
let reached = 0
while tries < {{window_tries}}
  tran $&step $&window 0 $&step
  let v_end = v(pin)[length(v(pin)) - 1]
  if v_end {{reach_compare}} {{reach_level}}
    let reached = 1
    break
  end
  let window = window * 2
  let tries = tries + 1
end
if reached = 1
  meas tran t_source when v(drive)={{mid_level}} {{edge}}=1
  meas tran t_low when v(pin)={{low_level}} {{edge}}=1
  meas tran t_mid when v(pin)={{mid_level}} {{edge}}=1
  meas tran t_high when v(pin)={{high_level}} {{edge}}=1
  meas tran t_tail when v(pin)={{tail_level}} {{edge}}=1
  echo flowell POINT block={{block}} id={{id}} status=ok window=$&window t_source=$&t_source t_low=$&t_low t_mid=$&t_mid t_high=$&t_high t_tail=$&t_tail
else
  echo flowell POINT block={{block}} id={{id}} status=window window=$&window v_end=$&v_end
end
destroy all

*@ part end
echo flowell DONE
quit
.endc
.end
