v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
shaper.sch : CR-RC2 shaper with baseline holder
============================================================} -400 -640 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=bladj}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=peak}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=peakb}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vbl}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=vgf}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vdda}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=ibias}
C {ipin.sym} -400 0 0 0 {name=p11 lab=ishape}
T {bias from IBIAS and ISHAPE} 0 -510 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=DI l=1u w=42u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=di1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vss}
T {10 uA reference diode, top of four 42/1 um in series, 10/1 um as seen by its mirrors} -40 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -400 0 0 {name=DS l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -430 0 0 {name=l5 lab=ishape}
C {lab_pin.sym} 240 -400 0 0 {name=l6 lab=ishape}
C {lab_pin.sym} 280 -370 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 -400 0 0 {name=l8 lab=vss}
T {tails mirror this by width} 220 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -400 0 0 {name=B1 l=1u w=10.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -430 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 500 -400 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 -370 0 0 {name=l11 lab=b1a}
C {lab_pin.sym} 540 -400 0 0 {name=l12 lab=vss}
T {2 uA, top of four 10.8/1 um in series} 480 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -400 0 0 {name=B2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -370 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 760 -400 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 800 -430 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 800 -400 0 0 {name=l16 lab=vdda}
T {PMOS bias line, L = 2 um to hold the ratios} 740 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -400 0 0 {name=B7 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -370 0 0 {name=l17 lab=vcp}
C {lab_pin.sym} 1020 -400 0 0 {name=l18 lab=vcp}
C {lab_pin.sym} 1060 -430 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 1060 -400 0 0 {name=l20 lab=vdda}
T {stage-1 cascode bias} 1000 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -400 0 0 {name=B8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} 1280 -400 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1320 -370 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 -400 0 0 {name=l24 lab=vss}
T {2 uA} 1260 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -400 0 0 {name=B9 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -370 0 0 {name=l25 lab=vcn}
C {lab_pin.sym} 1540 -400 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 1580 -430 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 1580 -400 0 0 {name=l28 lab=vdda}
T {2 uA} 1520 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -140 0 0 {name=B10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l29 lab=vcn}
C {lab_pin.sym} -20 -140 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 20 -110 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 -140 0 0 {name=l32 lab=vss}
T {stage-1 sink cascode bias} -40 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -140 0 0 {name=B11 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -110 0 0 {name=l33 lab=vr1}
C {lab_pin.sym} 240 -140 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 280 -170 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 280 -140 0 0 {name=l36 lab=vdda}
T {2 uA} 220 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -140 0 0 {name=B12 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -170 0 0 {name=l37 lab=vr1}
C {lab_pin.sym} 500 -140 0 0 {name=l38 lab=vr1}
C {lab_pin.sym} 540 -110 0 0 {name=l39 lab=rm}
C {lab_pin.sym} 540 -140 0 0 {name=l40 lab=vss}
T {two diodes put stage 1 near 1.5 V} 480 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -140 0 0 {name=B13 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -170 0 0 {name=l41 lab=rm}
C {lab_pin.sym} 760 -140 0 0 {name=l42 lab=rm}
C {lab_pin.sym} 800 -110 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 800 -140 0 0 {name=l44 lab=vss}
T {lower diode} 740 -90 0 0 0 0.2 0.2 {}
T {pole-zero network} 0 10 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=CPZ model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=l45 lab=in}
C {lab_pin.sym} 0 150 0 0 {name=l46 lab=x}
T {400 fF, 8 Cf} -40 170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 120 0 0 {name=PZ1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l47 lab=in}
C {lab_pin.sym} 240 120 0 0 {name=l48 lab=vgf}
C {lab_pin.sym} 280 90 0 0 {name=l49 lab=x}
C {lab_pin.sym} 280 120 0 0 {name=l50 lab=in}
T {copy unit of the feedback MOS} 220 170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 120 0 0 {name=PZ2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 150 0 0 {name=l51 lab=in}
C {lab_pin.sym} 500 120 0 0 {name=l52 lab=vgf}
C {lab_pin.sym} 540 90 0 0 {name=l53 lab=x}
C {lab_pin.sym} 540 120 0 0 {name=l54 lab=in}
T {copy unit of the feedback MOS} 480 170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 120 0 0 {name=PZ3 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 150 0 0 {name=l55 lab=in}
C {lab_pin.sym} 760 120 0 0 {name=l56 lab=vgf}
C {lab_pin.sym} 800 90 0 0 {name=l57 lab=x}
C {lab_pin.sym} 800 120 0 0 {name=l58 lab=in}
T {copy unit of the feedback MOS} 740 170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 120 0 0 {name=PZ4 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 150 0 0 {name=l59 lab=in}
C {lab_pin.sym} 1020 120 0 0 {name=l60 lab=vgf}
C {lab_pin.sym} 1060 90 0 0 {name=l61 lab=x}
C {lab_pin.sym} 1060 120 0 0 {name=l62 lab=in}
T {copy unit of the feedback MOS} 1000 170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 120 0 0 {name=PZ5 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 0 {name=l63 lab=in}
C {lab_pin.sym} 1280 120 0 0 {name=l64 lab=vgf}
C {lab_pin.sym} 1320 90 0 0 {name=l65 lab=x}
C {lab_pin.sym} 1320 120 0 0 {name=l66 lab=in}
T {copy unit of the feedback MOS} 1260 170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 120 0 0 {name=PZ6 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=l67 lab=in}
C {lab_pin.sym} 1540 120 0 0 {name=l68 lab=vgf}
C {lab_pin.sym} 1580 90 0 0 {name=l69 lab=x}
C {lab_pin.sym} 1580 120 0 0 {name=l70 lab=in}
T {copy unit of the feedback MOS} 1520 170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=PZ7 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l71 lab=in}
C {lab_pin.sym} -20 380 0 0 {name=l72 lab=vgf}
C {lab_pin.sym} 20 350 0 0 {name=l73 lab=x}
C {lab_pin.sym} 20 380 0 0 {name=l74 lab=in}
T {copy unit of the feedback MOS} -40 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 380 0 0 {name=PZ8 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l75 lab=in}
C {lab_pin.sym} 240 380 0 0 {name=l76 lab=vgf}
C {lab_pin.sym} 280 350 0 0 {name=l77 lab=x}
C {lab_pin.sym} 280 380 0 0 {name=l78 lab=in}
T {copy unit of the feedback MOS} 220 430 0 0 0 0.2 0.2 {}
T {stage 1, charge amplifier} 0 790 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=S1 l=0.45u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l111 lab=a1}
C {lab_pin.sym} -20 900 0 0 {name=l112 lab=x}
C {lab_pin.sym} 20 870 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 20 900 0 0 {name=l114 lab=vdda}
T {four fingers of the CSA input device at its length and current density, so x tracks the CSA input} -40 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 900 0 0 {name=S2 l=0.45u w=21u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 0 {name=l115 lab=v1}
C {lab_pin.sym} 240 900 0 0 {name=l116 lab=vcq}
C {lab_pin.sym} 280 870 0 0 {name=l117 lab=a1}
C {lab_pin.sym} 280 900 0 0 {name=l118 lab=vdda}
T {cascode at the density of the CSA input cascode, so S1 sees the CSA input drain voltage} 220 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 900 0 0 {name=S3 l=1u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l119 lab=v1}
C {lab_pin.sym} 500 900 0 0 {name=l120 lab=vcn}
C {lab_pin.sym} 540 930 0 0 {name=l121 lab=nc}
C {lab_pin.sym} 540 900 0 0 {name=l122 lab=vss}
T {sink cascode} 480 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 900 0 0 {name=S4 l=1u w=95u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l123 lab=nc}
C {lab_pin.sym} 760 900 0 0 {name=l124 lab=ibias}
C {lab_pin.sym} 800 930 0 0 {name=l125 lab=s4a}
C {lab_pin.sym} 800 900 0 0 {name=l126 lab=vss}
T {22 uA, top of four 95/1 um in series} 740 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 900 0 0 {name=C1 model=cap_cmim w=7.19u l=7.19u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 870 0 0 {name=l127 lab=v1}
C {lab_pin.sym} 1040 930 0 0 {name=l128 lab=x}
T {80 fF, gain Cpz/C1 = 5} 1000 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 900 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l129 lab=x}
C {lab_pin.sym} 1300 930 0 0 {name=l130 lab=vss}
T {summing node wiring} 1260 950 0 0 0 0.2 0.2 {}
T {CR resistor, a transconductor with a wider linear range} 0 1050 0 0 0 0.3 0.3 {}
T {Slewing here stretches v1 and raises large peaks, slewing in the low-pass lowers them. The two ranges are set so that the two errors cancel.} 0 1090 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1160 0 0 {name=RM1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l131 lab=rd1}
C {lab_pin.sym} -20 1160 0 0 {name=l132 lab=v1}
C {lab_pin.sym} 20 1190 0 0 {name=l133 lab=rs1}
C {lab_pin.sym} 20 1160 0 0 {name=l134 lab=vss}
T {weak inversion} -40 1210 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1160 0 0 {name=RM2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1130 0 0 {name=l135 lab=rd2}
C {lab_pin.sym} 240 1160 0 0 {name=l136 lab=vr1}
C {lab_pin.sym} 280 1190 0 0 {name=l137 lab=rs2}
C {lab_pin.sym} 280 1160 0 0 {name=l138 lab=vss}
T {matched} 220 1210 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1160 0 0 {name=RRS w=0.5e-6 l=79.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1130 0 0 {name=l139 lab=rs1}
C {lab_pin.sym} 520 1190 0 0 {name=l140 lab=rs2}
T {42k, R_eff of about 5 Mohm with the mirrors} 480 1210 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1160 0 0 {name=RT1 l=4u w=6.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1130 0 0 {name=l141 lab=rs1}
C {lab_pin.sym} 760 1160 0 0 {name=l142 lab=ishape}
C {lab_pin.sym} 800 1190 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 800 1160 0 0 {name=l144 lab=vss}
T {7.6 uA tail, range balanced against the low-pass} 740 1210 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1160 0 0 {name=RT2 l=4u w=6.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 0 {name=l145 lab=rs2}
C {lab_pin.sym} 1020 1160 0 0 {name=l146 lab=ishape}
C {lab_pin.sym} 1060 1190 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1060 1160 0 0 {name=l148 lab=vss}
T {7.6 uA tail} 1000 1210 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1160 0 0 {name=RP1 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1190 0 0 {name=l149 lab=rd1}
C {lab_pin.sym} 1280 1160 0 0 {name=l150 lab=rd1}
C {lab_pin.sym} 1320 1130 0 0 {name=l151 lab=vdda}
C {lab_pin.sym} 1320 1160 0 0 {name=l152 lab=vdda}
T {diode, twice the low-pass one for 1/200} 1260 1210 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1160 0 0 {name=RP2 l=4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1190 0 0 {name=l153 lab=rd2}
C {lab_pin.sym} 1540 1160 0 0 {name=l154 lab=rd2}
C {lab_pin.sym} 1580 1130 0 0 {name=l155 lab=vdda}
C {lab_pin.sym} 1580 1160 0 0 {name=l156 lab=vdda}
T {diode, twice the low-pass one for 1/200} 1520 1210 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1420 0 0 {name=RO1 l=14u w=1.93u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=l157 lab=x}
C {lab_pin.sym} -20 1420 0 0 {name=l158 lab=rd1}
C {lab_pin.sym} 20 1390 0 0 {name=l159 lab=vdda}
C {lab_pin.sym} 20 1420 0 0 {name=l160 lab=vdda}
T {1/200 into the summing node} -40 1470 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1420 0 0 {name=RO2 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1450 0 0 {name=l161 lab=rn2}
C {lab_pin.sym} 240 1420 0 0 {name=l162 lab=rd2}
C {lab_pin.sym} 280 1390 0 0 {name=l163 lab=vdda}
C {lab_pin.sym} 280 1420 0 0 {name=l164 lab=vdda}
T {1/4} 220 1470 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1420 0 0 {name=RN2 l=4u w=27u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1390 0 0 {name=l165 lab=rn2}
C {lab_pin.sym} 500 1420 0 0 {name=l166 lab=rn2}
C {lab_pin.sym} 540 1450 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 540 1420 0 0 {name=l168 lab=vss}
T {diode} 480 1470 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1420 0 0 {name=RO3 l=14u w=2.22u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1390 0 0 {name=l169 lab=x}
C {lab_pin.sym} 760 1420 0 0 {name=l170 lab=rn2}
C {lab_pin.sym} 800 1450 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 800 1420 0 0 {name=l172 lab=vss}
T {1/50} 740 1470 0 0 0 0.2 0.2 {}
T {second-order low-pass} 0 1570 0 0 0 0.3 0.3 {}
C {xschem/gm_resistor.sym} 0 1680 0 0 {name=xl1}
C {lab_pin.sym} -150 1660 0 0 {name=l173 lab=v1}
C {lab_pin.sym} -150 1680 0 0 {name=l174 lab=z}
C {lab_pin.sym} 150 1660 0 0 {name=l175 lab=z}
C {lab_pin.sym} -150 1700 0 0 {name=l176 lab=ishape}
C {lab_pin.sym} 150 1680 0 0 {name=l177 lab=vdda}
C {lab_pin.sym} 150 1700 0 0 {name=l178 lab=vss}
T {first pole} -40 1730 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1680 0 0 {name=CZ model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1650 0 0 {name=l179 lab=z}
C {lab_pin.sym} 260 1710 0 0 {name=l180 lab=vss}
T {123 fF, 1.0 us peaking with the low-pass R_eff} 220 1730 0 0 0 0.2 0.2 {}
C {xschem/gm_resistor.sym} 520 1680 0 0 {name=xl2}
C {lab_pin.sym} 370 1660 0 0 {name=l181 lab=z}
C {lab_pin.sym} 370 1680 0 0 {name=l182 lab=w}
C {lab_pin.sym} 670 1660 0 0 {name=l183 lab=w}
C {lab_pin.sym} 370 1700 0 0 {name=l184 lab=ishape}
C {lab_pin.sym} 670 1680 0 0 {name=l185 lab=vdda}
C {lab_pin.sym} 670 1700 0 0 {name=l186 lab=vss}
T {second pole} 480 1730 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1680 0 0 {name=CW model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1650 0 0 {name=l187 lab=w}
C {lab_pin.sym} 780 1710 0 0 {name=l188 lab=vss}
T {123 fF, 1.0 us peaking with the low-pass R_eff} 740 1730 0 0 0 0.2 0.2 {}
T {output stage, gain 4} 0 1830 0 0 0 0.3 0.3 {}
T {PMOS pair with each well on its source, so the body effect does not bend the top of the range.} 0 1830 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1940 0 0 {name=O1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l189 lab=da}
C {lab_pin.sym} -20 1940 0 0 {name=l190 lab=w}
C {lab_pin.sym} 20 1910 0 0 {name=l191 lab=sa}
C {lab_pin.sym} 20 1940 0 0 {name=l192 lab=sa}
T {follower into the source resistor} -40 1990 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1940 0 0 {name=O2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 0 {name=l193 lab=db}
C {lab_pin.sym} 240 1940 0 0 {name=l194 lab=vh}
C {lab_pin.sym} 280 1910 0 0 {name=l195 lab=sb}
C {lab_pin.sym} 280 1940 0 0 {name=l196 lab=sb}
T {holder side} 220 1990 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1940 0 0 {name=RO w=0.5e-6 l=82.2e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 520 1910 0 0 {name=l197 lab=sa}
C {lab_pin.sym} 520 1970 0 0 {name=l198 lab=sb}
T {172k, gain 2 RL over this and 1/gm} 480 1990 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1940 0 0 {name=O3 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=l199 lab=sa}
C {lab_pin.sym} 760 1940 0 0 {name=l200 lab=vbp}
C {lab_pin.sym} 800 1910 0 0 {name=l201 lab=vdda}
C {lab_pin.sym} 800 1940 0 0 {name=l202 lab=vdda}
T {4 uA tail} 740 1990 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1940 0 0 {name=O4 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 0 {name=l203 lab=sb}
C {lab_pin.sym} 1020 1940 0 0 {name=l204 lab=vbp}
C {lab_pin.sym} 1060 1910 0 0 {name=l205 lab=vdda}
C {lab_pin.sym} 1060 1940 0 0 {name=l206 lab=vdda}
T {4 uA tail} 1000 1990 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1940 0 0 {name=O5 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1910 0 0 {name=l207 lab=da}
C {lab_pin.sym} 1280 1940 0 0 {name=l208 lab=da}
C {lab_pin.sym} 1320 1970 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1320 1940 0 0 {name=l210 lab=vss}
T {diode} 1260 1990 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1940 0 0 {name=O6 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1910 0 0 {name=l211 lab=oc}
C {lab_pin.sym} 1540 1940 0 0 {name=l212 lab=da}
C {lab_pin.sym} 1580 1970 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1580 1940 0 0 {name=l214 lab=vss}
T {sinks the signal side} 1520 1990 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=O7 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l215 lab=db}
C {lab_pin.sym} -20 2200 0 0 {name=l216 lab=db}
C {lab_pin.sym} 20 2230 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l218 lab=vss}
T {diode} -40 2250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2200 0 0 {name=O8 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 0 {name=l219 lab=nb}
C {lab_pin.sym} 240 2200 0 0 {name=l220 lab=db}
C {lab_pin.sym} 280 2230 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 280 2200 0 0 {name=l222 lab=vss}
T {copy into the flip} 220 2250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2200 0 0 {name=O9 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2230 0 0 {name=l223 lab=nb}
C {lab_pin.sym} 500 2200 0 0 {name=l224 lab=nb}
C {lab_pin.sym} 540 2170 0 0 {name=l225 lab=vdda}
C {lab_pin.sym} 540 2200 0 0 {name=l226 lab=vdda}
T {flip diode} 480 2250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2200 0 0 {name=O10 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2230 0 0 {name=l227 lab=pc}
C {lab_pin.sym} 760 2200 0 0 {name=l228 lab=nb}
C {lab_pin.sym} 800 2170 0 0 {name=l229 lab=vdda}
C {lab_pin.sym} 800 2200 0 0 {name=l230 lab=vdda}
T {sources the holder side} 740 2250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2200 0 0 {name=O11 l=2u w=5.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2230 0 0 {name=l231 lab=o11c}
C {lab_pin.sym} 1020 2200 0 0 {name=l232 lab=vbp}
C {lab_pin.sym} 1060 2170 0 0 {name=l233 lab=vdda}
C {lab_pin.sym} 1060 2200 0 0 {name=l234 lab=vdda}
T {standing current, VBL over RL} 1000 2250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 2200 0 0 {name=RL w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1300 2170 0 0 {name=l235 lab=out}
C {lab_pin.sym} 1300 2230 0 0 {name=l236 lab=vss}
T {400k load, VBL = 1.75 uA x RL tracks the ladder} 1260 2250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 2200 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 2170 0 0 {name=l237 lab=out}
C {lab_pin.sym} 1560 2230 0 0 {name=l238 lab=vss}
T {route to the peak detector} 1520 2250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2200 0 0 {name=O12 l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 0 {name=l401 lab=out}
C {lab_pin.sym} 1800 2200 0 0 {name=l402 lab=vcn}
C {lab_pin.sym} 1840 2230 0 0 {name=l403 lab=oc}
C {lab_pin.sym} 1840 2200 0 0 {name=l404 lab=vss}
T {cascode, the sink's drain no longer follows out} 1780 2250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 2200 0 0 {name=O13 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2170 0 0 {name=l405 lab=pc}
C {lab_pin.sym} 2060 2200 0 0 {name=l406 lab=vcp}
C {lab_pin.sym} 2100 2230 0 0 {name=l407 lab=out}
C {lab_pin.sym} 2100 2200 0 0 {name=l408 lab=vdda}
T {cascode, the source's drain no longer follows out} 2040 2250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 2200 0 0 {name=O15 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 2170 0 0 {name=l421 lab=out}
C {lab_pin.sym} 2320 2200 0 0 {name=l422 lab=vcp}
C {lab_pin.sym} 2360 2230 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 2360 2200 0 0 {name=l424 lab=vdda}
T {top clamp, 20/1 um: 0.1 nA at 2.4 V at ss} 2300 2250 0 0 0 0.2 0.2 {}
T {The clamp holds a stalled output about 0.3 V below VDDA (2.68 V at ss), inside the peak hold's input range.
Above that the hold's pair carries femtoamperes and its operating point is lost at ss.} 2300 2290 0 0 0 0.2 0.2 {}
T {baseline trim} 0 2350 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2460 0 0 {name=T1 l=16u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l239 lab=bladj}
C {lab_pin.sym} -20 2460 0 0 {name=l240 lab=bladj}
C {lab_pin.sym} 20 2490 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 20 2460 0 0 {name=l242 lab=vss}
T {trim diode, 128 um2 and W/L 1/2 so that the copies match to 0.2 mV} -40 2510 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2460 0 0 {name=T2 l=16u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2430 0 0 {name=l243 lab=s}
C {lab_pin.sym} 240 2460 0 0 {name=l244 lab=bladj}
C {lab_pin.sym} 280 2490 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 280 2460 0 0 {name=l246 lab=vss}
T {copy pulls the trim current through Ra, sized as T1} 220 2510 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2460 0 0 {name=T3 l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2490 0 0 {name=l247 lab=bladj}
C {lab_pin.sym} 500 2460 0 0 {name=l248 lab=vbp}
C {lab_pin.sym} 540 2430 0 0 {name=l249 lab=vdda}
C {lab_pin.sym} 540 2460 0 0 {name=l250 lab=vdda}
T {1 uA keeps the diode on for -800 nA, 128 um2} 480 2510 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2460 0 0 {name=T4 l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2490 0 0 {name=l251 lab=s}
C {lab_pin.sym} 760 2460 0 0 {name=l252 lab=vbp}
C {lab_pin.sym} 800 2430 0 0 {name=l253 lab=vdda}
C {lab_pin.sym} 800 2460 0 0 {name=l254 lab=vdda}
T {1 uA cancels the standing current, matched to T3} 740 2510 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2460 0 0 {name=RA w=0.5e-6 l=54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2430 0 0 {name=l255 lab=s}
C {lab_pin.sym} 1040 2490 0 0 {name=l256 lab=out}
T {28k, 1.4 mV per 50 nA} 1000 2510 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2460 0 0 {name=T5 l=16u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2430 0 0 {name=l257 lab=tn}
C {lab_pin.sym} 1280 2460 0 0 {name=l258 lab=bladj}
C {lab_pin.sym} 1320 2490 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1320 2460 0 0 {name=l260 lab=vss}
T {second copy of the trim current, sized as T1} 1260 2510 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2460 0 0 {name=T6 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2490 0 0 {name=l261 lab=tn}
C {lab_pin.sym} 1540 2460 0 0 {name=l262 lab=tn}
C {lab_pin.sym} 1580 2430 0 0 {name=l263 lab=vdda}
C {lab_pin.sym} 1580 2460 0 0 {name=l264 lab=vdda}
T {flip diode} 1520 2510 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2720 0 0 {name=T7 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2750 0 0 {name=l265 lab=t7c}
C {lab_pin.sym} -20 2720 0 0 {name=l266 lab=tn}
C {lab_pin.sym} 20 2690 0 0 {name=l267 lab=vdda}
C {lab_pin.sym} 20 2720 0 0 {name=l268 lab=vdda}
T {returns the trim current into out, so RL carries none} -40 2770 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2720 0 0 {name=T8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2690 0 0 {name=l269 lab=t8c}
C {lab_pin.sym} 240 2720 0 0 {name=l270 lab=ibias}
C {lab_pin.sym} 280 2750 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 280 2720 0 0 {name=l272 lab=vss}
T {takes the 1 uA standing part back} 220 2770 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2720 0 0 {name=T9 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2690 0 0 {name=l409 lab=t7c}
C {lab_pin.sym} 500 2720 0 0 {name=l410 lab=vcp}
C {lab_pin.sym} 540 2750 0 0 {name=l411 lab=out}
C {lab_pin.sym} 540 2720 0 0 {name=l412 lab=vdda}
T {cascode, the output conductance of these sources bent the gain} 480 2770 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2720 0 0 {name=T10 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2690 0 0 {name=l413 lab=out}
C {lab_pin.sym} 760 2720 0 0 {name=l414 lab=vcn}
C {lab_pin.sym} 800 2750 0 0 {name=l415 lab=t8c}
C {lab_pin.sym} 800 2720 0 0 {name=l416 lab=vss}
T {cascode} 740 2770 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2720 0 0 {name=O14 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2690 0 0 {name=l417 lab=o11c}
C {lab_pin.sym} 1020 2720 0 0 {name=l418 lab=vcp}
C {lab_pin.sym} 1060 2750 0 0 {name=l419 lab=out}
C {lab_pin.sym} 1060 2720 0 0 {name=l420 lab=vdda}
T {cascode for the standing current} 1000 2770 0 0 0 0.2 0.2 {}
T {baseline holder} 0 2870 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2980 0 0 {name=HB2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2950 0 0 {name=l273 lab=hbp}
C {lab_pin.sym} -20 2980 0 0 {name=l274 lab=ibias}
C {lab_pin.sym} 20 3010 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 20 2980 0 0 {name=l276 lab=vss}
T {2 uA} -40 3030 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2980 0 0 {name=HB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3010 0 0 {name=l277 lab=hbp}
C {lab_pin.sym} 240 2980 0 0 {name=l278 lab=hbp}
C {lab_pin.sym} 280 2950 0 0 {name=l279 lab=vdda}
C {lab_pin.sym} 280 2980 0 0 {name=l280 lab=vdda}
T {holder tail bias} 220 3030 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2980 0 0 {name=H1 l=5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3010 0 0 {name=l281 lab=ht}
C {lab_pin.sym} 500 2980 0 0 {name=l282 lab=hbp}
C {lab_pin.sym} 540 2950 0 0 {name=l283 lab=vdda}
C {lab_pin.sym} 540 2980 0 0 {name=l284 lab=vdda}
T {about 50 nA tail, sets the 100 us time constant} 480 3030 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2980 0 0 {name=H2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3010 0 0 {name=l285 lab=hs}
C {lab_pin.sym} 760 2980 0 0 {name=l286 lab=peak}
C {lab_pin.sym} 800 2950 0 0 {name=l287 lab=ht}
C {lab_pin.sym} 800 2980 0 0 {name=l288 lab=vdda}
T {tail switch, off while PEAK is high} 740 3030 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2980 0 0 {name=H15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3010 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 1020 2980 0 0 {name=l290 lab=peakb}
C {lab_pin.sym} 1060 2950 0 0 {name=l291 lab=ht}
C {lab_pin.sym} 1060 2980 0 0 {name=l292 lab=vdda}
T {dumps the tail while frozen, so no charge builds up on ht} 1000 3030 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2980 0 0 {name=H3 l=10u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3010 0 0 {name=l293 lab=h1}
C {lab_pin.sym} 1280 2980 0 0 {name=l294 lab=s}
C {lab_pin.sym} 1320 2950 0 0 {name=l295 lab=hs}
C {lab_pin.sym} 1320 2980 0 0 {name=l296 lab=vdda}
T {input pair, 200 um2 each for 0.3 mV} 1260 3030 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2980 0 0 {name=H4 l=10u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3010 0 0 {name=l297 lab=h2}
C {lab_pin.sym} 1540 2980 0 0 {name=l298 lab=vbl}
C {lab_pin.sym} 1580 2950 0 0 {name=l299 lab=hs}
C {lab_pin.sym} 1580 2980 0 0 {name=l300 lab=vdda}
T {VBL side, gate only, matched to H3} 1520 3030 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3240 0 0 {name=H5 l=25u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3210 0 0 {name=l301 lab=h1}
C {lab_pin.sym} -20 3240 0 0 {name=l302 lab=h1}
C {lab_pin.sym} 20 3270 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 20 3240 0 0 {name=l304 lab=vss}
T {diode, 250 um2 for 0.4 mV} -40 3290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3240 0 0 {name=H6 l=25u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3210 0 0 {name=l305 lab=h2}
C {lab_pin.sym} 240 3240 0 0 {name=l306 lab=h2}
C {lab_pin.sym} 280 3270 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 280 3240 0 0 {name=l308 lab=vss}
T {diode, 250 um2 for 0.4 mV} 220 3290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3240 0 0 {name=H7 l=25u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3210 0 0 {name=l309 lab=h1p}
C {lab_pin.sym} 500 3240 0 0 {name=l310 lab=h1}
C {lab_pin.sym} 540 3270 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 540 3240 0 0 {name=l312 lab=vss}
T {1:1, equal to H5} 480 3290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 3240 0 0 {name=H8 l=20u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3270 0 0 {name=l313 lab=h1p}
C {lab_pin.sym} 760 3240 0 0 {name=l314 lab=h1p}
C {lab_pin.sym} 800 3210 0 0 {name=l315 lab=vdda}
C {lab_pin.sym} 800 3240 0 0 {name=l316 lab=vdda}
T {diode, 200 um2 for 0.3 mV} 740 3290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 3240 0 0 {name=H9 l=20u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3270 0 0 {name=l317 lab=h1n}
C {lab_pin.sym} 1020 3240 0 0 {name=l318 lab=h1p}
C {lab_pin.sym} 1060 3210 0 0 {name=l319 lab=vdda}
C {lab_pin.sym} 1060 3240 0 0 {name=l320 lab=vdda}
T {1:1, equal to H8} 1000 3290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 3240 0 0 {name=H10 l=12u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3210 0 0 {name=l321 lab=h1n}
C {lab_pin.sym} 1280 3240 0 0 {name=l322 lab=h1n}
C {lab_pin.sym} 1320 3270 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 1320 3240 0 0 {name=l324 lab=vss}
T {diode, ten 2/12 um units in parallel} 1260 3290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3240 0 0 {name=H11 l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3210 0 0 {name=l325 lab=vh}
C {lab_pin.sym} 1540 3240 0 0 {name=l326 lab=h1n}
C {lab_pin.sym} 1580 3270 0 0 {name=l327 lab=hn1}
C {lab_pin.sym} 1580 3240 0 0 {name=l328 lab=vss}
T {sinks 1/100, top unit of ten in series} 1520 3290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3500 0 0 {name=H12 l=25u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3470 0 0 {name=l329 lab=h2p}
C {lab_pin.sym} -20 3500 0 0 {name=l330 lab=h2}
C {lab_pin.sym} 20 3530 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 20 3500 0 0 {name=l332 lab=vss}
T {1:1, equal to H6} -40 3550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 3500 0 0 {name=H13 l=10u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3530 0 0 {name=l333 lab=h2p}
C {lab_pin.sym} 240 3500 0 0 {name=l334 lab=h2p}
C {lab_pin.sym} 280 3470 0 0 {name=l335 lab=vdda}
C {lab_pin.sym} 280 3500 0 0 {name=l336 lab=vdda}
T {diode, ten 2/10 um units in parallel} 220 3550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 3500 0 0 {name=H14 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3530 0 0 {name=l337 lab=vh}
C {lab_pin.sym} 500 3500 0 0 {name=l338 lab=h2p}
C {lab_pin.sym} 540 3470 0 0 {name=l339 lab=hp1}
C {lab_pin.sym} 540 3500 0 0 {name=l340 lab=vdda}
T {sources 1/100, bottom unit of ten in series} 480 3550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 3500 0 0 {name=CH model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 780 3470 0 0 {name=l341 lab=vh}
C {lab_pin.sym} 780 3530 0 0 {name=l342 lab=vss}
T {4 pF, about 100 us with gm/100} 740 3550 0 0 0 0.2 0.2 {}
T {holder output stacks} 0 3650 0 0 0 0.3 0.3 {}
T {A stack of ten units copies 1/100 of ten in parallel with the same geometry, so the ratio holds in weak inversion.} 0 3690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3800 0 0 {name=H16 l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 0 {name=l343 lab=hn1}
C {lab_pin.sym} -20 3800 0 0 {name=l344 lab=h1n}
C {lab_pin.sym} 20 3830 0 0 {name=l345 lab=hn2}
C {lab_pin.sym} 20 3800 0 0 {name=l346 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3800 0 0 {name=H17 l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3770 0 0 {name=l347 lab=hn2}
C {lab_pin.sym} 240 3800 0 0 {name=l348 lab=h1n}
C {lab_pin.sym} 280 3830 0 0 {name=l349 lab=hn3}
C {lab_pin.sym} 280 3800 0 0 {name=l350 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3800 0 0 {name=H18 l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3770 0 0 {name=l351 lab=hn3}
C {lab_pin.sym} 500 3800 0 0 {name=l352 lab=h1n}
C {lab_pin.sym} 540 3830 0 0 {name=l353 lab=hn4}
C {lab_pin.sym} 540 3800 0 0 {name=l354 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3800 0 0 {name=H19 l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3770 0 0 {name=l355 lab=hn4}
C {lab_pin.sym} 760 3800 0 0 {name=l356 lab=h1n}
C {lab_pin.sym} 800 3830 0 0 {name=l357 lab=hn5}
C {lab_pin.sym} 800 3800 0 0 {name=l358 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3800 0 0 {name=H20 l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3770 0 0 {name=l359 lab=hn5}
C {lab_pin.sym} 1020 3800 0 0 {name=l360 lab=h1n}
C {lab_pin.sym} 1060 3830 0 0 {name=l361 lab=hn6}
C {lab_pin.sym} 1060 3800 0 0 {name=l362 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 3800 0 0 {name=H21 l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3770 0 0 {name=l363 lab=hn6}
C {lab_pin.sym} 1280 3800 0 0 {name=l364 lab=h1n}
C {lab_pin.sym} 1320 3830 0 0 {name=l365 lab=hn7}
C {lab_pin.sym} 1320 3800 0 0 {name=l366 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3800 0 0 {name=H22 l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3770 0 0 {name=l367 lab=hn7}
C {lab_pin.sym} 1540 3800 0 0 {name=l368 lab=h1n}
C {lab_pin.sym} 1580 3830 0 0 {name=l369 lab=hn8}
C {lab_pin.sym} 1580 3800 0 0 {name=l370 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 3800 0 0 {name=H23 l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3770 0 0 {name=l371 lab=hn8}
C {lab_pin.sym} 1800 3800 0 0 {name=l372 lab=h1n}
C {lab_pin.sym} 1840 3830 0 0 {name=l373 lab=hn9}
C {lab_pin.sym} 1840 3800 0 0 {name=l374 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 3800 0 0 {name=H24 l=12u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 3770 0 0 {name=l375 lab=hn9}
C {lab_pin.sym} 2060 3800 0 0 {name=l376 lab=h1n}
C {lab_pin.sym} 2100 3830 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 2100 3800 0 0 {name=l378 lab=vss}
T {sink units under H11} 0 3850 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4060 0 0 {name=H25 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4090 0 0 {name=l379 lab=hp1}
C {lab_pin.sym} -20 4060 0 0 {name=l380 lab=h2p}
C {lab_pin.sym} 20 4030 0 0 {name=l381 lab=hp2}
C {lab_pin.sym} 20 4060 0 0 {name=l382 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 4060 0 0 {name=H26 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4090 0 0 {name=l383 lab=hp2}
C {lab_pin.sym} 240 4060 0 0 {name=l384 lab=h2p}
C {lab_pin.sym} 280 4030 0 0 {name=l385 lab=hp3}
C {lab_pin.sym} 280 4060 0 0 {name=l386 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 4060 0 0 {name=H27 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4090 0 0 {name=l387 lab=hp3}
C {lab_pin.sym} 500 4060 0 0 {name=l388 lab=h2p}
C {lab_pin.sym} 540 4030 0 0 {name=l389 lab=hp4}
C {lab_pin.sym} 540 4060 0 0 {name=l390 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 4060 0 0 {name=H28 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 4090 0 0 {name=l391 lab=hp4}
C {lab_pin.sym} 760 4060 0 0 {name=l392 lab=h2p}
C {lab_pin.sym} 800 4030 0 0 {name=l393 lab=hp5}
C {lab_pin.sym} 800 4060 0 0 {name=l394 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 4060 0 0 {name=H29 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4090 0 0 {name=l395 lab=hp5}
C {lab_pin.sym} 1020 4060 0 0 {name=l396 lab=h2p}
C {lab_pin.sym} 1060 4030 0 0 {name=l397 lab=hp6}
C {lab_pin.sym} 1060 4060 0 0 {name=l398 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 4060 0 0 {name=H30 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 4090 0 0 {name=l399 lab=hp6}
C {lab_pin.sym} 1280 4060 0 0 {name=l400 lab=h2p}
C {lab_pin.sym} 1320 4030 0 0 {name=l401 lab=hp7}
C {lab_pin.sym} 1320 4060 0 0 {name=l402 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 4060 0 0 {name=H31 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4090 0 0 {name=l403 lab=hp7}
C {lab_pin.sym} 1540 4060 0 0 {name=l404 lab=h2p}
C {lab_pin.sym} 1580 4030 0 0 {name=l405 lab=hp8}
C {lab_pin.sym} 1580 4060 0 0 {name=l406 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 4060 0 0 {name=H32 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 4090 0 0 {name=l407 lab=hp8}
C {lab_pin.sym} 1800 4060 0 0 {name=l408 lab=h2p}
C {lab_pin.sym} 1840 4030 0 0 {name=l409 lab=hp9}
C {lab_pin.sym} 1840 4060 0 0 {name=l410 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 4060 0 0 {name=H33 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 4090 0 0 {name=l411 lab=hp9}
C {lab_pin.sym} 2060 4060 0 0 {name=l412 lab=h2p}
C {lab_pin.sym} 2100 4030 0 0 {name=l413 lab=vdda}
C {lab_pin.sym} 2100 4060 0 0 {name=l414 lab=vdda}
T {source units over H14} 0 4110 0 0 0 0.2 0.2 {}
T {series units of the reference diode and its precise copies} 2600 -510 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -400 0 0 {name=DIB l=1u w=42u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 0 {name=l901 lab=di1}
C {lab_pin.sym} 2580 -400 0 0 {name=l902 lab=ibias}
C {lab_pin.sym} 2620 -370 0 0 {name=l903 lab=di2}
C {lab_pin.sym} 2620 -400 0 0 {name=l904 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 -400 0 0 {name=DIC l=1u w=42u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -430 0 0 {name=l905 lab=di2}
C {lab_pin.sym} 2840 -400 0 0 {name=l906 lab=ibias}
C {lab_pin.sym} 2880 -370 0 0 {name=l907 lab=di3}
C {lab_pin.sym} 2880 -400 0 0 {name=l908 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 -400 0 0 {name=DID l=1u w=42u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -430 0 0 {name=l909 lab=di3}
C {lab_pin.sym} 3100 -400 0 0 {name=l910 lab=ibias}
C {lab_pin.sym} 3140 -370 0 0 {name=l911 lab=vss}
C {lab_pin.sym} 3140 -400 0 0 {name=l912 lab=vss}
T {bottom of the reference diode} 3080 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -140 0 0 {name=B1B l=1u w=10.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -170 0 0 {name=l913 lab=b1a}
C {lab_pin.sym} 2580 -140 0 0 {name=l914 lab=ibias}
C {lab_pin.sym} 2620 -110 0 0 {name=l915 lab=b1b}
C {lab_pin.sym} 2620 -140 0 0 {name=l916 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 -140 0 0 {name=B1C l=1u w=10.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -170 0 0 {name=l917 lab=b1b}
C {lab_pin.sym} 2840 -140 0 0 {name=l918 lab=ibias}
C {lab_pin.sym} 2880 -110 0 0 {name=l919 lab=b1c}
C {lab_pin.sym} 2880 -140 0 0 {name=l920 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 -140 0 0 {name=B1D l=1u w=10.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -170 0 0 {name=l921 lab=b1c}
C {lab_pin.sym} 3100 -140 0 0 {name=l922 lab=ibias}
C {lab_pin.sym} 3140 -110 0 0 {name=l923 lab=vss}
C {lab_pin.sym} 3140 -140 0 0 {name=l924 lab=vss}
T {bottom of B1} 3080 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 120 0 0 {name=S4B l=1u w=95u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 90 0 0 {name=l925 lab=s4a}
C {lab_pin.sym} 2580 120 0 0 {name=l926 lab=ibias}
C {lab_pin.sym} 2620 150 0 0 {name=l927 lab=s4b}
C {lab_pin.sym} 2620 120 0 0 {name=l928 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 120 0 0 {name=S4C l=1u w=95u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 90 0 0 {name=l929 lab=s4b}
C {lab_pin.sym} 2840 120 0 0 {name=l930 lab=ibias}
C {lab_pin.sym} 2880 150 0 0 {name=l931 lab=s4c}
C {lab_pin.sym} 2880 120 0 0 {name=l932 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 120 0 0 {name=S4D l=1u w=95u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 90 0 0 {name=l933 lab=s4c}
C {lab_pin.sym} 3100 120 0 0 {name=l934 lab=ibias}
C {lab_pin.sym} 3140 150 0 0 {name=l935 lab=vss}
C {lab_pin.sym} 3140 120 0 0 {name=l936 lab=vss}
T {bottom of S4} 3080 170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 380 0 0 {name=B14 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 410 0 0 {name=l937 lab=vcq}
C {lab_pin.sym} 2580 380 0 0 {name=l938 lab=vcq}
C {lab_pin.sym} 2620 350 0 0 {name=l939 lab=vdda}
C {lab_pin.sym} 2620 380 0 0 {name=l940 lab=vdda}
T {stage-1 cascode bias, copy of the CSA input cascode bias} 2560 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 380 0 0 {name=B15 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 350 0 0 {name=l941 lab=vcq}
C {lab_pin.sym} 2840 380 0 0 {name=l942 lab=ibias}
C {lab_pin.sym} 2880 410 0 0 {name=l943 lab=vss}
C {lab_pin.sym} 2880 380 0 0 {name=l944 lab=vss}
T {5 uA} 2820 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=PZ9 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l1001 lab=in}
C {lab_pin.sym} -20 640 0 0 {name=l1002 lab=vgf}
C {lab_pin.sym} 20 610 0 0 {name=l1003 lab=x}
C {lab_pin.sym} 20 640 0 0 {name=l1004 lab=in}
T {copy unit of the feedback MOS} -40 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 640 0 0 {name=PZ10 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 670 0 0 {name=l1005 lab=in}
C {lab_pin.sym} 240 640 0 0 {name=l1006 lab=vgf}
C {lab_pin.sym} 280 610 0 0 {name=l1007 lab=x}
C {lab_pin.sym} 280 640 0 0 {name=l1008 lab=in}
T {copy unit of the feedback MOS} 220 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 640 0 0 {name=PZ11 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 0 {name=l1009 lab=in}
C {lab_pin.sym} 500 640 0 0 {name=l1010 lab=vgf}
C {lab_pin.sym} 540 610 0 0 {name=l1011 lab=x}
C {lab_pin.sym} 540 640 0 0 {name=l1012 lab=in}
T {copy unit of the feedback MOS} 480 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 640 0 0 {name=PZ12 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l1013 lab=in}
C {lab_pin.sym} 760 640 0 0 {name=l1014 lab=vgf}
C {lab_pin.sym} 800 610 0 0 {name=l1015 lab=x}
C {lab_pin.sym} 800 640 0 0 {name=l1016 lab=in}
T {copy unit of the feedback MOS} 740 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 640 0 0 {name=PZ13 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 0 {name=l1017 lab=in}
C {lab_pin.sym} 1020 640 0 0 {name=l1018 lab=vgf}
C {lab_pin.sym} 1060 610 0 0 {name=l1019 lab=x}
C {lab_pin.sym} 1060 640 0 0 {name=l1020 lab=in}
T {copy unit of the feedback MOS} 1000 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 640 0 0 {name=PZ14 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l1021 lab=in}
C {lab_pin.sym} 1280 640 0 0 {name=l1022 lab=vgf}
C {lab_pin.sym} 1320 610 0 0 {name=l1023 lab=x}
C {lab_pin.sym} 1320 640 0 0 {name=l1024 lab=in}
T {copy unit of the feedback MOS} 1260 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 640 0 0 {name=PZ15 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 670 0 0 {name=l1025 lab=in}
C {lab_pin.sym} 1540 640 0 0 {name=l1026 lab=vgf}
C {lab_pin.sym} 1580 610 0 0 {name=l1027 lab=x}
C {lab_pin.sym} 1580 640 0 0 {name=l1028 lab=in}
T {copy unit of the feedback MOS} 1520 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 640 0 0 {name=PZ16 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 670 0 0 {name=l1029 lab=in}
C {lab_pin.sym} 1800 640 0 0 {name=l1030 lab=vgf}
C {lab_pin.sym} 1840 610 0 0 {name=l1031 lab=x}
C {lab_pin.sym} 1840 640 0 0 {name=l1032 lab=in}
T {copy unit of the feedback MOS} 1780 690 0 0 0 0.2 0.2 {}
T {sixteen 0.5/40 units, eight times the feedback MOS's two, so each unit matches a feedback unit} 0 730 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -140 0 0 {name=CS model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -170 0 0 {name=l1050 lab=ishape}
C {lab_pin.sym} 1040 -110 0 0 {name=l1051 lab=vss}
T {1 pF bypass of the ISHAPE diode, as IBIAS has in the CSA: the pin node had only device capacitance, and the start-up bench at ss stopped as the holder came into regulation} 1000 -90 0 0 0 0.2 0.2 {}
