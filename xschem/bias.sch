v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=gnd}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=en}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vb1}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vb2}
C {opin.sym} -400 -280 0 0 {name=p7 lab=vvar}
C {opin.sym} -460 -280 0 0 {name=p13 lab=vvar_mid}
C {opin.sym} -520 -280 0 0 {name=p14 lab=vvar_low}
C {opin.sym} -400 -260 0 0 {name=p8 lab=vbf}
C {opin.sym} -400 -240 0 0 {name=p9 lab=vbc}
C {opin.sym} -400 -220 0 0 {name=p10 lab=en_core}
C {opin.sym} -400 -200 0 0 {name=p11 lab=en_buf}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=idiv}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {iref diode, long L} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=2u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vb1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=gnd}
T {vb1 pull-down, 4x} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=ref2}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=gnd}
T {vb2 reference, 1x} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN3 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=reff}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=gnd}
T {vbf reference, 1x} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN4 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=refc}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=gnd}
T {vbc reference, 1x} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN5 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=mirp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=gnd}
T {pmos mirror feed, 1x} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP0 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=mirp}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=mirp}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vcc}
T {wide for headroom} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=ref1}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=mirp}
C {lab_pin.sym} 2120 -30 0 1 {name=l31 lab=vcc}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vcc}
T {vb1 stack, 1x} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MP2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l33 lab=vmul}
C {lab_pin.sym} 2380 0 0 0 {name=l34 lab=mirp}
C {lab_pin.sym} 2420 -30 0 1 {name=l35 lab=vcc}
C {lab_pin.sym} 2420 0 0 1 {name=l36 lab=vcc}
T {vvar stack, 1x} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=ref1}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=ref1}
C {lab_pin.sym} 20 330 0 1 {name=l39 lab=mid1}
C {lab_pin.sym} 20 300 0 1 {name=l40 lab=gnd}
T {level shift, 100 uA} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RVB1 w=1e-6 l=32.95e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 1 {name=l41 lab=mid1}
C {lab_pin.sym} 300 330 0 1 {name=l42 lab=low1}
T {trims vb1} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 270 0 1 {name=l43 lab=low1}
C {lab_pin.sym} 580 300 0 0 {name=l44 lab=low1}
C {lab_pin.sym} 620 330 0 1 {name=l45 lab=gnd}
C {lab_pin.sym} 620 300 0 1 {name=l46 lab=gnd}
T {tracks core Vbe} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 300 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 920 270 0 1 {name=l47 lab=col1}
C {lab_pin.sym} 880 300 0 0 {name=l48 lab=ref1}
C {lab_pin.sym} 920 330 0 1 {name=l49 lab=vb1}
C {lab_pin.sym} 920 300 0 1 {name=l50 lab=gnd}
T {4x density of QR1} 940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RC1 w=2e-6 l=12.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 1 {name=l51 lab=vcc}
C {lab_pin.sym} 1200 330 0 1 {name=l52 lab=col1}
T {keeps QF1 Vce below 1.6 V} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MR2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l61 lab=ref2}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=ref2}
C {lab_pin.sym} 320 570 0 1 {name=l63 lab=top2}
C {lab_pin.sym} 320 600 0 1 {name=l64 lab=top2}
T {level shift, 100 uA} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MF2 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 880 600 0 0 {name=l68 lab=ref2}
C {lab_pin.sym} 920 570 0 1 {name=l69 lab=vb2}
C {lab_pin.sym} 920 600 0 1 {name=l70 lab=vb2}
T {7x density of MR2} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MRF l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l73 lab=reff}
C {lab_pin.sym} 1480 600 0 0 {name=l74 lab=reff}
C {lab_pin.sym} 1520 570 0 1 {name=l75 lab=topf}
C {lab_pin.sym} 1520 600 0 1 {name=l76 lab=topf}
T {level shift, 100 uA} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MFF l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 2080 600 0 0 {name=l80 lab=reff}
C {lab_pin.sym} 2120 570 0 1 {name=l81 lab=vbf}
C {lab_pin.sym} 2120 600 0 1 {name=l82 lab=vbf}
T {2x density of MRF} 2140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 600 0 0 {name=MRC l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 630 0 1 {name=l85 lab=refc}
C {lab_pin.sym} 2680 600 0 0 {name=l86 lab=refc}
C {lab_pin.sym} 2720 570 0 1 {name=l87 lab=topc}
C {lab_pin.sym} 2720 600 0 1 {name=l88 lab=topc}
T {level shift, 100 uA} 2740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=RUC w=2e-6 l=11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 570 0 1 {name=l89 lab=vcc}
C {lab_pin.sym} 3000 630 0 1 {name=l90 lab=vbc}
T {0.37 mA pull-up at tt} 3040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 600 0 0 {name=MFC l=0.5u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 630 0 1 {name=l91 lab=gnd}
C {lab_pin.sym} 3280 600 0 0 {name=l92 lab=refc}
C {lab_pin.sym} 3320 570 0 1 {name=l93 lab=vbc}
C {lab_pin.sym} 3320 600 0 1 {name=l94 lab=vbc}
T {4x density of MRC} 3340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNE1 l=0.45u w=36u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l95 lab=enable1}
C {lab_pin.sym} -20 900 0 0 {name=l96 lab=en}
C {lab_pin.sym} 20 930 0 1 {name=l97 lab=gnd}
C {lab_pin.sym} 20 900 0 1 {name=l98 lab=gnd}
T {sized for the 1 kohm source} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=MPE1 l=0.4u w=90u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l99 lab=enable1}
C {lab_pin.sym} 280 900 0 0 {name=l100 lab=en}
C {lab_pin.sym} 320 870 0 1 {name=l101 lab=vcc}
C {lab_pin.sym} 320 900 0 1 {name=l102 lab=vcc}
T {sized for the 1 kohm source} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MNEC l=0.45u w=41u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l103 lab=en_core}
C {lab_pin.sym} 580 900 0 0 {name=l104 lab=enable1}
C {lab_pin.sym} 620 930 0 1 {name=l105 lab=gnd}
C {lab_pin.sym} 620 900 0 1 {name=l106 lab=gnd}
T {drives the 0.5 pF switch gate} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 900 0 0 {name=MPEC l=0.4u w=82u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l107 lab=en_core}
C {lab_pin.sym} 880 900 0 0 {name=l108 lab=enable1}
C {lab_pin.sym} 920 870 0 1 {name=l109 lab=vcc}
C {lab_pin.sym} 920 900 0 1 {name=l110 lab=vcc}
T {drives the 0.5 pF switch gate} 940 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MNEB l=0.45u w=41u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l111 lab=en_buf}
C {lab_pin.sym} 1180 900 0 0 {name=l112 lab=enable1}
C {lab_pin.sym} 1220 930 0 1 {name=l113 lab=gnd}
C {lab_pin.sym} 1220 900 0 1 {name=l114 lab=gnd}
T {drives the 0.5 pF switch gate} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 900 0 0 {name=MPEB l=0.4u w=82u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l115 lab=en_buf}
C {lab_pin.sym} 1480 900 0 0 {name=l116 lab=enable1}
C {lab_pin.sym} 1520 870 0 1 {name=l117 lab=vcc}
C {lab_pin.sym} 1520 900 0 1 {name=l118 lab=vcc}
T {drives the 0.5 pF switch gate} 1540 940 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=C1 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 0 1170 0 1 {name=l119 lab=vb1}
C {lab_pin.sym} 0 1230 0 1 {name=l120 lab=gnd}
T {wire estimate} 40 1240 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=C2 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 300 1170 0 1 {name=l121 lab=vb2}
C {lab_pin.sym} 300 1230 0 1 {name=l122 lab=gnd}
T {wire estimate} 340 1240 0 0 0.2 0.2 {}
C {capa.sym} 600 1200 0 0 {name=C3 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 600 1170 0 1 {name=l123 lab=vvar}
C {lab_pin.sym} 600 1230 0 1 {name=l124 lab=gnd}
T {wire estimate} 640 1240 0 0 0.2 0.2 {}
C {capa.sym} 900 1200 0 0 {name=C4 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 900 1170 0 1 {name=l125 lab=vbf}
C {lab_pin.sym} 900 1230 0 1 {name=l126 lab=gnd}
T {wire estimate} 940 1240 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=C5 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1200 1170 0 1 {name=l127 lab=vbc}
C {lab_pin.sym} 1200 1230 0 1 {name=l128 lab=gnd}
T {wire estimate} 1240 1240 0 0 0.2 0.2 {}
C {capa.sym} 1500 1200 0 0 {name=C6 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} 1500 1170 0 1 {name=l129 lab=en_core}
C {lab_pin.sym} 1500 1230 0 1 {name=l130 lab=gnd}
T {wire estimate} 1540 1240 0 0 0.2 0.2 {}
C {capa.sym} 1800 1200 0 0 {name=C7 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} 1800 1170 0 1 {name=l131 lab=en_buf}
C {lab_pin.sym} 1800 1230 0 1 {name=l132 lab=gnd}
T {wire estimate} 1840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RVT w=1e-6 l=10.3e-6 body=gnd b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l133 lab=vmul}
C {lab_pin.sym} 0 1530 0 1 {name=l134 lab=tap_mid}
T {sets vvar, 1.4 Vbe with RVT2} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1500 0 0 {name=RVB w=1e-6 l=3.6e-6 body=gnd b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 300 1470 0 1 {name=l135 lab=vbv}
C {lab_pin.sym} 300 1530 0 1 {name=l136 lab=tap_low}
T {tap 0.4 V below vmul} 340 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=QV Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l137 lab=vmul}
C {lab_pin.sym} 580 1500 0 0 {name=l138 lab=vbv}
C {lab_pin.sym} 620 1530 0 1 {name=l139 lab=gnd}
C {lab_pin.sym} 620 1500 0 1 {name=l140 lab=gnd}
T {about -1.4 mV/K, no rppd term} 640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1500 0 0 {name=RVF w=0.5e-6 l=200e-6 body=gnd b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 900 1470 0 1 {name=l141 lab=vmul}
C {lab_pin.sym} 900 1530 0 1 {name=l142 lab=vvar}
T {100 kohm filter} 940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CVF1 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l143 lab=vvar}
C {lab_pin.sym} 1200 1530 0 1 {name=l144 lab=gnd}
T {with its seven twins, 0.17 nF} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1500 0 0 {name=CVF2 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 1 {name=l145 lab=vvar}
C {lab_pin.sym} 1500 1530 0 1 {name=l146 lab=gnd}
T {with its seven twins, 0.17 nF} 1540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1500 0 0 {name=CVF3 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 1 {name=l147 lab=vvar}
C {lab_pin.sym} 1800 1530 0 1 {name=l148 lab=gnd}
T {with its seven twins, 0.17 nF} 1840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1500 0 0 {name=CVF4 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 1 {name=l149 lab=vvar}
C {lab_pin.sym} 2100 1530 0 1 {name=l150 lab=gnd}
T {with its seven twins, 0.17 nF} 2140 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1500 0 0 {name=CVF5 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 1 {name=l151 lab=vvar}
C {lab_pin.sym} 2400 1530 0 1 {name=l152 lab=gnd}
T {with its seven twins, 0.17 nF} 2440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MP3 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l153 lab=vcc}
C {lab_pin.sym} -20 1800 0 0 {name=l154 lab=mirp}
C {lab_pin.sym} 20 1830 0 1 {name=l155 lab=top2}
C {lab_pin.sym} 20 1800 0 1 {name=l156 lab=vcc}
T {200 uA, half to MR2} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1800 0 0 {name=QR3 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l157 lab=top2}
C {lab_pin.sym} 280 1800 0 0 {name=l158 lab=top2}
C {lab_pin.sym} 320 1830 0 1 {name=l159 lab=low2}
C {lab_pin.sym} 320 1800 0 1 {name=l160 lab=gnd}
T {matches T2 Vbe drift} 340 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RX2 w=1e-6 l=26e-6 body=gnd b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 600 1770 0 1 {name=l161 lab=low2}
C {lab_pin.sym} 600 1830 0 1 {name=l162 lab=vb1}
T {T1 collector-base 0.39 V at tt} 640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1800 0 0 {name=MP4 l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l163 lab=vcc}
C {lab_pin.sym} 880 1800 0 0 {name=l164 lab=mirp}
C {lab_pin.sym} 920 1830 0 1 {name=l165 lab=vb2}
C {lab_pin.sym} 920 1800 0 1 {name=l166 lab=vcc}
T {400 uA pull-up} 940 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=MP5 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l167 lab=vcc}
C {lab_pin.sym} 1180 1800 0 0 {name=l168 lab=mirp}
C {lab_pin.sym} 1220 1830 0 1 {name=l169 lab=topf}
C {lab_pin.sym} 1220 1800 0 1 {name=l170 lab=vcc}
T {200 uA, half to MRF} 1240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1800 0 0 {name=QB1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l171 lab=topf}
C {lab_pin.sym} 1480 1800 0 0 {name=l172 lab=topf}
C {lab_pin.sym} 1520 1830 0 1 {name=l173 lab=midf}
C {lab_pin.sym} 1520 1800 0 1 {name=l174 lab=gnd}
T {follower Vbe} 1540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=RRF w=1e-6 l=29e-6 body=gnd b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 1 {name=l175 lab=midf}
C {lab_pin.sym} 1800 1830 0 1 {name=l176 lab=lowf}
T {buffer tail replica} 1840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1800 0 0 {name=QB2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l177 lab=lowf}
C {lab_pin.sym} 2080 1800 0 0 {name=l178 lab=lowf}
C {lab_pin.sym} 2120 1830 0 1 {name=l179 lab=gnd}
C {lab_pin.sym} 2120 1800 0 1 {name=l180 lab=gnd}
T {pair Vbe} 2140 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1800 0 0 {name=MP6 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l181 lab=vcc}
C {lab_pin.sym} 2380 1800 0 0 {name=l182 lab=mirp}
C {lab_pin.sym} 2420 1830 0 1 {name=l183 lab=vbf}
C {lab_pin.sym} 2420 1800 0 1 {name=l184 lab=vcc}
T {200 uA pull-up} 2440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 1800 0 0 {name=RDC1 w=1e-6 l=8e-6 body=gnd b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 2700 1770 0 1 {name=l185 lab=vcc}
C {lab_pin.sym} 2700 1830 0 1 {name=l186 lab=topc}
T {splits the buffer stack} 2740 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 1800 0 0 {name=RDC2 w=1e-6 l=8e-6 body=gnd b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 3000 1770 0 1 {name=l187 lab=topc}
C {lab_pin.sym} 3000 1830 0 1 {name=l188 lab=vbf}
T {equal to RDC1} 3040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=CX1 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 1 {name=l189 lab=ref2}
C {lab_pin.sym} 1200 2130 0 1 {name=l190 lab=vb1}
T {filters vb2 against vb1} 1240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2100 0 0 {name=CX2 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 2070 0 1 {name=l191 lab=ref2}
C {lab_pin.sym} 1500 2130 0 1 {name=l192 lab=vb1}
T {filters vb2 against vb1} 1540 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2100 0 0 {name=CX3 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 2070 0 1 {name=l193 lab=ref2}
C {lab_pin.sym} 1800 2130 0 1 {name=l194 lab=vb1}
T {filters vb2 against vb1} 1840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2100 0 0 {name=CX4 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 1 {name=l195 lab=ref2}
C {lab_pin.sym} 2100 2130 0 1 {name=l196 lab=vb1}
T {filters vb2 against vb1} 2140 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2100 0 0 {name=CX5 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 1 {name=l197 lab=ref2}
C {lab_pin.sym} 2400 2130 0 1 {name=l198 lab=vb1}
T {filters vb2 against vb1} 2440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=CVF6 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 1 {name=l199 lab=vvar}
C {lab_pin.sym} 1200 2430 0 1 {name=l200 lab=gnd}
T {with its seven twins, 0.17 nF} 1240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2400 0 0 {name=CVF7 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 1 {name=l201 lab=vvar}
C {lab_pin.sym} 1500 2430 0 1 {name=l202 lab=gnd}
T {with its seven twins, 0.17 nF} 1540 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2400 0 0 {name=CVF8 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 1 {name=l203 lab=vvar}
C {lab_pin.sym} 1800 2430 0 1 {name=l204 lab=gnd}
T {with its seven twins, 0.17 nF} 1840 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2400 0 0 {name=CQ1 w=115e-6 l=115e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 1 {name=l205 lab=vb1}
C {lab_pin.sym} 2100 2430 0 1 {name=l206 lab=gnd}
T {20 pF, damps vb1 after enable} 2140 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2400 0 0 {name=CQ2 w=115e-6 l=115e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 1 {name=l207 lab=vb2}
C {lab_pin.sym} 2400 2430 0 1 {name=l208 lab=gnd}
T {20 pF, damps vb2 after enable} 2440 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 2700 0 0 {name=CR1 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -300 2670 0 1 {name=l300 lab=ref1}
C {lab_pin.sym} -300 2730 0 1 {name=l301 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=CR2 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 2670 0 1 {name=l302 lab=ref1}
C {lab_pin.sym} 0 2730 0 1 {name=l303 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 300 2700 0 0 {name=CR3 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 2670 0 1 {name=l304 lab=ref1}
C {lab_pin.sym} 300 2730 0 1 {name=l305 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 2700 0 0 {name=CR4 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 2670 0 1 {name=l306 lab=ref1}
C {lab_pin.sym} 600 2730 0 1 {name=l307 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 900 2700 0 0 {name=CR5 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 2670 0 1 {name=l308 lab=ref1}
C {lab_pin.sym} 900 2730 0 1 {name=l309 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1200 2700 0 0 {name=CR6 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 1 {name=l310 lab=ref1}
C {lab_pin.sym} 1200 2730 0 1 {name=l311 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1500 2700 0 0 {name=CR7 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 2670 0 1 {name=l312 lab=ref1}
C {lab_pin.sym} 1500 2730 0 1 {name=l313 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1800 2700 0 0 {name=CR8 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 2670 0 1 {name=l314 lab=ref1}
C {lab_pin.sym} 1800 2730 0 1 {name=l315 lab=gnd}
T {0.17 nF in eight, filters the mirror's flicker noise on ref1 and so on vb1} -260 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2700 0 0 {name=MN6 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2670 0 1 {name=l316 lab=idiv}
C {lab_pin.sym} 2380 2700 0 0 {name=l317 lab=iref}
C {lab_pin.sym} 2420 2730 0 1 {name=l318 lab=gnd}
C {lab_pin.sym} 2420 2700 0 1 {name=l319 lab=gnd}
T {prescaler's iref copy, 1x, live} 2440 2740 0 0 0.2 0.2 {}
C {capa.sym} 2700 2700 0 0 {name=C8 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 2700 2670 0 1 {name=l320 lab=idiv}
C {lab_pin.sym} 2700 2730 0 1 {name=l321 lab=gnd}
T {wire estimate} 2740 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=RVT2 w=1e-6 l=6.7e-6 body=gnd b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 2970 0 1 {name=lx1 lab=tap_mid}
C {lab_pin.sym} 0 3030 0 1 {name=lx2 lab=vbv}
T {tap 0.2 V below vmul} 40 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 3000 0 0 {name=RVB2 w=1e-6 l=36.4e-6 body=gnd b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 300 2970 0 1 {name=lx5 lab=tap_low}
C {lab_pin.sym} 300 3030 0 1 {name=lx6 lab=gnd}
T {rest of the 40 um} 340 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 3000 0 0 {name=RVFM w=0.5e-6 l=200e-6 body=gnd b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 600 2970 0 1 {name=lx9 lab=tap_mid}
C {lab_pin.sym} 600 3030 0 1 {name=lx10 lab=vvar_mid}
T {100 kohm filter} 640 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 3000 0 0 {name=RVFL w=0.5e-6 l=200e-6 body=gnd b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 900 2970 0 1 {name=lx13 lab=tap_low}
C {lab_pin.sym} 900 3030 0 1 {name=lx14 lab=vvar_low}
T {100 kohm filter} 940 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3000 0 0 {name=CVM1 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 1 {name=lx17 lab=vvar_mid}
C {lab_pin.sym} 1200 3030 0 1 {name=lx18 lab=gnd}
T {eight, as vvar's} 1240 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3000 0 0 {name=CVM2 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 2970 0 1 {name=lx21 lab=vvar_mid}
C {lab_pin.sym} 1500 3030 0 1 {name=lx22 lab=gnd}
T {eight, as vvar's} 1540 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 3000 0 0 {name=CVM3 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 2970 0 1 {name=lx25 lab=vvar_mid}
C {lab_pin.sym} 1800 3030 0 1 {name=lx26 lab=gnd}
T {eight, as vvar's} 1840 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3000 0 0 {name=CVM4 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 2970 0 1 {name=lx29 lab=vvar_mid}
C {lab_pin.sym} 2100 3030 0 1 {name=lx30 lab=gnd}
T {eight, as vvar's} 2140 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 3000 0 0 {name=CVM5 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 2970 0 1 {name=lx33 lab=vvar_mid}
C {lab_pin.sym} 2400 3030 0 1 {name=lx34 lab=gnd}
T {eight, as vvar's} 2440 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 3000 0 0 {name=CVM6 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2700 2970 0 1 {name=lx37 lab=vvar_mid}
C {lab_pin.sym} 2700 3030 0 1 {name=lx38 lab=gnd}
T {eight, as vvar's} 2740 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 3000 0 0 {name=CVM7 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3000 2970 0 1 {name=lx41 lab=vvar_mid}
C {lab_pin.sym} 3000 3030 0 1 {name=lx42 lab=gnd}
T {eight, as vvar's} 3040 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 3000 0 0 {name=CVM8 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3300 2970 0 1 {name=lx45 lab=vvar_mid}
C {lab_pin.sym} 3300 3030 0 1 {name=lx46 lab=gnd}
T {eight, as vvar's} 3340 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3300 0 0 {name=CVL1 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 3270 0 1 {name=lx49 lab=vvar_low}
C {lab_pin.sym} 1200 3330 0 1 {name=lx50 lab=gnd}
T {eight, as vvar's} 1240 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 3300 0 0 {name=CVL2 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 3270 0 1 {name=lx53 lab=vvar_low}
C {lab_pin.sym} 1500 3330 0 1 {name=lx54 lab=gnd}
T {eight, as vvar's} 1540 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 3300 0 0 {name=CVL3 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 3270 0 1 {name=lx57 lab=vvar_low}
C {lab_pin.sym} 1800 3330 0 1 {name=lx58 lab=gnd}
T {eight, as vvar's} 1840 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3300 0 0 {name=CVL4 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 3270 0 1 {name=lx61 lab=vvar_low}
C {lab_pin.sym} 2100 3330 0 1 {name=lx62 lab=gnd}
T {eight, as vvar's} 2140 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 3300 0 0 {name=CVL5 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 3270 0 1 {name=lx65 lab=vvar_low}
C {lab_pin.sym} 2400 3330 0 1 {name=lx66 lab=gnd}
T {eight, as vvar's} 2440 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 3300 0 0 {name=CVL6 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2700 3270 0 1 {name=lx69 lab=vvar_low}
C {lab_pin.sym} 2700 3330 0 1 {name=lx70 lab=gnd}
T {eight, as vvar's} 2740 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 3300 0 0 {name=CVL7 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3000 3270 0 1 {name=lx73 lab=vvar_low}
C {lab_pin.sym} 3000 3330 0 1 {name=lx74 lab=gnd}
T {eight, as vvar's} 3040 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 3300 0 0 {name=CVL8 w=120e-6 l=120e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3300 3270 0 1 {name=lx77 lab=vvar_low}
C {lab_pin.sym} 3300 3330 0 1 {name=lx78 lab=gnd}
T {eight, as vvar's} 3340 3340 0 0 0.2 0.2 {}
C {capa.sym} 0 3300 0 0 {name=C20 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 0 3270 0 1 {name=lw0a lab=vvar_mid}
C {lab_pin.sym} 0 3330 0 1 {name=lw0b lab=gnd}
T {wire estimate} 40 3340 0 0 0.2 0.2 {}
C {capa.sym} 300 3300 0 0 {name=C21 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 300 3270 0 1 {name=lw1a lab=vvar_low}
C {lab_pin.sym} 300 3330 0 1 {name=lw1b lab=gnd}
T {wire estimate} 340 3340 0 0 0.2 0.2 {}
