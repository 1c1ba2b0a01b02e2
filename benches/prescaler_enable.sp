Weytone prescaler alone at enable: en rises at 0.5 ns with the input already running

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice

.param vdd=3.3 freq=115e9 amp=0.0889

vccd vccd 0 {vdd}
iid idiv 0 dc 100u
ven en_drive 0 pwl(0 0 0.5n 0 0.55n {vdd})
ren en_drive en 1k
vsp srcp 0 sin(0 {2*amp} {freq})
vsn srcn 0 sin(0 {-2*amp} {freq})
rsp srcp inp 50
rsn srcn inn 50
rtp inp 0 50
rtn inn 0 50
rdp divp 0 50
rdn divn 0 50
x1 vccd 0 inp inn idiv en divp divn weytone_prescaler

* Small kicks just after enable stand in for noise, since both stages have an exact
* solution with every differential at zero. Each leaves about 1 mV on its stage.
ikick1 x1.halfn x1.halfp dc 0 pulse(0 20u 0.6n 2p 2p 4p 1)
ikick2 x1.xpre.mastern x1.xpre.masterp dc 0 pulse(0 20u 0.6n 2p 2p 4p 1)

.save v(inp) v(inn) v(divp) v(divn) v(en) i(vccd)

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

* 112 GHz is inside the VCO's range at slow_hot and 115 GHz at slow_cold
foreach level 0.0889 0.421
  foreach f 112e9 115e9
    alterparam amp=$level
    alterparam freq=$f
    reset
    tran 0.2p 5.5n 0 0.2p
    wrdata enable_{$level}_{$f} v(inp) v(inn) v(divp) v(divn) v(en) i(vccd)
    destroy all
  end
end
.endc

.end
