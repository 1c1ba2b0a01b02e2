Weytone start-up from tank noise after enable

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice

.param vdd=3.3 enabled=0 noise_rms=0

vcc vcc 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
ven en_drive 0 pwl(0 {enabled*vdd} 0.2n {enabled*vdd} 0.25n {vdd})
ren en_drive en 1k
vtune tune_drive 0 0.6
rtune tune_drive vtune 1k
x1 vcc 0 vtune iref en outp outn tankp tankn tankp tankn emitp emitn weytone_open
rloadp outp 0 50
rloadn outn 0 50

* seeded Gaussian tank noise, sized from .noise at the running bias
inoise tankn tankp dc 0 ac 1 trrandom(2 0.5p 0 {noise_rms})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tank noise density with the macro enabled
alterparam enabled=1
reset
op
noise v(tankp, tankn) inoise lin 1 122G 122G
setplot noise1
let density = inoise_spectrum
let rms = density/sqrt(2*0.5p)
let density_pa = density*1e12
echo "tank_noise_pa_rthz = $&density_pa"
alterparam noise_rms=$&rms

* enable at 0.2 ns from a disabled operating point
alterparam enabled=0
reset
save v(outp) v(outn) v(en)
tran 0.1p 8n 0 0.1p
wrdata startup.txt v(outp) v(outn) v(en)
.endc

.end
