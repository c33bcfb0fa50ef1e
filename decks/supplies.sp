* flowell supplies and well bias
*@ part sources
vvpwr  vpwr  0 dc {{vpwr}}
vkapwr kapwr 0 dc {{kapwr}}
vvgnd  vgnd  0 dc {{vgnd}}
vvpb   vpb   0 dc {{vpb}}
vvnb   vnb   0 dc {{vnb}}
*@ part alters
alter vvpwr  dc={{vpwr}}
alter vkapwr dc={{kapwr}}
alter vvgnd  dc={{vgnd}}
alter vvpb   dc={{vpb}}
alter vvnb   dc={{vnb}}
