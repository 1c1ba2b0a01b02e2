Weytone disabled with its whole prescaler: operating point at 0 V tuning

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice

* vdd comes from the corner header
vcc vcc 0 {vdd}
vccd vccd 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
ven en_drive 0 0
ren en_drive en 1k
vtune tune_drive 0 0
rtune tune_drive vtune 1k
x1 vcc vccd 0 vtune iref en outp outn divp divn tankp tankn tankp tankn emitp emitn weytone_div_open
rloadp outp 0 50
rloadn outn 0 50
rdivp divp 0 50
rdivn divn 0 50

.control
set num_threads=1
set filetype=ascii
op
write op_full all
.endc

.end
