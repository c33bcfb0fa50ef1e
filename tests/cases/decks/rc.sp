flowell cache rc {{name}}
*@ part preamble
.lib "{{library}}" tt

* source, resistor and load
vin in  0 pulse(0 1 10p 1p 1p 1 2)
r1  in  out {rvalue} tc1=0.01
c1  out 0   1p

.option noinit
.control
set num_threads=1

*@ part block
* corner {{block}}
option temp={{temp}}

*@ part point
* point {{id}}
alter c1 {{load}}
tran 1p 600p
meas tran t_mid when v(out)=0.5 rise=1
echo flowell POINT block={{block}} id={{id}} status=ok t_mid=$&t_mid

*@ part end
echo flowell DONE
quit
.endc
.end
