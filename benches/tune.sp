Weytone tuning, output power and device stress at 0, 0.6 and 1.2 V

.param vdd=3.3 vt=0

vcc vcc 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
ven en_drive 0 {vdd}
ren en_drive en 1k
vtune tune_drive 0 {vt}
rtune tune_drive vtune 1k
x1 vcc 0 vtune iref en outp outn weytone
rloadp outp 0 50
rloadn outn 0 50

* differential start on the tank, released at t = 0
.ic v(x1.b1p)=1.67 v(x1.b1n)=1.63

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

* the HBT and varactor nets that the stress figures need
set keep = ( i(vcc) v(outp) v(outn) v(vtune) v(x1.b1p) v(x1.b1n) v(x1.xvco.vb1) v(x1.xvco.vb2) v(x1.xvco.vbf) v(x1.xvco.vbc) )
set keep = ( $keep v(x1.xvco.e1p) v(x1.xvco.e1n) v(x1.xvco.c2p) v(x1.xvco.c2n) v(x1.xvco.tapp) v(x1.xvco.tapn) v(x1.xvco.colp) v(x1.xvco.coln) )
set keep = ( $keep v(x1.xvco.xcore.c1p) v(x1.xvco.xcore.c1n) v(x1.xvco.xcore.vgp) v(x1.xvco.xcore.vgn) )
set keep = ( $keep v(x1.xvco.xbuf.bfp) v(x1.xvco.xbuf.bfn) v(x1.xvco.xbuf.cfp) v(x1.xvco.xbuf.cfn) v(x1.xvco.xbuf.efp) v(x1.xvco.xbuf.efn) )
set keep = ( $keep v(x1.xvco.xbuf.b1p) v(x1.xvco.xbuf.b1n) v(x1.xvco.xbuf.e2p) v(x1.xvco.xbuf.e2n) v(x1.xvco.xbuf.tail) )

foreach tune 0 0.6 1.2
  alterparam vt=$tune
  reset
  op
  write op_$tune all
  save $keep
  tran 0.1p 2n 0 0.1p
  wrdata tran_$tune all
  destroy all
end
.endc

.end
