v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
csa.sch : folded-cascode charge amplifier
============================================================} -400 -640 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inj}
C {opin.sym} -400 -280 0 0 {name=p4 lab=vgf}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=fb}
T {input device and folding} 0 -510 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=0.45u w=3600u ng=72 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=p1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdda}
T {1620 um2, 410 uA, wide for weak inversion} -40 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -400 0 0 {name=MC l=0.45u w=400u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -370 0 0 {name=l5 lab=f}
C {lab_pin.sym} 240 -400 0 0 {name=l6 lab=vcp1f}
C {lab_pin.sym} 280 -430 0 0 {name=l7 lab=p1}
C {lab_pin.sym} 280 -400 0 0 {name=l8 lab=vdda}
T {cascode lifts the folding node impedance} 220 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -400 0 0 {name=MN1 l=1u w=460u ng=46 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -430 0 0 {name=l9 lab=f2}
C {lab_pin.sym} 500 -400 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 540 -370 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 540 -400 0 0 {name=l12 lab=vss}
T {460 uA sink, 46x the bias diode} 480 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -400 0 0 {name=MN1B l=0.5u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l13 lab=f}
C {lab_pin.sym} 760 -400 0 0 {name=l14 lab=vcn1}
C {lab_pin.sym} 800 -370 0 0 {name=l15 lab=f2}
C {lab_pin.sym} 800 -400 0 0 {name=l16 lab=vss}
T {sink cascode} 740 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -400 0 0 {name=MN2 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=l17 lab=out}
C {lab_pin.sym} 1020 -400 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 1060 -370 0 0 {name=l19 lab=f}
C {lab_pin.sym} 1060 -400 0 0 {name=l20 lab=vss}
T {output cascode, long for gm ro} 1000 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MP4 l=1u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 0 {name=l21 lab=out}
C {lab_pin.sym} 1280 -400 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 1320 -430 0 0 {name=l23 lab=pc}
C {lab_pin.sym} 1320 -400 0 0 {name=l24 lab=vdda}
T {load cascode, low Vdsat for headroom} 1260 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -400 0 0 {name=MP3 l=2u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -370 0 0 {name=l25 lab=pc}
C {lab_pin.sym} 1540 -400 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 1580 -430 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 1580 -400 0 0 {name=l28 lab=vdda}
T {load source, weak inversion for 0.15 V drop} 1520 -350 0 0 0 0.2 0.2 {}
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
T {feedback} 0 270 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=MF1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l73 lab=fb}
C {lab_pin.sym} -20 380 0 0 {name=l74 lab=vgf}
C {lab_pin.sym} 20 350 0 0 {name=l75 lab=in}
C {lab_pin.sym} 20 380 0 0 {name=l76 lab=fb}
T {feedback MOS unit 1 of 2 in parallel, 0.5/40 as each copy unit, well on the output side} -40 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 380 0 0 {name=MR l=4u w=50u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l77 lab=vgf}
C {lab_pin.sym} 240 380 0 0 {name=l78 lab=vgf}
C {lab_pin.sym} 280 350 0 0 {name=l79 lab=fb}
C {lab_pin.sym} 280 380 0 0 {name=l80 lab=fb}
T {500x replica, 35 pA saturation keeps Rf Cf near 10 us at 100 pA} 220 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 380 0 0 {name=MG l=28u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 0 {name=l81 lab=vgf}
C {lab_pin.sym} 500 380 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 540 410 0 0 {name=l83 lab=sb}
C {lab_pin.sym} 540 380 0 0 {name=l84 lab=vss}
T {18 nA into the replica} 480 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 380 0 0 {name=CF model=cap_cmim w=5.65u l=5.65u m=1 spiceprefix=X}
C {lab_pin.sym} 780 350 0 0 {name=l85 lab=fb}
C {lab_pin.sym} 780 410 0 0 {name=l86 lab=in}
T {50 fF with fringe} 740 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 380 0 0 {name=CI model=cap_cmim w=5.65u l=5.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 350 0 0 {name=l87 lab=inj}
C {lab_pin.sym} 1040 410 0 0 {name=l88 lab=in}
T {50 fF, same as Cf} 1000 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 380 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 350 0 0 {name=l89 lab=in}
C {lab_pin.sym} 1300 410 0 0 {name=l90 lab=vss}
T {input wiring and pad} 1260 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 380 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 350 0 0 {name=l91 lab=out}
C {lab_pin.sym} 1560 410 0 0 {name=l92 lab=vss}
T {route to the shaper} 1520 430 0 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 380 0 0 {name=MS l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 350 0 0 {name=l153 lab=fb}
C {lab_pin.sym} 1980 380 0 0 {name=l154 lab=in}
C {lab_pin.sym} 2020 410 0 0 {name=l155 lab=in}
C {lab_pin.sym} 2020 380 0 0 {name=l156 lab=vdda}
T {MS: start-up clamp, lifts IN while FB sits near VDDA, off with 30 mV across it in use; 0.5/4 um for little leakage on IN; well on VDDA so that its gate capacitance loads IN, not Cf} 1900 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 900 0 0 {name=RDX w=1e-6 l=123.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 870 0 0 {name=l157 lab=sbx}
C {lab_pin.sym} 760 930 0 0 {name=l158 lab=vss}
T {35 kohm under the other 20 uA of diodes} 720 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=CGF model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l159 lab=vgf}
C {lab_pin.sym} 2000 930 0 0 {name=l160 lab=vss}
T {4 pF holds vgf through a pulse, so the feedback MOS and its copies stay near their small-signal law} 1960 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 380 0 0 {name=MF2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -240 410 0 0 {name=l301 lab=fb}
C {lab_pin.sym} -280 380 0 0 {name=l302 lab=vgf}
C {lab_pin.sym} -240 350 0 0 {name=l303 lab=in}
C {lab_pin.sym} -240 380 0 0 {name=l304 lab=fb}
T {feedback MOS unit 2 of 2: two 20 um2 units halve its current spread against one 10 um2 device} -300 450 0 0 0 0.2 0.2 {}
