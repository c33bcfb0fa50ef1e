flowell playback {{cell}}
*@ part preamble
* The played current flows through a zero-volt source, which measures it, into
* the load. The load's far plate sits at the output's level before the edge,
* and the run starts from zero volts across the load (uic).
iplay 0 sense pwl(0 0 1e-9 0)
vsense sense out 0
cload out base 1e-15
vbase base 0 dc 0

.option noinit
.control
set num_threads=1

*@ part block
* ---------------------------------------------------------------------------
* corner {{block}}
* ---------------------------------------------------------------------------

*@ part point
* point {{id}}
alter cload {{load}}
alter vbase dc={{start}}
alter @iplay[pwl] = [ {{pwl}} ]
tran {{step}} {{window}} 0 {{step}} uic
meas tran q integ i(vsense) from=0 to={{window}}
* a vector that never passes its threshold in the edge's direction is a
* result, not a failed measurement
if {{extreme}}(v(out)) {{compare}} {{level}}
  meas tran t_mid when v(out)={{level}} {{edge}}=1
  echo flowell POINT block={{block}} id={{id}} status=ok crossed=1 t_mid=$&t_mid q=$&q
else
  echo flowell POINT block={{block}} id={{id}} status=ok crossed=0 q=$&q
end
destroy all

*@ part end
echo flowell DONE
quit
.endc
.end
