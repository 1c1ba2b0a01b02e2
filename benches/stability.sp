Weytone buffer stability, differential mu from 1 to 400 GHz
* S-parameters against 60 ohm (the tap) and 100 ohm (the loads) from a forward and a reverse copy

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice
.include ../build/netlist/buffer.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/prescaler.spice
.param vdd=3.3

* supply, and a bias block for each copy, fed as in the macro benches: 100 uA into
* iref with 1 pF, en through 1 kohm. signoff supplies the corner's models.
vcc vcc 0 {vdd}
ven en_src 0 {vdd}

* forward copy
ireff 0 iref_fwd dc 100u
creff iref_fwd 0 1p
renf en_src en_fwd 1k
xbias_fwd vcc 0 iref_fwd en_fwd vb1_fwd vb2_fwd vvar_fwd vvar_mid_fwd vvar_low_fwd vbf_fwd vbc_fwd en_core_fwd en_buf_fwd idiv_fwd bias
xbuf vcc 0 inp_fwd inn_fwd vbf_fwd vbc_fwd en_buf_fwd outp_fwd outn_fwd colp_fwd coln_fwd buffer
xpre_fwd vcc 0 outp_fwd outn_fwd idiv_fwd en_fwd clkp_fwd clkn_fwd divbias_fwd prescaler_input
xl7p_fwd colp_fwd vcc ind_q15 l={l7_load}
xl7n_fwd coln_fwd vcc ind_q15 l={l7_load}
vtapp tapp 0 dc 0 ac 0.5
vtapn tapn 0 dc 0 ac 0.5 180
rtapp tapp inp_fwd 30
rtapn tapn inn_fwd 30
rloadp_fwd outp_fwd 0 50
rloadn_fwd outn_fwd 0 50

* reverse copy
irefr 0 iref_rev dc 100u
crefr iref_rev 0 1p
renr en_src en_rev 1k
xbias_rev vcc 0 iref_rev en_rev vb1_rev vb2_rev vvar_rev vvar_mid_rev vvar_low_rev vbf_rev vbc_rev en_core_rev en_buf_rev idiv_rev bias
xbuf_rev vcc 0 inp_rev inn_rev vbf_rev vbc_rev en_buf_rev outp_rev outn_rev colp_rev coln_rev buffer
xpre_rev vcc 0 outp_rev outn_rev idiv_rev en_rev clkp_rev clkn_rev divbias_rev prescaler_input
xl7p_rev colp_rev vcc ind_q15 l={l7_load}
xl7n_rev coln_rev vcc ind_q15 l={l7_load}
rsrcp_rev inp_rev 0 30
rsrcn_rev inn_rev 0 30
vloadp loadp 0 dc 0 ac 0.5
vloadn loadn 0 dc 0 ac 0.5 180
rloadp_rev loadp outp_rev 50
rloadn_rev loadn outn_rev 50

.control
set num_threads=1
save inp_fwd inn_fwd outp_fwd outn_fwd inp_rev inn_rev outp_rev outn_rev xbuf.tail xbuf.efp xbuf.cfp
op

* operating point sanity, since every figure below rests on it
let vtail = v(xbuf.tail)
let vce_follower = v(xbuf.cfp) - v(xbuf.efp)
if vtail lt 0.3 or vtail gt 1.6 or vce_follower lt 0.5 or vce_follower gt 2.0
  echo "error: buffer operating point out of range"
  quit 1
end

ac dec 100 1e9 400e9

* S-parameters with a 1 V differential source
let s11 = 2*(v(inp_fwd) - v(inn_fwd)) - 1
let s21 = 2*(v(outp_fwd) - v(outn_fwd))*sqrt(60/100)
let s22 = 2*(v(outp_rev) - v(outn_rev)) - 1
let s12 = 2*(v(inp_rev) - v(inn_rev))*sqrt(100/60)

* Edwards-Sinsky mu
let delta = s11*s22 - s12*s21
let s11_conj = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2)/(mag(s22 - delta*s11_conj) + mag(s12*s21))
let mu_min = vecmin(mu)

* nan fails both comparisons
if mu_min gt -1e6 and mu_min lt 1e6
  let mu_min_freq_ghz = vecmax((mu le mu_min)*real(frequency))/1e9
  print mu_min
  print mu_min_freq_ghz
else
  echo "error: mu could not be computed"
  quit 1
end
quit 0
.endc
.end
