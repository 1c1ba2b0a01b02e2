v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vccd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=rfp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=rfn}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=en}
C {opin.sym} -400 -500 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -480 0 0 {name=p7 lab=outn}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=bias}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QRP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ma}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {rf pair, Nx=1 at 0.7 mA a side, the least input load on the followers} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QRN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=mb}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {rf pair} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MTT l=0.45u w=36u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 30 0 1 {name=l11 sig_type=std_logic lab=ct}
C {lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {top switch, twice the width of the tail switch, with en low the source floats down to its base and stays under 1.6 V} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QST model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=ct}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=et}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {tail, 1.4 mA, nearest the start threshold at slow_hot} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RET w=3.98u l=1.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 sig_type=std_logic lab=et}
C {lab_pin.sym} 1500 30 0 1 {name=l18 sig_type=std_logic lab=st}
T {degeneration} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MST l=0.45u w=10.9u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l19 sig_type=std_logic lab=st}
C {lab_pin.sym} 1780 0 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 30 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1820 0 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {tail switch} 1840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QAP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 300 0 0 {name=l24 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=ma}
C {lab_pin.sym} 20 300 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {latching half, Nx=1, least capacitance on the tank} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=QAN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 270 0 1 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 300 0 0 {name=l28 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 330 0 1 {name=l29 sig_type=std_logic lab=ma}
C {lab_pin.sym} 320 300 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {latching half} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=QBP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 270 0 1 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 300 0 0 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 330 0 1 {name=l33 sig_type=std_logic lab=mb}
C {lab_pin.sym} 620 300 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {inverting half} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 300 0 0 {name=QBN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 270 0 1 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 300 0 0 {name=l36 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 330 0 1 {name=l37 sig_type=std_logic lab=mb}
C {lab_pin.sym} 920 300 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {inverting half} 940 250 0 0 0.2 0.2 {}
T {L8 from outp and outn to vccd, outside the layout, tunes the outputs to f/2} 0 520 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=CWP m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 0 570 0 1 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 630 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {wire estimate} 40 550 0 0 0.2 0.2 {}
C {capa.sym} 300 600 0 0 {name=CWN m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 300 570 0 1 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 630 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {wire estimate} 340 550 0 0 0.2 0.2 {}
