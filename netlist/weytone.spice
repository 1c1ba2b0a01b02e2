* Weytone 122 GHz VCO macro, top level

* lumped inductors, Q 15, outside the layout
.param l1_tail=100p l2_line=28p l3_base=30.85p l4_tap=5p l5_tap=15p l7_load=70p
.param l8_half=250p l9_choke=2n

.subckt weytone vcc vccd gnd vtune iref en outp outn divp divn
xmacro vcc vccd gnd vtune iref en outp outn divp divn b1p b1n b1p b1n e1p e1n weytone_div_open
.ends weytone

* The macro with its base loop brought out: core bases at b1p/b1n, the L3 ends at
* r1p/r1n, and the T1 emitters at e1p/e1n. The benches reach the tank through these
* ports. The tune bench runs the whole prescaler on outp/outn.
.subckt weytone_div_open vcc vccd gnd vtune iref en outp outn divp divn b1p b1n r1p r1n e1p e1n
xvco vcc gnd vtune iref en outp outn idiv b1p b1n r1p r1n e1p e1n weytone_vco
xpre vccd gnd outp outn idiv en divp divn weytone_prescaler
.ends weytone_div_open

* The whole prescaler with its inductors: L8 tunes the first stage's outputs to f/2,
* and L9 feeds the output pair's collectors, so that the 50 ohm loads take its whole
* current. Benches of the prescaler alone use this subcircuit too.
.subckt weytone_prescaler vccd gnd inp inn idiv en divp divn
xpre vccd gnd inp inn idiv en divp divn halfp halfn colp coln prescaler
xl8p halfp vccd ind_q15 l={l8_half}
xl8n halfn vccd ind_q15 l={l8_half}
xl9p colp vccd ind_q15 l={l9_choke}
xl9n coln vccd ind_q15 l={l9_choke}
.ends weytone_prescaler

* Every other bench carries only the prescaler's input stage, the output's next stage,
* to save the divider's run time.
.subckt weytone_open vcc vccd gnd vtune iref en outp outn b1p b1n r1p r1n e1p e1n
xvco vcc gnd vtune iref en outp outn idiv b1p b1n r1p r1n e1p e1n weytone_vco
xpre vccd gnd outp outn idiv en clkp clkn divbias prescaler_input
.ends weytone_open

.subckt weytone_vco vcc gnd vtune iref en outp outn idiv b1p b1n r1p r1n e1p e1n

xbias vcc gnd iref en vb1 vb2 vvar vvar_mid vvar_low vbf vbc en_core en_buf idiv bias
xcore vcc gnd vtune vb1 vb2 vvar vvar_mid vvar_low en_core b1p b1n e1p e1n tail l2p l2n c2p c2n tapp tapn l3mid core
xbuf vcc gnd tapp tapn vbf vbc en_buf outp outn colp coln buffer

* resonator: L3 base, L1 emitter to tail, L2 line to varactor. The L3 pair meets
* behind a resistor to vb1 in the core, which damps the common mode only.
xl3p r1p l3mid ind_q15 l={l3_base}
xl3n r1n l3mid ind_q15 l={l3_base}
xl1p e1p tail ind_q15 l={l1_tail}
xl1n e1n tail ind_q15 l={l1_tail}
xl2p e1p l2p ind_q15 l={l2_line}
xl2n e1n l2n ind_q15 l={l2_line}

* cascode load and tap, kept near 15 pH against a T2 collector resonance
xl4p c2p tapp ind_q15 l={l4_tap}
xl4n c2n tapn ind_q15 l={l4_tap}
xl5p tapp vcc ind_q15 l={l5_tap}
xl5n tapn vcc ind_q15 l={l5_tap}

* buffer collector loads, also the output match with the series DC block
xl7p colp vcc ind_q15 l={l7_load}
xl7n coln vcc ind_q15 l={l7_load}

.ends weytone_vco
