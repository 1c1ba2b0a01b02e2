Weytone model: the macro's own running frequency at 0, 0.6 and 1.2 V

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice

.param vt=0

vcc vcc 0 {vdd}
vccd vccd 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
ven en_drive 0 {vdd}
ren en_drive en 1k
vtune tune_drive 0 {vt}
rtune tune_drive vtune 1k
x1 vcc vccd 0 vtune iref en outp outn tankp tankn tankp tankn emitp emitn weytone_open
rloadp outp 0 50
rloadn outn 0 50

* differential kick into the tank to start from
ikick tankn tankp dc 0 pulse(0 10m 1p 2p 2p 4p 1)

.end
