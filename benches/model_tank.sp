Weytone model: tank admittance, noise and bias sensitivities in small signal

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice
.include model_fixture.inc

* differential test current into b1p, out of b1n
itest b1n b1p dc 0 ac 1

.end
