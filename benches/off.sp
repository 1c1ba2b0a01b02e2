Weytone disabled at 0 V tuning: en low from power-up, then a running macro disabled

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice

* vdd comes from the corner header
.param enabled=1 noise_rms=0

vcc vcc 0 {vdd}
vccd vccd 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
* low until 1.5 ns, high until 5 ns, then low again, 50 ps edges. The transient's first
* 0.1 ns holds a numerical step of the NQS varactors (doc/benches.rst), which no figure reads
ven en_drive 0 pwl(0 {enabled*vdd} 1.5n {enabled*vdd} 1.55n {vdd} 5n {vdd} 5.05n 0)
ren en_drive en 1k
* 0 V tuning puts the largest voltage across the varactor oxide
vtune tune_drive 0 0
rtune tune_drive vtune 1k
x1 vcc vccd 0 vtune iref en outp outn tankp tankn tankp tankn emitp emitn weytone_open
rloadp outp 0 50
rloadn outn 0 50

* seeded Gaussian tank noise, sized from .noise at the running bias
inoise tankn tankp dc 0 ac 1 trrandom(2 0.5p 0 {noise_rms})

.include ../build/probes.inc
.save v(en) v(tankp) v(tankn) inoise_spectrum onoise_spectrum

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames

* tank noise density with the macro enabled
op
noise v(tankp, tankn) inoise lin 1 122G 122G
setplot noise1
let density = inoise_spectrum
let rms = density/sqrt(2*0.5p)
let density_pa = density*1e12
echo "tank noise density: $&density_pa pA/rtHz"
alterparam noise_rms=$&rms

* disabled from power-up
alterparam enabled=0
reset
op
write op_off all
tran 0.1p 7.5n 0 0.1p
wrdata off.txt all
.endc

.end
