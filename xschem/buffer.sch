v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=vbf}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=vbc}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=en_buf}
C {opin.sym} -400 -460 0 0 {name=p8 lab=outp}
C {opin.sym} -400 -440 0 0 {name=p9 lab=outn}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=colp}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=coln}
T {L7 from colp and coln to vcc, outside the layout} -400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=CINP model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -470 0 1 {name=l2 sig_type=std_logic lab=bfp}
T {AC coupling, small load on the tap} 40 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=RBFP w=0.5u l=1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -530 0 1 {name=l3 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 200 -470 0 1 {name=l4 sig_type=std_logic lab=bfp}
T {bias, damps the follower input} 240 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -500 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -530 0 1 {name=l5 sig_type=std_logic lab=cfp}
C {lab_pin.sym} 380 -500 0 0 {name=l6 sig_type=std_logic lab=bfp}
C {lab_pin.sym} 420 -470 0 1 {name=l7 sig_type=std_logic lab=efp}
C {lab_pin.sym} 420 -500 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {follower, 2.2 mA; Nx=1 loses 2 dB at slow_hot} 460 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -500 0 0 {name=RCFP w=5u l=4.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -530 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 600 -470 0 1 {name=l10 sig_type=std_logic lab=cfp}
T {drops vcc rise off the follower, 0.54 V} 640 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -500 0 0 {name=CBP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -530 0 1 {name=l11 sig_type=std_logic lab=cfp}
C {lab_pin.sym} 800 -470 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {Cb, collector decoupling} 840 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RDP w=12u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l13 sig_type=std_logic lab=efp}
C {lab_pin.sym} 0 -170 0 1 {name=l14 sig_type=std_logic lab=b1p}
T {damping, 17 ohm; more costs gain at slow_hot} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=REFP w=1u l=2.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=l15 sig_type=std_logic lab=efp}
C {lab_pin.sym} 200 -170 0 1 {name=l16 sig_type=std_logic lab=sfp}
T {follower load, 2.2 mA} 240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MSFP l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 sig_type=std_logic lab=sfp}
C {lab_pin.sym} 380 -200 0 0 {name=l18 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 420 -170 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 -200 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {load switch} 460 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 -230 0 1 {name=l21 sig_type=std_logic lab=e2p}
C {lab_pin.sym} 580 -200 0 0 {name=l22 sig_type=std_logic lab=b1p}
C {lab_pin.sym} 620 -170 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -200 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {pair, 4 mA; Nx=2 loses 0.4 dB at slow_hot} 660 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 820 -230 0 1 {name=l25 sig_type=std_logic lab=colp}
C {lab_pin.sym} 780 -200 0 0 {name=l26 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 820 -170 0 1 {name=l27 sig_type=std_logic lab=e2p}
C {lab_pin.sym} 820 -200 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {cascode, 4 mA} 860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=CSP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=l29 sig_type=std_logic lab=colp}
C {lab_pin.sym} 1000 -170 0 1 {name=l30 sig_type=std_logic lab=outp}
T {DC block and match with L7} 1040 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RSHP w=1u l=2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 -170 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {loss below the band for mu} 1240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -500 0 0 {name=CINN model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -530 0 1 {name=l45 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1400 -470 0 1 {name=l46 sig_type=std_logic lab=bfn}
T {AC coupling, small load on the tap} 1440 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -500 0 0 {name=RBFN w=0.5u l=1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -530 0 1 {name=l47 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1600 -470 0 1 {name=l48 sig_type=std_logic lab=bfn}
T {bias, damps the follower input} 1640 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 -500 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1820 -530 0 1 {name=l49 sig_type=std_logic lab=cfn}
C {lab_pin.sym} 1780 -500 0 0 {name=l50 sig_type=std_logic lab=bfn}
C {lab_pin.sym} 1820 -470 0 1 {name=l51 sig_type=std_logic lab=efn}
C {lab_pin.sym} 1820 -500 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {follower, 2.2 mA; Nx=1 loses 2 dB at slow_hot} 1860 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -500 0 0 {name=RCFN w=5u l=4.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -530 0 1 {name=l53 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2000 -470 0 1 {name=l54 sig_type=std_logic lab=cfn}
T {drops vcc rise off the follower, 0.54 V} 2040 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -500 0 0 {name=CBN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -530 0 1 {name=l55 sig_type=std_logic lab=cfn}
C {lab_pin.sym} 2200 -470 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {Cb, collector decoupling} 2240 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=RDN w=12u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -230 0 1 {name=l57 sig_type=std_logic lab=efn}
C {lab_pin.sym} 1400 -170 0 1 {name=l58 sig_type=std_logic lab=b1n}
T {damping, 17 ohm; more costs gain at slow_hot} 1440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=REFN w=1u l=2.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -230 0 1 {name=l59 sig_type=std_logic lab=efn}
C {lab_pin.sym} 1600 -170 0 1 {name=l60 sig_type=std_logic lab=sfn}
T {follower load, 2.2 mA} 1640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -200 0 0 {name=MSFN l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l61 sig_type=std_logic lab=sfn}
C {lab_pin.sym} 1780 -200 0 0 {name=l62 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 1820 -170 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1820 -200 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {load switch} 1860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -200 0 0 {name=Q1N model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2020 -230 0 1 {name=l65 sig_type=std_logic lab=e2n}
C {lab_pin.sym} 1980 -200 0 0 {name=l66 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 2020 -170 0 1 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 -200 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {pair, 4 mA; Nx=2 loses 0.4 dB at slow_hot} 2060 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 -200 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2220 -230 0 1 {name=l69 sig_type=std_logic lab=coln}
C {lab_pin.sym} 2180 -200 0 0 {name=l70 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2220 -170 0 1 {name=l71 sig_type=std_logic lab=e2n}
C {lab_pin.sym} 2220 -200 0 1 {name=l72 sig_type=std_logic lab=gnd}
T {cascode, 4 mA} 2260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -200 0 0 {name=CSN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -230 0 1 {name=l73 sig_type=std_logic lab=coln}
C {lab_pin.sym} 2400 -170 0 1 {name=l74 sig_type=std_logic lab=outn}
T {DC block and match with L7} 2440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 -200 0 0 {name=RSHN w=1u l=2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -230 0 1 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2600 -170 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {loss below the band for mu} 2640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RT w=4.2u l=1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l89 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 330 0 1 {name=l90 sig_type=std_logic lab=st}
T {tail, 8.1 mA} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MST l=0.45u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l91 sig_type=std_logic lab=st}
C {lab_pin.sym} 180 300 0 0 {name=l92 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 220 330 0 1 {name=l93 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 220 300 0 1 {name=l94 sig_type=std_logic lab=gnd}
T {tail switch} 260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CVBC model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l95 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 400 330 0 1 {name=l96 sig_type=std_logic lab=gnd}
T {cascode base decoupling} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CVBF model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l97 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 600 330 0 1 {name=l98 sig_type=std_logic lab=gnd}
T {follower bias decoupling} 640 250 0 0 0.2 0.2 {}
