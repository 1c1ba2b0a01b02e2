v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vccd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=idiv}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=en}
C {opin.sym} -400 -480 0 0 {name=p7 lab=clkp}
C {opin.sym} -400 -460 0 0 {name=p8 lab=clkn}
T {bias line, vccd referenced, live with en low} -400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RBL w=1u l=5.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=vccd}
C {lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=idiv}
T {the 100 uA iref copy drops 0.157 V} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=CBL model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=l3 sig_type=std_logic lab=vccd}
C {lab_pin.sym} 300 -270 0 1 {name=l4 sig_type=std_logic lab=idiv}
T {holds the line to vccd} 340 -350 0 0 0.2 0.2 {}
C {capa.sym} 600 -300 0 0 {name=CWL m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 600 -330 0 1 {name=l5 sig_type=std_logic lab=idiv}
C {lab_pin.sym} 600 -270 0 1 {name=l6 sig_type=std_logic lab=gnd}
T {wire estimate} 640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CINP model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l8 sig_type=std_logic lab=basep}
T {AC coupling, about 24 fF, as much as the 10 fF input allows} 40 -50 0 0 0.2 0.2 {}
C {capa.sym} 200 0 0 0 {name=CWIP m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 -30 0 1 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 30 0 1 {name=l10 sig_type=std_logic lab=gnd}
T {plate and wire to the output} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RBP w=0.5u l=5.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l11 sig_type=std_logic lab=idiv}
C {lab_pin.sym} 400 30 0 1 {name=l12 sig_type=std_logic lab=basep}
T {base feed, 3 kohm} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=vccd}
C {lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=basep}
C {lab_pin.sym} 720 30 0 1 {name=l15 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {follower, Nx=2 at 1.2 mA to drive the Nx=2 rf pair} 740 -50 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=CWCP m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 900 -30 0 1 {name=l17 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 900 30 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {wire estimate} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RLP w=2u l=13.10u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l19 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1100 30 0 1 {name=l20 sig_type=std_logic lab=slp}
T {follower load, 1.7 kohm for 1.2 mA} 1140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MSLP l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 sig_type=std_logic lab=slp}
C {lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 30 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1420 0 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {load switch} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CINN model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 430 0 1 {name=l26 sig_type=std_logic lab=basen}
T {AC coupling} 40 350 0 0 0.2 0.2 {}
C {capa.sym} 200 400 0 0 {name=CWIN m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 370 0 1 {name=l27 sig_type=std_logic lab=inn}
C {lab_pin.sym} 200 430 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {plate and wire to the output} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RBN w=0.5u l=5.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 1 {name=l29 sig_type=std_logic lab=idiv}
C {lab_pin.sym} 400 430 0 1 {name=l30 sig_type=std_logic lab=basen}
T {base feed} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 400 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 370 0 1 {name=l31 sig_type=std_logic lab=vccd}
C {lab_pin.sym} 680 400 0 0 {name=l32 sig_type=std_logic lab=basen}
C {lab_pin.sym} 720 430 0 1 {name=l33 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 720 400 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {follower} 740 350 0 0 0.2 0.2 {}
C {capa.sym} 900 400 0 0 {name=CWCN m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 900 370 0 1 {name=l35 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 900 430 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {wire estimate} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=RLN w=2u l=13.10u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 370 0 1 {name=l37 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1100 430 0 1 {name=l38 sig_type=std_logic lab=sln}
T {follower load} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MSLN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l39 sig_type=std_logic lab=sln}
C {lab_pin.sym} 1380 400 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 430 0 1 {name=l41 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1420 400 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {load switch} 1440 350 0 0 0.2 0.2 {}
