Weytone growth from tank noise at the enabled operating point

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice
* weytone_open carries prescaler_input, which no cell of the deck names
.include ../build/netlist/prescaler.spice

.param vdd=3.3 vt=0.6 noise_rms=0 held=0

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
* the tank's own noise density less 60 dB, from 0.1 ns on, after the transient's numerical
* start: the growing mode then passes 1% of its final swing 60 dB clear of the noise
inoise tankn tankp dc 0 ac 1 trrandom(2 0.5p 0.1n {noise_rms})
* 20 ohm across the tank until 0.15 ns, released by 0.2 ns. The NQS varactors' numerical
* step at the transient's first step (doc/benches.rst) rings the tank, and at vtune 0 that
* ring grows to full swing within 0.1 ns, before vtune and the gates are back at their
* operating point. Held this way, the growth starts from the noise after the step is over.
vhold hold 0 pwl(0 {held} 0.15n {held} 0.2n 0)
bhold tankp tankn i=v(hold)*v(tankp,tankn)/20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(tankp, tankn) inoise lin 1 122G 122G
setplot noise1
let rms = 1e-3*inoise_spectrum/sqrt(2*0.5p)
alterparam noise_rms=$&rms
alterparam held=1
let rms_pa = rms*1e12
echo "noise_rms_pa = $&rms_pa"
reset
save v(outp) v(outn)
tran 0.1p 10n 0 0.1p
wrdata growth.txt v(outp) v(outn)
.endc

.end
