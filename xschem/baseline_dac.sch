v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baseline_dac.sch : 5-bit source and fixed sink for bladj} -400 -800 0 0 0.4 0.4 {}
C {opin.sym} -400 -600 0 0 {name=p1 lab=src}
C {opin.sym} -400 -560 0 0 {name=p2 lab=snk}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=b0}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=b1}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=b2}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=b3}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=b4}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=8u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ten 1 uA units} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=8u w=3.93u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {1 uA to unit diode} 260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP0 l=20u w=20u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdda}
T {twenty 50 nA units} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPB0 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=bit0}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdda}
T {L=20u for 1% over 0.5-1.5 V} 860 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPB1 l=20u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=bit1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPB2 l=20u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=bit2}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPB3 l=20u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=bit3}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPB4 l=20u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=bit4}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNS0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=bit0}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=b0}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=src}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {bit to src} -40 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MND0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=bit0}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=b0b}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
T {bit dumped} 260 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPI0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=b0}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=b0b}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vdda}
T {bit inverters} 560 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MNI0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=b0b}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=b0}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNS1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=bit1}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=b1}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=src}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MND1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=bit1}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=b1b}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MPI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=b1}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=b1b}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=b1b}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=b1}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNS2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=bit2}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=b2}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=src}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MND2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=bit2}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=b2b}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MPI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=b2}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=b2b}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=b2b}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=b2}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNS3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=bit3}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=b3}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=src}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MND3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=bit3}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=b3b}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MPI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=vdda}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=b3}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=b3b}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MNI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=b3b}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=b3}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNS4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=bit4}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=b4}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=src}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MND4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=bit4}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=b4b}
C {lab_pin.sym} 320 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MPI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=vdda}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=b4}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=b4b}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MNI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=b4b}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=b4}
C {lab_pin.sym} 920 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP1 l=20u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=pd}
C {lab_pin.sym} 1220 630 0 0 {name=l115 lab=sref}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=vdda}
T {sixteen units for the sink} 1160 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MN2 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=sref}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=sref}
C {lab_pin.sym} 1520 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=vss}
T {sink diode} 1460 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MN3 l=20u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=snk}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=sref}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=vss}
T {sink 800 nA} 1760 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l125 lab=src}
C {lab_pin.sym} 2100 630 0 0 {name=l126 lab=vss}
T {wire} 2060 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l127 lab=snk}
C {lab_pin.sym} 0 830 0 0 {name=l128 lab=vss}
