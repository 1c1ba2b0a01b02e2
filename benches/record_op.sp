Weytone operating point at vtune 0, 0.6 and 1.2 V, with the blocks' ground currents

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice
.include ../build/record/weytone_sense.spice

.param vdd=3.3 vt=0

vcc vcc 0 {vdd}
vccd vccd 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
ven en_drive 0 {vdd}
ren en_drive en 1k
vtune tune_drive 0 {vt}
rtune tune_drive vtune 1k
x1 vcc 0 vtune iref en outp outn idiv tankp tankn tankp tankn emitp emitn
+ gnd_core gnd_buffer gnd_bias vb1 vb2 vvar vbf vbc tail weytone_sense
xpre vccd 0 outp outn idiv en clkp clkn divbias prescaler_input
rloadp outp 0 50
rloadn outn 0 50

* ammeters in the blocks' ground returns
vgnd_core gnd_core 0 0
vgnd_buffer gnd_buffer 0 0
vgnd_bias gnd_bias 0 0

.control
set num_threads=1
set filetype=ascii
option method=gear reltol=1e-4

foreach tune 0 0.6 1.2
  alterparam vt=$tune
  reset
  echo "op_point $tune"
  op
  write op_$tune v(vb1) v(vb2) v(vvar) v(vbf) v(vbc) v(tail) i(vcc) i(vgnd_core) i(vgnd_buffer) i(vgnd_bias)
  echo "op_done $tune"
  destroy all
end
.endc

.end
