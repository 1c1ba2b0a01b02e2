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
C {opin.sym} -400 -440 0 0 {name=p9 lab=bias}
T {bias, live with en low: the idiv sink is mirrored into QD, and MNH copies its base level onto the bias line} -400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RBL w=2u l=3.07u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=vccd}
C {lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=line}
T {feeds the line, 0.16 V below vccd at 0.35 mA} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=CBL model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=l3 sig_type=std_logic lab=vccd}
C {lab_pin.sym} 300 -270 0 1 {name=l4 sig_type=std_logic lab=line}
T {holds the line to vccd} 340 -350 0 0 0.2 0.2 {}
C {capa.sym} 600 -300 0 0 {name=CWL m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 600 -330 0 1 {name=l5 sig_type=std_logic lab=line}
C {lab_pin.sym} 600 -270 0 1 {name=l6 sig_type=std_logic lab=gnd}
T {wire estimate} 640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MPD l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l7 sig_type=std_logic lab=line}
C {lab_pin.sym} 880 -300 0 0 {name=l8 sig_type=std_logic lab=idiv}
C {lab_pin.sym} 920 -270 0 1 {name=l9 sig_type=std_logic lab=idiv}
C {lab_pin.sym} 920 -300 0 1 {name=l10 sig_type=std_logic lab=line}
T {diode for the 100 uA iref copy, long for matching} 940 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MPO l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l11 sig_type=std_logic lab=line}
C {lab_pin.sym} 1180 -300 0 0 {name=l12 sig_type=std_logic lab=idiv}
C {lab_pin.sym} 1220 -270 0 1 {name=l13 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 -300 0 1 {name=l14 sig_type=std_logic lab=line}
T {copy, 2x, 0.2 mA into QD} 1240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=CREF model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l15 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1500 -270 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {0.5 pF, dominant pole of the QD and MNH loop} 1540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RQD w=0.5u l=6.54u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l17 sig_type=std_logic lab=ref}
C {lab_pin.sym} 0 -70 0 1 {name=l18 sig_type=std_logic lab=cqd}
T {3.5 kohm keeps QD under 1.6 V Vce} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -100 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -130 0 1 {name=l19 sig_type=std_logic lab=cqd}
C {lab_pin.sym} 280 -100 0 0 {name=l20 sig_type=std_logic lab=bias}
C {lab_pin.sym} 320 -70 0 1 {name=l21 sig_type=std_logic lab=ed}
C {lab_pin.sym} 320 -100 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {reference, Nx=1 at 0.2 mA} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RD w=0.5u l=2.32u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l23 sig_type=std_logic lab=ed}
C {lab_pin.sym} 600 -70 0 1 {name=l24 sig_type=std_logic lab=sd}
T {degeneration, 0.27 V at 0.2 mA} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=MSD l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l25 sig_type=std_logic lab=sd}
C {lab_pin.sym} 880 -100 0 0 {name=l26 sig_type=std_logic lab=vccd}
C {lab_pin.sym} 920 -70 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 -100 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {always on, matches the tails' en switches} 940 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MNH l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l29 sig_type=std_logic lab=line}
C {lab_pin.sym} 1180 -100 0 0 {name=l30 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 -70 0 1 {name=l31 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 -100 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {follower, carries the tails' base current} 1240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=RPD w=0.5u l=48.37u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -130 0 1 {name=l33 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1500 -70 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {25 kohm keeps MNH on with en low} 1540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=CBB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 1 {name=l35 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1800 -70 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {decouples the bias line} 1840 -150 0 0 0.2 0.2 {}
T {every tail and follower load below takes 2 um of degeneration width and 8 um of switch width per mA} -400 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CINP model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l37 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 130 0 1 {name=l38 sig_type=std_logic lab=basep}
T {AC coupling, about 30 fF, as much as the 10 fF input allows at wcs} 40 50 0 0 0.2 0.2 {}
C {capa.sym} 300 100 0 0 {name=CWIP m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 70 0 1 {name=l39 sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 130 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {plate and wire to the output} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RBP w=0.5u l=5.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 1 {name=l41 sig_type=std_logic lab=line}
C {lab_pin.sym} 600 130 0 1 {name=l42 sig_type=std_logic lab=basep}
T {base feed, 3 kohm} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 100 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 70 0 1 {name=l43 sig_type=std_logic lab=vccd}
C {lab_pin.sym} 880 100 0 0 {name=l44 sig_type=std_logic lab=basep}
C {lab_pin.sym} 920 130 0 1 {name=l45 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 920 100 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {follower, Nx=2 at 1.25 mA to drive the rf pair at 115 GHz, slow_hot} 940 50 0 0 0.2 0.2 {}
C {capa.sym} 1200 100 0 0 {name=CWCP m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1200 70 0 1 {name=l47 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1200 130 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {wire estimate} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RCLP w=1.47u l=3.08u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l49 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 0 330 0 1 {name=l50 sig_type=std_logic lab=rlp}
T {860 ohm takes 0.75 V, under 1.6 V Vce at fast_hot} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MTLP l=0.45u w=14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l51 sig_type=std_logic lab=rlp}
C {lab_pin.sym} 280 300 0 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 330 0 1 {name=l53 sig_type=std_logic lab=clp}
C {lab_pin.sym} 320 300 0 1 {name=l54 sig_type=std_logic lab=gnd}
T {top switch, twice the width of the tail switch, with en low the source floats down to its base and stays under 1.6 V} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=QSLP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 270 0 1 {name=l55 sig_type=std_logic lab=clp}
C {lab_pin.sym} 580 300 0 0 {name=l56 sig_type=std_logic lab=bias}
C {lab_pin.sym} 620 330 0 1 {name=l57 sig_type=std_logic lab=elp}
C {lab_pin.sym} 620 300 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {follower load, 1.25 mA} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RELP w=3.29u l=1.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 1 {name=l59 sig_type=std_logic lab=elp}
C {lab_pin.sym} 900 330 0 1 {name=l60 sig_type=std_logic lab=slp}
T {degeneration} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MSLP l=0.45u w=10.3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l61 sig_type=std_logic lab=slp}
C {lab_pin.sym} 1180 300 0 0 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 330 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 300 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {load switch} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CINN model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l65 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 630 0 1 {name=l66 sig_type=std_logic lab=basen}
T {AC coupling} 40 550 0 0 0.2 0.2 {}
C {capa.sym} 300 600 0 0 {name=CWIN m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 570 0 1 {name=l67 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 630 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {plate and wire to the output} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RBN w=0.5u l=5.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l69 sig_type=std_logic lab=line}
C {lab_pin.sym} 600 630 0 1 {name=l70 sig_type=std_logic lab=basen}
T {base feed} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 570 0 1 {name=l71 sig_type=std_logic lab=vccd}
C {lab_pin.sym} 880 600 0 0 {name=l72 sig_type=std_logic lab=basen}
C {lab_pin.sym} 920 630 0 1 {name=l73 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 920 600 0 1 {name=l74 sig_type=std_logic lab=gnd}
T {follower} 940 550 0 0 0.2 0.2 {}
C {capa.sym} 1200 600 0 0 {name=CWCN m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1200 570 0 1 {name=l75 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1200 630 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {wire estimate} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RCLN w=1.47u l=3.08u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l77 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 0 830 0 1 {name=l78 sig_type=std_logic lab=rln}
T {drops 0.75 V} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MTLN l=0.45u w=14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l79 sig_type=std_logic lab=rln}
C {lab_pin.sym} 280 800 0 0 {name=l80 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 830 0 1 {name=l81 sig_type=std_logic lab=cln}
C {lab_pin.sym} 320 800 0 1 {name=l82 sig_type=std_logic lab=gnd}
T {top switch} 340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=QSLN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 770 0 1 {name=l83 sig_type=std_logic lab=cln}
C {lab_pin.sym} 580 800 0 0 {name=l84 sig_type=std_logic lab=bias}
C {lab_pin.sym} 620 830 0 1 {name=l85 sig_type=std_logic lab=eln}
C {lab_pin.sym} 620 800 0 1 {name=l86 sig_type=std_logic lab=gnd}
T {follower load} 640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RELN w=3.29u l=1.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 1 {name=l87 sig_type=std_logic lab=eln}
C {lab_pin.sym} 900 830 0 1 {name=l88 sig_type=std_logic lab=sln}
T {degeneration} 940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MSLN l=0.45u w=10.3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l89 sig_type=std_logic lab=sln}
C {lab_pin.sym} 1180 800 0 0 {name=l90 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 830 0 1 {name=l91 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 800 0 1 {name=l92 sig_type=std_logic lab=gnd}
T {load switch} 1240 750 0 0 0.2 0.2 {}
