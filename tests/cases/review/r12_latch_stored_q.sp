r12 latch stored q: operating points of lpflow_inputisolatch_1 with SLEEP_B low
* ----------------------------------------------------------------------------
* r12_latch_stored_q.sp    stored Q of the closed latch at each operating point
* ----------------------------------------------------------------------------
* Run with: ngspice -b tests/cases/review/r12_latch_stored_q.sp
* Each line gives Q for D, VPWR and Vrbb at 125 C, gmin 1e-15, with no
* transient before the operating point.
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* supplies and well bias
vvpwr vpwr 0 dc 1.8
vvgnd vgnd 0 dc 0
vvpb  vpb  0 dc 1.8
vvnb  vnb  0 dc 0

* latch closed
vd d       0 dc 0
vs sleep_b 0 dc 0
xdut d sleep_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__lpflow_inputisolatch_1

.option noinit
.control
set num_threads=1
option temp=125
option gmin=1e-15
foreach dv 0 1.8
  foreach vp 1.8 1.85 1.9 1.95
    foreach rbb 0 0.6
      alter vd dc=$dv
      alter vvpwr dc=$vp
      let vpb_level = $vp + $rbb
      let vnb_level = 0 - $rbb
      alter vvpb dc=vpb_level
      alter vvnb dc=vnb_level
      op
      let q_level = v(q)
      echo r12 D=$dv VPWR=$vp vrbb=$rbb Q=$&q_level
    end
  end
end
quit
.endc
.end
