Weytone output pair under mismatch at 0.6 V tuning

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice
* weytone_open carries prescaler_input, which no cell of the deck names
.include ../build/netlist/prescaler.spice

.param vdd=3.3

vcc vcc 0 {vdd}
vccd vccd 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
ven en_drive 0 {vdd}
ren en_drive en 1k
vtune tune_drive 0 0.6
rtune tune_drive vtune 1k
x1 vcc vccd 0 vtune iref en outp outn tankp tankn tankp tankn emitp emitn weytone_open
rloadp outp 0 50
rloadn outn 0 50

* differential kick into the tank to start from
ikick tankn tankp dc 0 pulse(0 10m 1p 2p 2p 4p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(outp) v(outn)
tran 0.1p 2n 0 0.1p
wrdata pair.txt v(outp) v(outn)
.endc

.end
