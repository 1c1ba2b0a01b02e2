Weytone buffer output power and gain at 122 GHz

.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/inductors.spice
.include ../netlist/weytone.spice
.include ../build/netlist/buffer.spice
.param vdd=3.3

* supply and bias lines
vcc vcc 0 {vdd}
vbf vbf_src 0 {vdd-0.6}
vbc vbc_src 0 {vdd-0.3}
ven en_src 0 {vdd}
rbf vbf_src vbf 1k
rbc vbc_src vbc 1k
ren en_src en_buf 1k

xbuf vcc 0 inp inn vbf vbc en_buf outp outn colp coln buffer
xl7p colp vcc ind_q15 l={l7_load}
xl7n coln vcc ind_q15 l={l7_load}

* core tap, 0.25 V peak a side behind 30 ohm
vtapp tapp 0 dc 0 sin(0 0.25 122e9) ac 0.5
vtapn tapn 0 dc 0 sin(0 -0.25 122e9) ac 0.5 180
rtapp tapp inp 30
rtapn tapn inn 30

* loads
rloadp outp 0 50
rloadn outn 0 50

.control
set num_threads=1
save vcc#branch tapp tapn inp inn outp outn colp coln vbf vbc vcc xbuf.bfp xbuf.cfp xbuf.efp xbuf.b1p xbuf.e2p xbuf.tail
op
let idd_ma = -1000*i(vcc)
print idd_ma

tran 0.1p 1n 0 0.1p

* power over the last 0.5 ns, after the coupling caps have settled
let p_load = (v(outp) - v(outn))^2/100
let p_avg = -1
meas tran p_avg avg p_load from=0.5n to=1n
if p_avg gt 0
  let pout_dbm = 10*log10(p_avg/1e-3)
  print pout_dbm
else
  echo "error: no output power"
  quit 1
end

* HBT stress over the same window, positive side
let vce_follower = v(xbuf.cfp) - v(xbuf.efp)
let vcb_follower = v(xbuf.cfp) - v(xbuf.bfp)
let vce_pair = v(xbuf.e2p) - v(xbuf.tail)
let vcb_pair = v(xbuf.e2p) - v(xbuf.b1p)
let vce_cascode = v(colp) - v(xbuf.e2p)
let vcb_cascode = v(colp) - v(vbc)

* a failed measure keeps the value it had, so start each one from a flag
let missing = -99
let vce_follower_max = missing
let vcb_follower_max = missing
let vce_pair_max = missing
let vcb_pair_max = missing
let vce_cascode_max = missing
let vce_cascode_min = missing
let vcb_cascode_max = missing
meas tran vce_follower_max max vce_follower from=0.5n to=1n
meas tran vcb_follower_max max vcb_follower from=0.5n to=1n
meas tran vce_pair_max max vce_pair from=0.5n to=1n
meas tran vcb_pair_max max vcb_pair from=0.5n to=1n
meas tran vce_cascode_max max vce_cascode from=0.5n to=1n
meas tran vce_cascode_min min vce_cascode from=0.5n to=1n
meas tran vcb_cascode_max max vcb_cascode from=0.5n to=1n
let found = vce_follower_max gt missing and vcb_follower_max gt missing and vce_pair_max gt missing
let found = found and vcb_pair_max gt missing and vce_cascode_max gt missing
let found = found and vce_cascode_min gt missing and vcb_cascode_max gt missing
if found eq 0
  echo "error: a stress measure is missing"
  quit 1
end

ac lin 1 122e9 122e9
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let gain_emf_db = db((v(outp) - v(outn))/(v(tapp) - v(tapn)))
print gain_db gain_emf_db
quit 0
.endc
.end
