Weytone tuning, output power, division and device stress at 0, 0.6 and 1.2 V

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice

.param vdd=3.3 vt=0

vcc vcc 0 {vdd}
vccd vccd 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
ven en_drive 0 {vdd}
ren en_drive en 1k
vtune tune_drive 0 {vt}
rtune tune_drive vtune 1k
x1 vcc vccd 0 vtune iref en outp outn divp divn tankp tankn tankp tankn emitp emitn weytone_div_open
rloadp outp 0 50
rloadn outn 0 50
rdivp divp 0 50
rdivn divn 0 50

* differential kicks into the tank and both divider stages to start from, since a
* symmetric divider has an exact solution with every differential at zero
ikick tankn tankp dc 0 pulse(0 10m 1p 2p 2p 4p 1)
ikickdiv x1.xpre.halfn x1.xpre.halfp dc 0 pulse(0 2m 1p 2p 2p 4p 1)
ikickdiv2 x1.xpre.xpre.mastern x1.xpre.xpre.masterp dc 0 pulse(0 1m 1p 2p 2p 4p 1)

.include ../build/probes_div.inc
.save i(vcc) i(vccd) v(divp) v(divn)

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

foreach tune 0 0.6 1.2
  alterparam vt=$tune
  reset
  op
  write op_$tune all
  tran 0.1p 2n 0 0.1p
  wrdata tran_$tune all
  destroy all
end
.endc

.end
