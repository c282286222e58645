v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
csa_bias.sch : bias network of the charge amplifier
============================================================} -400 -640 0 0 0.3 0.3 {}
C {ipin.sym} -600 -560 0 0 {name=p1 lab=ibias}
C {iopin.sym} -600 -520 0 0 {name=p2 lab=vdda}
C {iopin.sym} -600 -480 0 0 {name=p3 lab=vss}
C {opin.sym} -600 -440 0 0 {name=p4 lab=nb}
C {iopin.sym} -600 -400 0 0 {name=p5 lab=sn}
C {opin.sym} -600 -360 0 0 {name=p6 lab=vcp1f}
C {opin.sym} -600 -320 0 0 {name=p7 lab=vcn1}
C {opin.sym} -600 -280 0 0 {name=p8 lab=vcn}
C {opin.sym} -600 -240 0 0 {name=p9 lab=vcp}
C {opin.sym} -600 -200 0 0 {name=p10 lab=vbp}
C {opin.sym} -600 -160 0 0 {name=p11 lab=vgf}
T {feedback gate bias} 0 -560 0 0 0 0.3 0.3 {}
============================================================} -400 -640 0 0 0.3 0.3 {}
T {bias from IBIAS} 0 -250 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -140 0 0 {name=MB l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} -20 -140 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 20 -110 0 0 {name=l31 lab=sb}
C {lab_pin.sym} 20 -140 0 0 {name=l32 lab=vss}
T {10 uA reference diode} -40 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -140 0 0 {name=MB2 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -170 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 240 -140 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 280 -110 0 0 {name=l35 lab=sbx}
C {lab_pin.sym} 280 -140 0 0 {name=l36 lab=vss}
T {10 uA into the load diode} 220 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -140 0 0 {name=MPB l=2u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -110 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 500 -140 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 540 -170 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 540 -140 0 0 {name=l40 lab=vdda}
T {load diode, 1:3 to the load} 480 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -140 0 0 {name=MPC l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -110 0 0 {name=l41 lab=vcn}
C {lab_pin.sym} 760 -140 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 800 -170 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 800 -140 0 0 {name=l44 lab=vdda}
T {5 uA into the cascode diode} 740 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -140 0 0 {name=MNC l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -170 0 0 {name=l45 lab=vcn}
C {lab_pin.sym} 1020 -140 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 1060 -110 0 0 {name=l47 lab=sc}
C {lab_pin.sym} 1060 -140 0 0 {name=l48 lab=vss}
T {sets the folding node near 1.5 V with MNCL} 1000 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -140 0 0 {name=MB4 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 0 {name=l49 lab=vcp}
C {lab_pin.sym} 1280 -140 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 1320 -110 0 0 {name=l51 lab=sbx}
C {lab_pin.sym} 1320 -140 0 0 {name=l52 lab=vss}
T {5 uA} 1260 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -140 0 0 {name=MPD l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -110 0 0 {name=l53 lab=vcp}
C {lab_pin.sym} 1540 -140 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 1580 -170 0 0 {name=l55 lab=vdda}
C {lab_pin.sym} 1580 -140 0 0 {name=l56 lab=vdda}
T {load cascode bias} 1520 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MB5 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l57 lab=vcp1}
C {lab_pin.sym} -20 120 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 20 150 0 0 {name=l59 lab=sbx}
C {lab_pin.sym} 20 120 0 0 {name=l60 lab=vss}
T {5 uA} -40 170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 120 0 0 {name=MPE l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l61 lab=vcp1}
C {lab_pin.sym} 240 120 0 0 {name=l62 lab=vcp1}
C {lab_pin.sym} 280 90 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 280 120 0 0 {name=l64 lab=vdda}
T {input cascode bias} 220 170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 120 0 0 {name=MPF l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 150 0 0 {name=l65 lab=vcn1}
C {lab_pin.sym} 500 120 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 540 90 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 540 120 0 0 {name=l68 lab=vdda}
T {2.5 uA} 480 170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 120 0 0 {name=MNG l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 90 0 0 {name=l69 lab=vcn1}
C {lab_pin.sym} 760 120 0 0 {name=l70 lab=vcn1}
C {lab_pin.sym} 800 150 0 0 {name=l71 lab=sg}
C {lab_pin.sym} 800 120 0 0 {name=l72 lab=vss}
T {sink cascode bias} 740 170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 380 0 0 {name=MG l=28u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 0 {name=l81 lab=vgf}
C {lab_pin.sym} 500 380 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 540 410 0 0 {name=l83 lab=sb}
C {lab_pin.sym} 540 380 0 0 {name=l84 lab=vss}
T {18 nA into the replica} 480 430 0 0 0 0.2 0.2 {}
T {sink degeneration} 0 520 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=RS w=5e-6 l=28.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l93 lab=sn}
C {lab_pin.sym} 0 670 0 0 {name=l94 lab=vss}
T {1.5 kohm, 0.69 V: sink noise well under the input's} -40 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 640 0 0 {name=RD w=1e-6 l=249e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 610 0 0 {name=l95 lab=sb}
C {lab_pin.sym} 260 670 0 0 {name=l96 lab=vss}
T {69 kohm for the reference diode alone, so no bias branch moves the sink} 220 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 640 0 0 {name=MNGL l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 640 0 0 {name=l125 lab=sg}
C {lab_pin.sym} 520 640 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 520 610 0 0 {name=l97 lab=sg}
C {lab_pin.sym} 520 670 0 0 {name=l98 lab=vss}
T {weak-inversion diode lifts vcn1 about 0.55 V} 480 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 640 0 0 {name=MNCL l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 640 0 0 {name=l127 lab=sc}
C {lab_pin.sym} 780 640 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 780 610 0 0 {name=l99 lab=sc}
C {lab_pin.sym} 780 670 0 0 {name=l100 lab=vss}
T {same lift for vcn} 740 690 0 0 0 0.2 0.2 {}
T {bias line filters} 0 780 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MRB1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l101 lab=ibias}
C {lab_pin.sym} -20 900 0 0 {name=l102 lab=vdda}
C {lab_pin.sym} 20 930 0 0 {name=l103 lab=rb1}
C {lab_pin.sym} 20 900 0 0 {name=l104 lab=vss}
T {four 50 um links, about 3 Mohm in triode; one 200 um device upsets the DC solve} -40 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 900 0 0 {name=CB model=cap_cmim w=110e-6 l=110e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 870 0 0 {name=l105 lab=nb}
C {lab_pin.sym} 260 930 0 0 {name=l106 lab=vss}
T {19 pF, corner near 10 kHz} 220 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 900 0 0 {name=MRC1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l119 lab=vcp1}
C {lab_pin.sym} 1540 900 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1580 930 0 0 {name=l121 lab=rc1}
C {lab_pin.sym} 1580 900 0 0 {name=l122 lab=vdda}
T {four 50 um links, about 10 Mohm in triode} 1520 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 900 0 0 {name=CC model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l123 lab=vcp1f}
C {lab_pin.sym} 1820 930 0 0 {name=l124 lab=vdda}
T {8 pF to VDDA, input cascode gate} 1780 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MRB2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l129 lab=rb1}
C {lab_pin.sym} -20 1100 0 0 {name=l130 lab=vdda}
C {lab_pin.sym} 20 1130 0 0 {name=l131 lab=rb2}
C {lab_pin.sym} 20 1100 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=MRB3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l133 lab=rb2}
C {lab_pin.sym} 240 1100 0 0 {name=l134 lab=vdda}
C {lab_pin.sym} 280 1130 0 0 {name=l135 lab=rb3}
C {lab_pin.sym} 280 1100 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 0 {name=MRB4 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l137 lab=rb3}
C {lab_pin.sym} 500 1100 0 0 {name=l138 lab=vdda}
C {lab_pin.sym} 540 1130 0 0 {name=l139 lab=nb}
C {lab_pin.sym} 540 1100 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1100 0 0 {name=MRC2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l141 lab=rc1}
C {lab_pin.sym} 1020 1100 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1060 1130 0 0 {name=l143 lab=rc2}
C {lab_pin.sym} 1060 1100 0 0 {name=l144 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1100 0 0 {name=MRC3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l145 lab=rc2}
C {lab_pin.sym} 1280 1100 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1320 1130 0 0 {name=l147 lab=rc3}
C {lab_pin.sym} 1320 1100 0 0 {name=l148 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1100 0 0 {name=MRC4 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l149 lab=rc3}
C {lab_pin.sym} 1540 1100 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1580 1130 0 0 {name=l151 lab=vcp1f}
C {lab_pin.sym} 1580 1100 0 0 {name=l152 lab=vdda}
C {sg13g2_pr/rppd.sym} 760 900 0 0 {name=RDX w=1e-6 l=123.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 870 0 0 {name=l157 lab=sbx}
C {lab_pin.sym} 760 930 0 0 {name=l158 lab=vss}
T {35 kohm under the other 20 uA of diodes} 720 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=CGF model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l159 lab=vgf}
C {lab_pin.sym} 2000 930 0 0 {name=l160 lab=vss}
T {4 pF holds vgf through a pulse, so the feedback MOS and its copies stay near their small-signal law} 1960 950 0 0 0 0.2 0.2 {}
