* Weytone 122 GHz VCO macro, top level

.subckt weytone vcc gnd vtune iref en outp outn
xvco vcc gnd vtune iref en outp outn b1p b1n b1p b1n weytone_open
.ends weytone

* The macro with its base loop brought out: core bases at b1p/b1n, the L3 ends at
* r1p/r1n. The loop and start-up benches reach the tank through these ports.
.subckt weytone_open vcc gnd vtune iref en outp outn b1p b1n r1p r1n

xbias vcc gnd iref en vb1 vb2 vvar vbf vbc en_core en_buf bias
xcore vcc gnd vtune vb1 vb2 vvar en_core b1p b1n e1p e1n tail l2p l2n c2p c2n tapp tapn core
xbuf vcc gnd tapp tapn vbf vbc en_buf outp outn colp coln buffer

* resonator: L3 base, L1 emitter to tail, L2 line to varactor
xl3p r1p vb1 ind_q15 l=29.5p
xl3n r1n vb1 ind_q15 l=29.5p
xl1p e1p tail ind_q15 l=75p
xl1n e1n tail ind_q15 l=75p
xl2p e1p l2p ind_q15 l=20p
xl2n e1n l2n ind_q15 l=20p

* cascode load and tap, kept near 15 pH against a T2 collector resonance
xl4p c2p tapp ind_q15 l=5p
xl4n c2n tapn ind_q15 l=5p
xl5p tapp vcc ind_q15 l=15p
xl5n tapn vcc ind_q15 l=15p

* buffer collector loads, also the output match with the series DC block
xl7p colp vcc ind_q15 l=70p
xl7n coln vcc ind_q15 l=70p

.ends weytone_open
