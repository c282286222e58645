v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch : IBIAS mirrors, VBL ladder and VRST tap} -400 -800 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -560 0 0 {name=p2 lab=vbl}
C {opin.sym} -400 -520 0 0 {name=p3 lab=vrst_tap}
C {opin.sym} -400 -480 0 0 {name=p4 lab=ib_csa}
C {opin.sym} -400 -440 0 0 {name=p5 lab=ib_shaper}
C {opin.sym} -400 -400 0 0 {name=p6 lab=ib_hold}
C {opin.sym} -400 -360 0 0 {name=p7 lab=ib_cmp}
C {opin.sym} -400 -320 0 0 {name=p8 lab=ib_ramp}
C {opin.sym} -400 -280 0 0 {name=p9 lab=ib_dac}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=16u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {IBIAS diode, 512 um2 for matching} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=16u w=31.82u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {0.6% narrow for its higher Vds} 260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP0 l=16u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdda}
T {512 um2 each for about 1% copies} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP1 l=16u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=ib_csa}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=16u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=ib_shaper}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP3 l=16u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=ib_hold}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP4 l=16u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=ib_cmp}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP5 l=16u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=ib_ramp}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP6 l=16u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=ib_dac}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MP7 l=16u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=vbl}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R1 w=4e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l41 lab=vbl}
C {lab_pin.sym} 600 230 0 0 {name=l42 lab=ltap}
T {unit 2.2 kOhm, 1 um by 8.24 um, R1 4 um wide} 560 250 0 0 0.15 0.15 {}
T {pedestal knob: R1 sets the resistive part of VBL - VRST, 0.56 mV per um of length} 560 280 0 0 0.15 0.15 {}
T {R1 and R2 make two units, so VBL stays at 32 units} 860 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R2 w=1e-6 l=15.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l43 lab=ltap}
C {lab_pin.sym} 900 230 0 0 {name=l44 lab=lad2}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R3 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l45 lab=lad2}
C {lab_pin.sym} 1200 230 0 0 {name=l46 lab=lad3}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=R4 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l47 lab=lad3}
C {lab_pin.sym} 1500 230 0 0 {name=l48 lab=lad4}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=R5 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l49 lab=lad4}
C {lab_pin.sym} 1800 230 0 0 {name=l50 lab=lad5}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=R6 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l51 lab=lad5}
C {lab_pin.sym} 2100 230 0 0 {name=l52 lab=lad6}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R7 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l53 lab=lad6}
C {lab_pin.sym} 0 430 0 0 {name=l54 lab=lad7}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R8 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l55 lab=lad7}
C {lab_pin.sym} 300 430 0 0 {name=l56 lab=lad8}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R9 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l57 lab=lad8}
C {lab_pin.sym} 600 430 0 0 {name=l58 lab=lad9}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=R10 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l59 lab=lad9}
C {lab_pin.sym} 900 430 0 0 {name=l60 lab=lad10}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R11 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l61 lab=lad10}
C {lab_pin.sym} 1200 430 0 0 {name=l62 lab=lad11}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=R12 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l63 lab=lad11}
C {lab_pin.sym} 1500 430 0 0 {name=l64 lab=lad12}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=R13 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l65 lab=lad12}
C {lab_pin.sym} 1800 430 0 0 {name=l66 lab=lad13}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=R14 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 0 {name=l67 lab=lad13}
C {lab_pin.sym} 2100 430 0 0 {name=l68 lab=lad14}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R15 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l69 lab=lad14}
C {lab_pin.sym} 0 630 0 0 {name=l70 lab=lad15}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R16 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l71 lab=lad15}
C {lab_pin.sym} 300 630 0 0 {name=l72 lab=lad16}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R17 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l73 lab=lad16}
C {lab_pin.sym} 600 630 0 0 {name=l74 lab=lad17}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R18 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l75 lab=lad17}
C {lab_pin.sym} 900 630 0 0 {name=l76 lab=lad18}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R19 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l77 lab=lad18}
C {lab_pin.sym} 1200 630 0 0 {name=l78 lab=lad19}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=R20 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l79 lab=lad19}
C {lab_pin.sym} 1500 630 0 0 {name=l80 lab=lad20}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=R21 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l81 lab=lad20}
C {lab_pin.sym} 1800 630 0 0 {name=l82 lab=lad21}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=R22 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l83 lab=lad21}
C {lab_pin.sym} 2100 630 0 0 {name=l84 lab=lad22}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R23 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l85 lab=lad22}
C {lab_pin.sym} 0 830 0 0 {name=l86 lab=lad23}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=R24 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 0 {name=l87 lab=lad23}
C {lab_pin.sym} 300 830 0 0 {name=l88 lab=lad24}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R25 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l89 lab=lad24}
C {lab_pin.sym} 600 830 0 0 {name=l90 lab=lad25}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=R26 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 0 {name=l91 lab=lad25}
C {lab_pin.sym} 900 830 0 0 {name=l92 lab=lad26}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R27 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l93 lab=lad26}
C {lab_pin.sym} 1200 830 0 0 {name=l94 lab=lad27}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=R28 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 0 {name=l95 lab=lad27}
C {lab_pin.sym} 1500 830 0 0 {name=l96 lab=lad28}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=R29 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=l97 lab=lad28}
C {lab_pin.sym} 1800 830 0 0 {name=l98 lab=lad29}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=R30 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 770 0 0 {name=l99 lab=lad29}
C {lab_pin.sym} 2100 830 0 0 {name=l100 lab=lad30}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R31 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l101 lab=lad30}
C {lab_pin.sym} 0 1030 0 0 {name=l102 lab=lad31}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=R32 w=1e-6 l=8.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 0 {name=l103 lab=lad31}
C {lab_pin.sym} 300 1030 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=C1 model=cap_cmim w=44.5e-6 l=44.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l105 lab=vbl}
C {lab_pin.sym} 600 1030 0 0 {name=l106 lab=vss}
T {VBL decoupling 3 pF} 560 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l107 lab=vbl}
C {lab_pin.sym} 900 1030 0 0 {name=l108 lab=vss}
T {wire} 860 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l109 lab=vrst_tap}
C {lab_pin.sym} 1200 1030 0 0 {name=l110 lab=vss}
T {wire} 1160 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l111 lab=ib_csa}
C {lab_pin.sym} 1500 1030 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l113 lab=ib_shaper}
C {lab_pin.sym} 1800 1030 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1000 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l115 lab=ib_hold}
C {lab_pin.sym} 2100 1030 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l117 lab=ib_cmp}
C {lab_pin.sym} 0 1230 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l119 lab=ib_ramp}
C {lab_pin.sym} 300 1230 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l121 lab=ib_dac}
C {lab_pin.sym} 600 1230 0 0 {name=l122 lab=vss}
T {PTAT step below the ladder tap} 0 1400 0 0 0.15 0.15 {}
T {VRST = tap - n UT ln(5/4). The gap is about 27 uV/K plus about 3.3 mV that follows rppd, so it tracks temperature and the resistor corner but not the capacitor corner. It holds 4.1 to 4.2 codes at the corners only because slow caps come with -20 C and fast caps with 70 C.} 0 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1550 0 0 {name=MP8 l=16u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1580 0 0 {name=l123 lab=vsh}
C {lab_pin.sym} -20 1550 0 0 {name=l124 lab=pg}
C {lab_pin.sym} 20 1520 0 0 {name=l125 lab=vdda}
C {lab_pin.sym} 20 1550 0 0 {name=l126 lab=vdda}
T {two fingers of the copies, 2.5 uA} -40 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1550 0 0 {name=MP9 l=2u w=250u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1580 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 280 1550 0 0 {name=l128 lab=ltap}
C {lab_pin.sym} 320 1520 0 0 {name=l129 lab=vsh}
C {lab_pin.sym} 320 1550 0 0 {name=l130 lab=vsh}
T {5 fingers of 50/2 um, weak inversion at 1.25 uA} 260 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1550 0 0 {name=MP10 l=2u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1580 0 0 {name=l131 lab=vrst_tap}
C {lab_pin.sym} 580 1550 0 0 {name=l132 lab=vrst_tap}
C {lab_pin.sym} 620 1520 0 0 {name=l133 lab=vsh}
C {lab_pin.sym} 620 1550 0 0 {name=l134 lab=vsh}
T {4 of the same fingers, drops n UT ln(5/4) more} 560 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1550 0 0 {name=MN2 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1520 0 0 {name=l135 lab=vrst_tap}
C {lab_pin.sym} 880 1550 0 0 {name=l136 lab=iref}
C {lab_pin.sym} 920 1580 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 920 1550 0 0 {name=l138 lab=vss}
T {one finger of the IBIAS diode, 1.25 uA} 860 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1550 0 0 {name=C10 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1520 0 0 {name=l139 lab=vrst_tap}
C {lab_pin.sym} 1200 1580 0 0 {name=l140 lab=vss}
T {1 pF holds VRST's input against reset kicks} 1160 1600 0 0 0.15 0.15 {}
