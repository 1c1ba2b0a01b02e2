* Weytone model fixture: the blocks wired as in weytone_open (keep the two in step),
* with a probe in each resonator inductor; vdd comes from the corner header

.param vt=0.6 vofs1=0 vofs2=0 itail=0 ofs_vvar=0 ofs_vvar_mid=0 ofs_vvar_low=0

vcc vcc 0 {vdd}
vccd vccd 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
ven en_drive 0 {vdd}
ren en_drive en 1k
vtune tune_drive 0 {vt}
rtune tune_drive vtune 1k

* offsets on vb1, vb2, the varactor levels and the tail move the bias for the sensitivities
xbias vcc 0 iref en vb1_bias vb2_bias vvar_bias vvar_mid_bias vvar_low_bias vbf vbc en_core en_buf idiv bias
vofs1 vb1 vb1_bias {vofs1}
vofs2 vb2 vb2_bias {vofs2}
vofs_vvar vvar vvar_bias {ofs_vvar}
vofs_vvar_mid vvar_mid vvar_mid_bias {ofs_vvar_mid}
vofs_vvar_low vvar_low vvar_low_bias {ofs_vvar_low}
itail 0 tail {itail}
xcore vcc 0 vtune vb1 vb2 vvar vvar_mid vvar_low en_core b1p b1n e1p e1n tail l2p l2n c2p c2n tapp tapn l3mid core
xbuf vcc 0 tapp tapn vbf vbc en_buf outp outn colp coln buffer
rloadp outp 0 50
rloadn outn 0 50
xpre vccd 0 outp outn idiv en clkp clkn divbias prescaler_input

* 1 Gohm across the line ends, to get an operating point at slow_hot. With the prescaler's
* input stage in the fixture, gmin and source stepping both fail there at some tunings
* without it. It carries no current at the symmetric operating point and adds 1 nS to the
* tank's few mS.
rline l2p l2n 1g

vl3p b1p r3p 0
vl3n b1n r3n 0
xl3p r3p l3mid ind_q15 l={l3_base}
xl3n r3n l3mid ind_q15 l={l3_base}
vl1p e1p r1p 0
vl1n e1n r1n 0
xl1p r1p tail ind_q15 l={l1_tail}
xl1n r1n tail ind_q15 l={l1_tail}
vl2p e1p r2p 0
vl2n e1n r2n 0
xl2p r2p l2p ind_q15 l={l2_line}
xl2n r2n l2n ind_q15 l={l2_line}
xl4p c2p tapp ind_q15 l={l4_tap}
xl4n c2n tapn ind_q15 l={l4_tap}
xl5p tapp vcc ind_q15 l={l5_tap}
xl5n tapn vcc ind_q15 l={l5_tap}
xl7p colp vcc ind_q15 l={l7_load}
xl7n coln vcc ind_q15 l={l7_load}
