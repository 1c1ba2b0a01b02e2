v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vcc}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=gnd}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vtune}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=vb1}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=vb2}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=vvar}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=en_core}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=b1p}
C {iopin.sym} -400 -240 0 0 {name=p8 lab=b1n}
C {iopin.sym} -400 -220 0 0 {name=p9 lab=e1p}
C {iopin.sym} -400 -200 0 0 {name=p10 lab=e1n}
C {iopin.sym} -400 -180 0 0 {name=p11 lab=tail}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=l2p}
C {iopin.sym} -400 -140 0 0 {name=p13 lab=l2n}
C {iopin.sym} -400 -120 0 0 {name=p14 lab=c2p}
C {iopin.sym} -400 -100 0 0 {name=p15 lab=c2n}
C {iopin.sym} -400 -80 0 0 {name=p16 lab=tapp}
C {iopin.sym} -400 -60 0 0 {name=p17 lab=tapn}
C {iopin.sym} -400 -40 0 0 {name=p18 lab=l3mid}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1p model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=c1p}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=b1p}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=e1p}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=gnd}
T {12 mA, largest Nx for margin} -60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2p model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -30 0 1 {name=l4 lab=c2p}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=vb2}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=c1p}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=gnd}
T {matches Q1, low input Z} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CEp model=cap_cmim spiceprefix=X w=11e-6 l=11e-6 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l8 lab=e1p}
C {lab_pin.sym} 400 30 0 1 {name=l9 lab=gnd}
T {keeps emitter load capacitive} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CDp model=cap_cmim spiceprefix=X w=30e-6 l=30e-6 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l10 lab=l2p}
C {lab_pin.sym} 600 30 0 1 {name=l11 lab=vgp}
T {DC block, 4x varactor} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RVp w=2e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l12 lab=vvar}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=vgp}
T {250 ohm gate feed, low noise} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 0 0 0 {name=MVp l=0.5u w=2u ng=2 m=70 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l14 lab=vtune}
C {lab_pin.sym} 980 0 0 0 {name=l15 lab=vgp}
C {lab_pin.sym} 1020 30 0 1 {name=l16 lab=vtune}
C {lab_pin.sym} 1020 0 0 1 {name=l17 lab=gnd}
T {L 0.5u widens C ratio} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RSp w=10e-6 l=1.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l18 lab=tapp}
C {lab_pin.sym} 1200 30 0 1 {name=l19 lab=vcc}
T {36 ohm, damps T2 load} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 160 0 0 {name=Q1n model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1220 130 0 1 {name=l32 lab=c1n}
C {lab_pin.sym} 1180 160 0 0 {name=l33 lab=b1n}
C {lab_pin.sym} 1220 190 0 1 {name=l34 lab=e1n}
C {lab_pin.sym} 1220 160 0 1 {name=l35 lab=gnd}
T {12 mA, largest Nx for margin} 1140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=Q2n model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 290 0 1 {name=l36 lab=c2n}
C {lab_pin.sym} -20 320 0 0 {name=l37 lab=vb2}
C {lab_pin.sym} 20 350 0 1 {name=l38 lab=c1n}
C {lab_pin.sym} 20 320 0 1 {name=l39 lab=gnd}
T {matches Q1, low input Z} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=CEn model=cap_cmim spiceprefix=X w=11e-6 l=11e-6 m=1}
C {lab_pin.sym} 200 290 0 1 {name=l40 lab=e1n}
C {lab_pin.sym} 200 350 0 1 {name=l41 lab=gnd}
T {keeps emitter load capacitive} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 320 0 0 {name=CDn model=cap_cmim spiceprefix=X w=30e-6 l=30e-6 m=1}
C {lab_pin.sym} 400 290 0 1 {name=l42 lab=l2n}
C {lab_pin.sym} 400 350 0 1 {name=l43 lab=vgn}
T {DC block, 4x varactor} 340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 320 0 0 {name=RVn w=2e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 290 0 1 {name=l44 lab=vvar}
C {lab_pin.sym} 600 350 0 1 {name=l45 lab=vgn}
T {250 ohm gate feed, low noise} 540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 320 0 0 {name=MVn l=0.5u w=2u ng=2 m=70 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l46 lab=vtune}
C {lab_pin.sym} 780 320 0 0 {name=l47 lab=vgn}
C {lab_pin.sym} 820 350 0 1 {name=l48 lab=vtune}
C {lab_pin.sym} 820 320 0 1 {name=l49 lab=gnd}
T {L 0.5u widens C ratio} 740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 320 0 0 {name=RSn w=10e-6 l=1.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 290 0 1 {name=l50 lab=tapn}
C {lab_pin.sym} 1000 350 0 1 {name=l51 lab=vcc}
T {36 ohm, damps T2 load} 940 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 480 0 0 {name=RT w=17e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 450 0 1 {name=l64 lab=tail}
C {lab_pin.sym} 1000 510 0 1 {name=l65 lab=ts}
T {13 ohm tail, 31 mA} 940 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=MSW l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l66 lab=ts}
C {lab_pin.sym} 1180 480 0 0 {name=l67 lab=en_core}
C {lab_pin.sym} 1220 510 0 1 {name=l68 lab=gnd}
C {lab_pin.sym} 1220 480 0 1 {name=l69 lab=gnd}
T {tail switch, few ohm on} 1140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CB1 model=cap_cmim spiceprefix=X w=25e-6 l=25e-6 m=1}
C {lab_pin.sym} 0 610 0 1 {name=l70 lab=vb1}
C {lab_pin.sym} 0 670 0 1 {name=l71 lab=gnd}
T {vb1 decoupling} -60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 640 0 0 {name=RCM w=10e-6 l=1.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 610 0 1 {name=l72 lab=l3mid}
C {lab_pin.sym} 200 670 0 1 {name=l73 lab=vb1}
T {49 ohm, damps common mode} 140 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 640 0 0 {name=CB2 model=cap_cmim spiceprefix=X w=25e-6 l=25e-6 m=1}
C {lab_pin.sym} 400 610 0 1 {name=l74 lab=vb2}
C {lab_pin.sym} 400 670 0 1 {name=l75 lab=gnd}
T {cascode base ground} 340 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 640 0 0 {name=CVT model=cap_cmim spiceprefix=X w=25e-6 l=25e-6 m=1}
C {lab_pin.sym} 600 610 0 1 {name=l76 lab=vtune}
C {lab_pin.sym} 600 670 0 1 {name=l77 lab=gnd}
T {tuning line filter} 540 680 0 0 0.2 0.2 {}
