Weytone prescaler alone from a 50 ohm source at -8 and +5.5 dBm, 90 to 150 GHz, and without input

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice

.param vdd=3.3 freq=120e9 amp=0

* each side sees 50 ohm behind the source and 50 ohm to ground, as the macro's output
* does, so amp is the peak a side across the loads
vccd vccd 0 {vdd}
iid idiv 0 dc 100u
ven en 0 {vdd}
vsp srcp 0 sin(0 {2*amp} {freq})
vsn srcn 0 sin(0 {-2*amp} {freq})
rsp srcp inp 50
rsn srcn inn 50
rtp inp 0 50
rtn inn 0 50
rdp divp 0 50
rdn divn 0 50
x1 vccd 0 inp inn idiv en divp divn weytone_prescaler

* the same kicks as in the tune bench
ikick1 x1.halfn x1.halfp dc 0 pulse(0 2m 1p 2p 2p 4p 1)
ikick2 x1.xpre.mastern x1.xpre.masterp dc 0 pulse(0 1m 1p 2p 2p 4p 1)

.save v(inp) v(inn) v(divp) v(divn) v(x1.halfp) v(x1.halfn) i(vccd)

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

* no input: the first stage must stay quiet
reset
tran 0.2p 2n 0 0.2p
wrdata quiet v(inp) v(inn) v(divp) v(divn) v(x1.halfp) v(x1.halfn) i(vccd)
destroy all

* -8 dBm is 0.0889 V and +5.5 dBm 0.421 V peak a side
foreach level 0.0889 0.421
  foreach f 90e9 95e9 100e9 105e9 110e9 115e9 120e9 125e9 130e9 135e9 140e9 145e9 150e9
    alterparam amp=$level
    alterparam freq=$f
    reset
    tran 0.2p 2n 0 0.2p
    wrdata point_{$level}_{$f} v(inp) v(inn) v(divp) v(divn) v(x1.halfp) v(x1.halfn) i(vccd)
    destroy all
  end
end
.endc

.end
