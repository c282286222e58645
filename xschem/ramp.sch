v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ramp.sch : trimmed Wilkinson ramp with VRST buffer
============================================================} -400 -840 0 0 0.3 0.3 {}
C {opin.sym} -400 -600 0 0 {name=p1 lab=out}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=rst}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=rstb}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=run}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=runb}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=s0}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=s1}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=s2}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=s3}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=vrst_tap}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=16u w=80u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ten 1 uA units} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=16u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=pt}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {2 uA to tail diode} 260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=pr}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {1 uA to ramp diode, 128 um2 for matching} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP0 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pt}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=pt}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdda}
T {tail diode} 860 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 l=4u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pt}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdda}
T {15 uA tail sets reset slew} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP2 l=25u w=47u ng=47 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=pr}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=pr}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdda}
T {ramp diode 1 uA, 1 um fingers} 1460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP3 l=25.7u w=12u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=pr}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=sum}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdda}
T {0.88 of the code-8 current, 308 um2 for matching} 1760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPB00 l=20.9u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=pr}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=stack00}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdda}
T {six in series make one 1.5% step} 2060 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPB01 l=20.9u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=stack00}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=pr}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=stack01}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MPB02 l=20.9u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=stack01}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=pr}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=stack02}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPB03 l=20.9u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=stack02}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=pr}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=stack03}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MPB04 l=20.9u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=stack03}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=pr}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=stack04}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPB05 l=20.9u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=stack04}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=pr}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=bit0}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MPB10 l=20.9u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=pr}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=stack10}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MPB11 l=20.9u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=stack10}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=pr}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=stack11}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=MPB12 l=20.9u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=stack11}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=pr}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=stack12}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPB13 l=20.9u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=stack12}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=pr}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=stack13}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MPB14 l=20.9u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=stack13}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=pr}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=stack14}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MPB15 l=20.9u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=stack14}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=pr}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=bit1}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MPB20 l=20.9u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=pr}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=stack20}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MPB21 l=20.9u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=stack20}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=pr}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=stack21}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MPB22 l=20.9u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=stack21}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=pr}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=stack22}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MPB23 l=20.9u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=stack22}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=pr}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=stack23}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MPB24 l=20.9u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=stack23}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=pr}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=stack24}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPB25 l=20.9u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=stack24}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=pr}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=bit2}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MPB30 l=20.9u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=vdda}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=pr}
C {lab_pin.sym} 320 630 0 0 {name=l103 lab=stack30}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MPB31 l=20.9u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=stack30}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=pr}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=stack31}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MPB32 l=20.9u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=stack31}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=pr}
C {lab_pin.sym} 920 630 0 0 {name=l111 lab=stack32}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MPB33 l=20.9u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=stack32}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=pr}
C {lab_pin.sym} 1220 630 0 0 {name=l115 lab=stack33}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MPB34 l=20.9u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=stack33}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=pr}
C {lab_pin.sym} 1520 630 0 0 {name=l119 lab=stack34}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MPB35 l=20.9u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=stack34}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=pr}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=bit3}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MNS0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=bit0}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=s0}
C {lab_pin.sym} 2120 630 0 0 {name=l127 lab=sum}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=vss}
T {bit to ramp} 2060 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MND0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=bit0}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=s0b}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=vrst}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
T {bit to dummy} -40 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=MPI0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=s0}
C {lab_pin.sym} 320 830 0 0 {name=l135 lab=s0b}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=vdda}
T {bit inverters} 260 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MNI0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=s0b}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=s0}
C {lab_pin.sym} 620 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MNS1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=bit1}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=s1}
C {lab_pin.sym} 920 830 0 0 {name=l143 lab=sum}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MND1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l145 lab=bit1}
C {lab_pin.sym} 1180 800 0 0 {name=l146 lab=s1b}
C {lab_pin.sym} 1220 830 0 0 {name=l147 lab=vrst}
C {lab_pin.sym} 1220 800 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=MPI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l149 lab=vdda}
C {lab_pin.sym} 1480 800 0 0 {name=l150 lab=s1}
C {lab_pin.sym} 1520 830 0 0 {name=l151 lab=s1b}
C {lab_pin.sym} 1520 800 0 0 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l153 lab=s1b}
C {lab_pin.sym} 1780 800 0 0 {name=l154 lab=s1}
C {lab_pin.sym} 1820 830 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MNS2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l157 lab=bit2}
C {lab_pin.sym} 2080 800 0 0 {name=l158 lab=s2}
C {lab_pin.sym} 2120 830 0 0 {name=l159 lab=sum}
C {lab_pin.sym} 2120 800 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MND2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=bit2}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=s2b}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=vrst}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MPI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l165 lab=vdda}
C {lab_pin.sym} 280 1000 0 0 {name=l166 lab=s2}
C {lab_pin.sym} 320 1030 0 0 {name=l167 lab=s2b}
C {lab_pin.sym} 320 1000 0 0 {name=l168 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l169 lab=s2b}
C {lab_pin.sym} 580 1000 0 0 {name=l170 lab=s2}
C {lab_pin.sym} 620 1030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=MNS3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l173 lab=bit3}
C {lab_pin.sym} 880 1000 0 0 {name=l174 lab=s3}
C {lab_pin.sym} 920 1030 0 0 {name=l175 lab=sum}
C {lab_pin.sym} 920 1000 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MND3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l177 lab=bit3}
C {lab_pin.sym} 1180 1000 0 0 {name=l178 lab=s3b}
C {lab_pin.sym} 1220 1030 0 0 {name=l179 lab=vrst}
C {lab_pin.sym} 1220 1000 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=MPI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l181 lab=vdda}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=s3}
C {lab_pin.sym} 1520 1030 0 0 {name=l183 lab=s3b}
C {lab_pin.sym} 1520 1000 0 0 {name=l184 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MNI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l185 lab=s3b}
C {lab_pin.sym} 1780 1000 0 0 {name=l186 lab=s3}
C {lab_pin.sym} 1820 1030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l189 lab=sum}
C {lab_pin.sym} 2080 1000 0 0 {name=l190 lab=run}
C {lab_pin.sym} 2120 1030 0 0 {name=l191 lab=out}
C {lab_pin.sym} 2120 1000 0 0 {name=l192 lab=vss}
T {run steering} 2060 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=sum}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=runb}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=vrst}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vss}
T {stopped current goes to VRST} -40 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=MN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l197 lab=out}
C {lab_pin.sym} 280 1200 0 0 {name=l198 lab=runb}
C {lab_pin.sym} 320 1230 0 0 {name=l199 lab=out}
C {lab_pin.sym} 320 1200 0 0 {name=l200 lab=vss}
T {cancels run switch feedthrough} 260 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l201 lab=out}
C {lab_pin.sym} 580 1200 0 0 {name=l202 lab=rst}
C {lab_pin.sym} 620 1230 0 0 {name=l203 lab=vrst}
C {lab_pin.sym} 620 1200 0 0 {name=l204 lab=vss}
T {reset switch} 560 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l205 lab=out}
C {lab_pin.sym} 880 1200 0 0 {name=l206 lab=rstb}
C {lab_pin.sym} 920 1230 0 0 {name=l207 lab=out}
C {lab_pin.sym} 920 1200 0 0 {name=l208 lab=vss}
T {half-size dummy} 860 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l209 lab=out}
C {lab_pin.sym} 1200 1230 0 0 {name=l210 lab=vss}
T {Cr 2 pF} 1160 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l211 lab=out}
C {lab_pin.sym} 1500 1230 0 0 {name=l212 lab=vss}
T {wire to comparator} 1460 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=MP4 l=2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l213 lab=tail}
C {lab_pin.sym} 1780 1200 0 0 {name=l214 lab=vrst_tap}
C {lab_pin.sym} 1820 1230 0 0 {name=l215 lab=mir}
C {lab_pin.sym} 1820 1200 0 0 {name=l216 lab=tail}
T {W/L 24 for Rout, 96 um2 so its offset stays under 0.2 code} 1760 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=MP5 l=2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l217 lab=tail}
C {lab_pin.sym} 2080 1200 0 0 {name=l218 lab=vrst}
C {lab_pin.sym} 2120 1230 0 0 {name=l219 lab=vrst}
C {lab_pin.sym} 2120 1200 0 0 {name=l220 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MP6 l=25.7u w=12u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l221 lab=vdda}
C {lab_pin.sym} -20 1400 0 0 {name=l222 lab=pr}
C {lab_pin.sym} 20 1430 0 0 {name=l223 lab=mir}
C {lab_pin.sym} 20 1400 0 0 {name=l224 lab=vdda}
T {copy of the current parked on VRST, cancels the offset it causes} -40 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1400 0 0 {name=MN7 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l225 lab=mir}
C {lab_pin.sym} 280 1400 0 0 {name=l226 lab=mir}
C {lab_pin.sym} 320 1430 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l228 lab=vss}
T {low Vgs near VRST cuts offset} 260 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MN8 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l229 lab=vrst}
C {lab_pin.sym} 580 1400 0 0 {name=l230 lab=mir}
C {lab_pin.sym} 620 1430 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l232 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l233 lab=vrst}
C {lab_pin.sym} 900 1430 0 0 {name=l234 lab=vss}
T {1 pF keeps margin with Cr off} 860 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l235 lab=vrst}
C {lab_pin.sym} 1200 1430 0 0 {name=l236 lab=vss}
T {wire} 1160 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1400 0 0 {name=C5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l237 lab=vdda}
C {lab_pin.sym} 1500 1430 0 0 {name=l238 lab=tail}
T {holds tail on reset, halves the kick into the tap} 1460 1450 0 0 0.15 0.15 {}
