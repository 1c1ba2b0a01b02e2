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
C {ipin.sym} -460 -300 0 0 {name=p19 lab=vvar_mid}
C {ipin.sym} -520 -300 0 0 {name=p20 lab=vvar_low}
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
C {sg13g2_pr/cap_cmim.sym} -200 800 0 0 {name=CD1p model=cap_cmim spiceprefix=X w=16e-6 l=16e-6 m=1}
C {lab_pin.sym} -200 770 0 1 {name=l_cd1pa lab=l2p}
C {lab_pin.sym} -200 830 0 1 {name=l_cd1pb lab=vgp1}
T {DC block, area as its share} -260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RV1p w=2e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l_rv1pa lab=vvar}
C {lab_pin.sym} 0 830 0 1 {name=l_rv1pb lab=vgp1}
T {250 ohm feed, low noise} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 800 0 0 {name=MV1p l=0.5u w=2u ng=2 m=20 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l_mv1pd lab=vtune}
C {lab_pin.sym} 180 800 0 0 {name=l_mv1pg lab=vgp1}
C {lab_pin.sym} 220 830 0 1 {name=l_mv1ps lab=vtune}
C {lab_pin.sym} 220 800 0 1 {name=l_mv1pb lab=gnd}
T {20 of 70, step at vvar} 140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CD2p model=cap_cmim spiceprefix=X w=16e-6 l=16e-6 m=1}
C {lab_pin.sym} 400 770 0 1 {name=l_cd2pa lab=l2p}
C {lab_pin.sym} 400 830 0 1 {name=l_cd2pb lab=vgp2}
T {DC block, area as its share} 340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RV2p w=2e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 1 {name=l_rv2pa lab=vvar_mid}
C {lab_pin.sym} 600 830 0 1 {name=l_rv2pb lab=vgp2}
T {250 ohm feed, low noise} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 800 0 0 {name=MV2p l=0.5u w=2u ng=2 m=20 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l_mv2pd lab=vtune}
C {lab_pin.sym} 780 800 0 0 {name=l_mv2pg lab=vgp2}
C {lab_pin.sym} 820 830 0 1 {name=l_mv2ps lab=vtune}
C {lab_pin.sym} 820 800 0 1 {name=l_mv2pb lab=gnd}
T {20 of 70, step 0.2 V higher} 740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CD3p model=cap_cmim spiceprefix=X w=19.6e-6 l=19.6e-6 m=1}
C {lab_pin.sym} 1000 770 0 1 {name=l_cd3pa lab=l2p}
C {lab_pin.sym} 1000 830 0 1 {name=l_cd3pb lab=vgp3}
T {DC block, area as its share} 940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RV3p w=2e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l_rv3pa lab=vvar_low}
C {lab_pin.sym} 1200 830 0 1 {name=l_rv3pb lab=vgp3}
T {250 ohm feed, low noise} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 800 0 0 {name=MV3p l=0.5u w=2u ng=2 m=30 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l_mv3pd lab=vtune}
C {lab_pin.sym} 1380 800 0 0 {name=l_mv3pg lab=vgp3}
C {lab_pin.sym} 1420 830 0 1 {name=l_mv3ps lab=vtune}
C {lab_pin.sym} 1420 800 0 1 {name=l_mv3pb lab=gnd}
T {30 of 70, where the curve is flattest} 1340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 1120 0 0 {name=CD1n model=cap_cmim spiceprefix=X w=16e-6 l=16e-6 m=1}
C {lab_pin.sym} -200 1090 0 1 {name=l_cd1na lab=l2n}
C {lab_pin.sym} -200 1150 0 1 {name=l_cd1nb lab=vgn1}
T {DC block, area as its share} -260 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=RV1n w=2e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1090 0 1 {name=l_rv1na lab=vvar}
C {lab_pin.sym} 0 1150 0 1 {name=l_rv1nb lab=vgn1}
T {250 ohm feed, low noise} -60 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 1120 0 0 {name=MV1n l=0.5u w=2u ng=2 m=20 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l_mv1nd lab=vtune}
C {lab_pin.sym} 180 1120 0 0 {name=l_mv1ng lab=vgn1}
C {lab_pin.sym} 220 1150 0 1 {name=l_mv1ns lab=vtune}
C {lab_pin.sym} 220 1120 0 1 {name=l_mv1nb lab=gnd}
T {20 of 70, step at vvar} 140 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1120 0 0 {name=CD2n model=cap_cmim spiceprefix=X w=16e-6 l=16e-6 m=1}
C {lab_pin.sym} 400 1090 0 1 {name=l_cd2na lab=l2n}
C {lab_pin.sym} 400 1150 0 1 {name=l_cd2nb lab=vgn2}
T {DC block, area as its share} 340 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1120 0 0 {name=RV2n w=2e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1090 0 1 {name=l_rv2na lab=vvar_mid}
C {lab_pin.sym} 600 1150 0 1 {name=l_rv2nb lab=vgn2}
T {250 ohm feed, low noise} 540 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 800 1120 0 0 {name=MV2n l=0.5u w=2u ng=2 m=20 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l_mv2nd lab=vtune}
C {lab_pin.sym} 780 1120 0 0 {name=l_mv2ng lab=vgn2}
C {lab_pin.sym} 820 1150 0 1 {name=l_mv2ns lab=vtune}
C {lab_pin.sym} 820 1120 0 1 {name=l_mv2nb lab=gnd}
T {20 of 70, step 0.2 V higher} 740 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1120 0 0 {name=CD3n model=cap_cmim spiceprefix=X w=19.6e-6 l=19.6e-6 m=1}
C {lab_pin.sym} 1000 1090 0 1 {name=l_cd3na lab=l2n}
C {lab_pin.sym} 1000 1150 0 1 {name=l_cd3nb lab=vgn3}
T {DC block, area as its share} 940 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1120 0 0 {name=RV3n w=2e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1090 0 1 {name=l_rv3na lab=vvar_low}
C {lab_pin.sym} 1200 1150 0 1 {name=l_rv3nb lab=vgn3}
T {250 ohm feed, low noise} 1140 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 1120 0 0 {name=MV3n l=0.5u w=2u ng=2 m=30 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 1 {name=l_mv3nd lab=vtune}
C {lab_pin.sym} 1380 1120 0 0 {name=l_mv3ng lab=vgn3}
C {lab_pin.sym} 1420 1150 0 1 {name=l_mv3ns lab=vtune}
C {lab_pin.sym} 1420 1120 0 1 {name=l_mv3nb lab=gnd}
T {30 of 70, where the curve is flattest} 1340 1160 0 0 0.2 0.2 {}
