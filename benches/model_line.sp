Weytone model: varactor branches driven through their lines, bases held

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice
.include model_fixture.inc

.param amp=0.1 freq=122e9

* the bases held together, so the core can't oscillate
vhold b1p b1n dc 0

* each line end driven through a DC block, opposite in phase
vlinep drivep 0 dc 0 sin(0 {amp} {freq})
vlinen driven 0 dc 0 sin(0 {-amp} {freq})
clinep drivep l2p 1n
clinen driven l2n 1n

.end
