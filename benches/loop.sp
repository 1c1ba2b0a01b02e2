Weytone loop gain, return ratio of T1's transconductance with the loop closed

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice
* weytone_open carries prescaler_input, which no cell of the deck names
.include ../build/netlist/prescaler.spice

.param vdd=3.3 vt=0.6 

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

* test currents from each T1 collector to its emitter, and two copies of T1 at its
* operating point, written from the block netlists by the build (weytone/stress.py)
.include ../build/loop.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transadmittance y21 - y12 of T1 from its copies, with no test current in the circuit
alterparam loop_copy=1
alterparam loop_test=0
reset
ac lin 2991 1G 300G
let g = i(eloop_c1) - i(eloop_b0)

* base-emitter response of each mode to the test currents, 1 A differential or common
alterparam loop_copy=0
alterparam loop_test=1
alterparam loop_sign=-1
reset
ac lin 2991 1G 300G
let h_dm = v(tankp) - v(emitp) - v(tankn) + v(emitn)
alterparam loop_sign=1
reset
ac lin 2991 1G 300G
let h_cm = v(tankp) - v(emitp) + v(tankn) - v(emitn)

let g_re = real(ac1.g)
let g_im = imag(ac1.g)
let h_dm_re = real(ac2.h_dm)
let h_dm_im = imag(ac2.h_dm)
let h_cm_re = real(h_cm)
let h_cm_im = imag(h_cm)
wrdata loop.txt g_re g_im h_dm_re h_dm_im h_cm_re h_cm_im
.endc

.end
