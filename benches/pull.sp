Weytone pulling into a VSWR 2 load at eight phases

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice
* weytone_open carries prescaler_input, which no cell of the deck names
.include ../build/netlist/prescaler.spice

.param vdd=3.3 phase_deg=0 mismatch=0
* load of reflection mismatch/3 at angle phase, as R in series with L or C at 122 GHz
.param gre={mismatch/3*cos(phase_deg*3.14159265/180)} gim={mismatch/3*sin(phase_deg*3.14159265/180)}
.param zden={(1-gre)*(1-gre)+gim*gim}
.param zre={50*(1-gre*gre-gim*gim)/zden} zim={50*2*gim/zden}
.param wload={2*3.14159265*122e9}
.param lload={zim > 0 ? zim/wload : 1e-15} cload={zim < 0 ? -1/(wload*zim) : 1e-9}

vcc vcc 0 {vdd}
vccd vccd 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
ven en_drive 0 {vdd}
ren en_drive en 1k
vtune tune_drive 0 0.6
rtune tune_drive vtune 1k
x1 vcc vccd 0 vtune iref en outp outn tankp tankn tankp tankn emitp emitn weytone_open
rloadp outp lp {zre}
lloadp lp cp {lload}
cloadp cp 0 {cload}
rloadn outn ln {zre}
lloadn ln cn {lload}
cloadn cn 0 {cload}

* differential kick into the tank to start from
ikick tankn tankp dc 0 pulse(0 10m 1p 2p 2p 4p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

alterparam mismatch=0
reset
save v(outp) v(outn)
tran 0.1p 1.3n 0 0.1p
wrdata pull_matched.txt v(outp) v(outn)
destroy all

alterparam mismatch=1
foreach angle 0 45 90 135 180 225 270 315
  alterparam phase_deg = $angle
  reset
  save v(outp) v(outn)
  tran 0.1p 1.3n 0 0.1p
  wrdata pull_$angle v(outp) v(outn)
  destroy all
end
.endc

.end
