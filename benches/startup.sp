Weytone start-up from tank noise after enable, at 0, 0.6 and 1.2 V tuning

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice
* weytone_open carries prescaler_input, which no cell of the deck names
.include ../build/netlist/prescaler.spice

.param vdd=3.3 vt=0 enabled=0 noise_rms=0 t_edge=0.5n

vcc vcc 0 {vdd}
vccd vccd 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
* en low until t_edge, 50 ps edge; the transient's first 0.1 ns holds a numerical
* step of the NQS varactors (doc/benches.rst), over long before the edge
ven en_drive 0 pwl(0 {enabled*vdd} {t_edge} {enabled*vdd} {t_edge+50p} {vdd})
ren en_drive en 1k
vtune tune_drive 0 {vt}
rtune tune_drive vtune 1k
x1 vcc vccd 0 vtune iref en outp outn tankp tankn tankp tankn emitp emitn weytone_open
rloadp outp 0 50
rloadn outn 0 50

* seeded Gaussian tank noise, sized from .noise at the running bias
inoise tankn tankp dc 0 ac 1 trrandom(2 0.5p 0 {noise_rms})

* Gear at reltol 1e-4, as a card that the reset before each run keeps: at the default
* tolerance the Newton error locks the oscillator onto the noise source's 0.5 ps
* breakpoints where whole cycles span whole breakpoint steps (doc/benches.rst)
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach tune 0 0.6 1.2
  * tank noise density with the macro enabled
  alterparam vt=$tune
  alterparam enabled=1
  alterparam noise_rms=0
  reset
  op
  noise v(tankp, tankn) inoise lin 1 122G 122G
  setplot noise1
  let density = inoise_spectrum
  let rms = density/sqrt(2*0.5p)
  let density_pa = density*1e12
  echo "tank noise density at vtune $tune V: $&density_pa pA/rtHz"
  alterparam noise_rms=$&rms

  * enable at t_edge from a disabled operating point
  alterparam enabled=0
  reset
  save v(outp) v(outn) v(en) v(vtune)
  tran 0.1p 12n 0 0.1p
  wrdata startup_$tune v(outp) v(outn) v(en) v(vtune)
  destroy all
end
.endc

.end
