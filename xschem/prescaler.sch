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
C {opin.sym} -400 -480 0 0 {name=p7 lab=divp}
C {opin.sym} -400 -460 0 0 {name=p8 lab=divn}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=halfp}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=halfn}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=colp}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=coln}
C {prescaler_input.sym} 0 0 0 0 {name=xin}
C {lab_pin.sym} -140 0 0 0 {name=l1 sig_type=std_logic lab=vccd}
C {lab_pin.sym} -140 20 0 0 {name=l2 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -140 40 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 60 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} -140 80 0 0 {name=l5 sig_type=std_logic lab=idiv}
C {lab_pin.sym} -140 100 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 140 0 0 1 {name=l7 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 140 20 0 1 {name=l8 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 140 40 0 1 {name=l9 sig_type=std_logic lab=bias}
T {input followers and bias, at most 10 fF a side on outp and outn} -120 -150 0 0 0.2 0.2 {}
C {prescaler_miller.sym} 600 0 0 0 {name=xmiller}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=vccd}
C {lab_pin.sym} 460 20 0 0 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 460 40 0 0 {name=l12 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 460 60 0 0 {name=l13 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 460 80 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 460 100 0 0 {name=l15 sig_type=std_logic lab=bias}
C {lab_pin.sym} 740 0 0 1 {name=l16 sig_type=std_logic lab=halfp}
C {lab_pin.sym} 740 20 0 1 {name=l17 sig_type=std_logic lab=halfn}
T {first stage, regenerative, 122 to 61 GHz} 480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=l18 sig_type=std_logic lab=vccd}
C {lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=halfp}
C {lab_pin.sym} 20 430 0 1 {name=l20 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 400 0 1 {name=l21 sig_type=std_logic lab=gnd}
T {follower, shifts the tank level down for the clock pairs} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RCFP w=1u l=7.08u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 1 {name=l22 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 300 430 0 1 {name=l23 sig_type=std_logic lab=rfp}
T {1.9 kohm takes 0.85 V, under 1.6 V Vce at fast_hot} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MTFP l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l24 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 580 400 0 0 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 430 0 1 {name=l26 sig_type=std_logic lab=cfp}
C {lab_pin.sym} 620 400 0 1 {name=l27 sig_type=std_logic lab=gnd}
T {top switch, twice the width of the tail switch, with en low the source floats down to its base and stays under 1.6 V} 640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 400 0 0 {name=QSFP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 370 0 1 {name=l28 sig_type=std_logic lab=cfp}
C {lab_pin.sym} 880 400 0 0 {name=l29 sig_type=std_logic lab=bias}
C {lab_pin.sym} 920 430 0 1 {name=l30 sig_type=std_logic lab=efp}
C {lab_pin.sym} 920 400 0 1 {name=l31 sig_type=std_logic lab=gnd}
T {follower load, 0.45 mA} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=REFP w=0.94u l=1.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=l32 sig_type=std_logic lab=efp}
C {lab_pin.sym} 1200 430 0 1 {name=l33 sig_type=std_logic lab=sfp}
T {degeneration} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MSFP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l34 sig_type=std_logic lab=sfp}
C {lab_pin.sym} 1480 400 0 0 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 430 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 400 0 1 {name=l37 sig_type=std_logic lab=gnd}
T {load switch} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 670 0 1 {name=l38 sig_type=std_logic lab=vccd}
C {lab_pin.sym} -20 700 0 0 {name=l39 sig_type=std_logic lab=halfn}
C {lab_pin.sym} 20 730 0 1 {name=l40 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 700 0 1 {name=l41 sig_type=std_logic lab=gnd}
T {follower} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=RCFN w=1u l=7.08u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 670 0 1 {name=l42 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 300 730 0 1 {name=l43 sig_type=std_logic lab=rfn}
T {drops 0.85 V} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MTFN l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l44 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 580 700 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 730 0 1 {name=l46 sig_type=std_logic lab=cfn}
C {lab_pin.sym} 620 700 0 1 {name=l47 sig_type=std_logic lab=gnd}
T {top switch} 640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 700 0 0 {name=QSFN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 670 0 1 {name=l48 sig_type=std_logic lab=cfn}
C {lab_pin.sym} 880 700 0 0 {name=l49 sig_type=std_logic lab=bias}
C {lab_pin.sym} 920 730 0 1 {name=l50 sig_type=std_logic lab=efn}
C {lab_pin.sym} 920 700 0 1 {name=l51 sig_type=std_logic lab=gnd}
T {follower load} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 700 0 0 {name=REFN w=0.94u l=1.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 670 0 1 {name=l52 sig_type=std_logic lab=efn}
C {lab_pin.sym} 1200 730 0 1 {name=l53 sig_type=std_logic lab=sfn}
T {degeneration} 1240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 700 0 0 {name=MSFN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l54 sig_type=std_logic lab=sfn}
C {lab_pin.sym} 1480 700 0 0 {name=l55 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 730 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 700 0 1 {name=l57 sig_type=std_logic lab=gnd}
T {load switch} 1540 650 0 0 0.2 0.2 {}
C {prescaler_latch.sym} 0 1400 0 0 {name=xmaster}
C {lab_pin.sym} -140 1400 0 0 {name=l58 sig_type=std_logic lab=vccd}
C {lab_pin.sym} -140 1420 0 0 {name=l59 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -140 1440 0 0 {name=l60 sig_type=std_logic lab=slaven}
C {lab_pin.sym} -140 1460 0 0 {name=l61 sig_type=std_logic lab=slavep}
C {lab_pin.sym} -140 1480 0 0 {name=l62 sig_type=std_logic lab=ckp}
C {lab_pin.sym} -140 1500 0 0 {name=l63 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -140 1520 0 0 {name=l64 sig_type=std_logic lab=en}
C {lab_pin.sym} -140 1540 0 0 {name=l65 sig_type=std_logic lab=bias}
C {lab_pin.sym} 140 1400 0 1 {name=l66 sig_type=std_logic lab=masterp}
C {lab_pin.sym} 140 1420 0 1 {name=l67 sig_type=std_logic lab=mastern}
T {second stage master, static, 61 to 30.5 GHz} -120 1250 0 0 0.2 0.2 {}
C {prescaler_latch.sym} 600 1400 0 0 {name=xslave}
C {lab_pin.sym} 460 1400 0 0 {name=l68 sig_type=std_logic lab=vccd}
C {lab_pin.sym} 460 1420 0 0 {name=l69 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 460 1440 0 0 {name=l70 sig_type=std_logic lab=masterp}
C {lab_pin.sym} 460 1460 0 0 {name=l71 sig_type=std_logic lab=mastern}
C {lab_pin.sym} 460 1480 0 0 {name=l72 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 460 1500 0 0 {name=l73 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 460 1520 0 0 {name=l74 sig_type=std_logic lab=en}
C {lab_pin.sym} 460 1540 0 0 {name=l75 sig_type=std_logic lab=bias}
C {lab_pin.sym} 740 1400 0 1 {name=l76 sig_type=std_logic lab=slavep}
C {lab_pin.sym} 740 1420 0 1 {name=l77 sig_type=std_logic lab=slaven}
T {second stage slave} 480 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=QOP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1770 0 1 {name=l78 sig_type=std_logic lab=coln}
C {lab_pin.sym} -20 1800 0 0 {name=l79 sig_type=std_logic lab=slavep}
C {lab_pin.sym} 20 1830 0 1 {name=l80 sig_type=std_logic lab=otail}
C {lab_pin.sym} 20 1800 0 1 {name=l81 sig_type=std_logic lab=gnd}
T {output pair, Nx=1 at 1.5 mA each, near peak fT} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1800 0 0 {name=QON model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1770 0 1 {name=l82 sig_type=std_logic lab=colp}
C {lab_pin.sym} 280 1800 0 0 {name=l83 sig_type=std_logic lab=slaven}
C {lab_pin.sym} 320 1830 0 1 {name=l84 sig_type=std_logic lab=otail}
C {lab_pin.sym} 320 1800 0 1 {name=l85 sig_type=std_logic lab=gnd}
T {output pair} 340 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RCTO w=1u l=0.67u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1770 0 1 {name=l86 sig_type=std_logic lab=otail}
C {lab_pin.sym} 600 1830 0 1 {name=l87 sig_type=std_logic lab=rto}
T {drops 0.7 V, under 1.6 V Vce at fast_hot} 640 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1800 0 0 {name=MTTO l=0.45u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l88 sig_type=std_logic lab=rto}
C {lab_pin.sym} 880 1800 0 0 {name=l89 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 1830 0 1 {name=l90 sig_type=std_logic lab=cto}
C {lab_pin.sym} 920 1800 0 1 {name=l91 sig_type=std_logic lab=gnd}
T {top switch, twice the width of the tail switch, with en low the source floats down to its base and stays under 1.6 V} 940 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1800 0 0 {name=QSTO model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 1770 0 1 {name=l92 sig_type=std_logic lab=cto}
C {lab_pin.sym} 1180 1800 0 0 {name=l93 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 1830 0 1 {name=l94 sig_type=std_logic lab=eto}
C {lab_pin.sym} 1220 1800 0 1 {name=l95 sig_type=std_logic lab=gnd}
T {tail, 2.9 mA from the bias line} 1240 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1800 0 0 {name=RETO w=8.45u l=1.8u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1770 0 1 {name=l96 sig_type=std_logic lab=eto}
C {lab_pin.sym} 1500 1830 0 1 {name=l97 sig_type=std_logic lab=sto}
T {degeneration} 1540 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1800 0 0 {name=MSTO l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l98 sig_type=std_logic lab=sto}
C {lab_pin.sym} 1780 1800 0 0 {name=l99 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 1830 0 1 {name=l100 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1820 1800 0 1 {name=l101 sig_type=std_logic lab=gnd}
T {tail switch} 1840 1750 0 0 0.2 0.2 {}
T {L9 from colp and coln to vccd, outside the layout, so the 50 ohm loads take the whole current} 0 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CBP model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 1 {name=l102 sig_type=std_logic lab=colp}
C {lab_pin.sym} 0 2130 0 1 {name=l103 sig_type=std_logic lab=divp}
T {DC block, 0.5 pF, 10 ohm at 30.5 GHz} 40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2100 0 0 {name=CBN model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2070 0 1 {name=l104 sig_type=std_logic lab=coln}
C {lab_pin.sym} 300 2130 0 1 {name=l105 sig_type=std_logic lab=divn}
T {DC block} 340 2050 0 0 0.2 0.2 {}
