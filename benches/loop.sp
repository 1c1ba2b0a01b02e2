Weytone loop gain, return ratio of T1 with the loop broken at its bases

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice

.param vdd=3.3 vt=0.6 drive_base=1 drive_emitter=0 base_feed=1f

vcc vcc 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
ven en_drive 0 {vdd}
ren en_drive en 1k
vtune tune_drive 0 {vt}
rtune tune_drive vtune 1k
x1 vcc 0 vtune iref en outp outn b1p b1n r1p r1n emitp emitn weytone_open
rloadp outp 0 50
rloadn outn 0 50

* Differential series injection between L3 and the T1 bases. The feed inductor is a
* short in the first run and opens the bases for AC in the second, keeping their DC.
vinjp b1p feedp dc 0 ac {0.5*drive_base}
vinjn b1n feedn dc 0 ac {0.5*drive_base} 180
lfeedp feedp r1p {base_feed}
lfeedn feedn r1n {base_feed}
iemitp 0 emitp dc 0 ac {0.5*drive_emitter}
iemitn 0 emitn dc 0 ac {0.5*drive_emitter} 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* base driven through L3: base column of the two-port, and the resonator
op
ac lin 1401 20G 300G
let base_current = -(i(vinjp) - i(vinjn))
let z11 = (v(b1p) - v(b1n))/base_current
let z21 = (v(emitp) - v(emitn))/base_current
let z_resonator = -(v(r1p) - v(r1n))/base_current

* bases open, emitters driven: emitter column
alterparam drive_base=0
alterparam drive_emitter=1
alterparam base_feed=1u
reset
op
ac lin 1401 20G 300G
let z12 = v(b1p) - v(b1n)
let z22 = v(emitp) - v(emitn)

* z-parameters of T1 with its emitter network, and the resonator, for the post script
let z11_re = real(ac1.z11)
let z11_im = imag(ac1.z11)
let z21_re = real(ac1.z21)
let z21_im = imag(ac1.z21)
let z12_re = real(z12)
let z12_im = imag(z12)
let z22_re = real(z22)
let z22_im = imag(z22)
let zres_re = real(ac1.z_resonator)
let zres_im = imag(ac1.z_resonator)
wrdata loop.txt z11_re z11_im z21_re z21_im z12_re z12_im z22_re z22_im zres_re zres_im
.endc

.end
