Weytone tank admittance with the loop closed, at vtune 0, 0.6 and 1.2 V

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice
* weytone_open carries prescaler_input, which no cell of the deck names
.include ../build/netlist/prescaler.spice

.param vdd=3.3 vt=0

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

* differential test current into tankp, out of tankn
itest tankn tankp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

foreach tune 0 0.6 1.2
  alterparam vt=$tune
  reset
  op
  ac lin 2801 60G 200G
  let y = 1/(v(tankp) - v(tankn))
  let y_re = real(y)
  let y_im = imag(y)
  wrdata tank_$tune y_re y_im
  destroy all
end
.endc

.end
