Weytone model: macro with its bases driven differentially at the swing

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice
.include model_fixture.inc

.param amp=0.6 freq=122e9

* floating across the bases, so that their common mode stays free
vdrive b1p b1n dc 0 sin(0 {2*amp} {freq})

.end
