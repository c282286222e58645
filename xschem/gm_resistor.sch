v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
gm_resistor.sch : slew-limited transconductor resistor
============================================================} -400 -640 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {follower pair with source resistor} 0 -510 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=d1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vss}
T {weak inversion for high gm} -40 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -400 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -430 0 0 {name=l5 lab=d2}
C {lab_pin.sym} 240 -400 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 280 -370 0 0 {name=l7 lab=s2}
C {lab_pin.sym} 280 -400 0 0 {name=l8 lab=vss}
T {matched to M1} 220 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -400 0 0 {name=RS w=0.5e-6 l=86.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -430 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 520 -370 0 0 {name=l10 lab=s2}
T {46k, R_eff with 1/gm, range 0.28 V at this tail} 480 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -400 0 0 {name=T1 l=4u w=4.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l11 lab=s1}
C {lab_pin.sym} 760 -400 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 800 -370 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 800 -400 0 0 {name=l14 lab=vss}
T {5.1 uA from ISHAPE, slews late enough to balance the CR} 740 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -400 0 0 {name=T2 l=4u w=4.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 0 {name=l15 lab=s2}
C {lab_pin.sym} 1020 -400 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 1060 -370 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1060 -400 0 0 {name=l18 lab=vss}
T {5.1 uA from ISHAPE} 1000 -350 0 0 0 0.2 0.2 {}
T {output mirrors, 1/100 overall} 0 -250 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=P1 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l19 lab=d1}
C {lab_pin.sym} -20 -140 0 0 {name=l20 lab=d1}
C {lab_pin.sym} 20 -170 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 20 -140 0 0 {name=l22 lab=vdda}
T {equal L keeps the ratio} -40 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -140 0 0 {name=P2 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -110 0 0 {name=l23 lab=d2}
C {lab_pin.sym} 240 -140 0 0 {name=l24 lab=d2}
C {lab_pin.sym} 280 -170 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 280 -140 0 0 {name=l26 lab=vdda}
T {equal L keeps the ratio} 220 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -140 0 0 {name=O1 l=14u w=1.92u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -110 0 0 {name=l27 lab=out}
C {lab_pin.sym} 500 -140 0 0 {name=l28 lab=d1}
C {lab_pin.sym} 540 -170 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 540 -140 0 0 {name=l30 lab=vdda}
T {1/100 source, long for matching and narrow for little capacitance} 480 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -140 0 0 {name=O2 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -110 0 0 {name=l31 lab=n2}
C {lab_pin.sym} 760 -140 0 0 {name=l32 lab=d2}
C {lab_pin.sym} 800 -170 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 800 -140 0 0 {name=l34 lab=vdda}
T {1/2 first stage, so the diode node stays fast} 740 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -140 0 0 {name=N2 l=4u w=27u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -170 0 0 {name=l35 lab=n2}
C {lab_pin.sym} 1020 -140 0 0 {name=l36 lab=n2}
C {lab_pin.sym} 1060 -110 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1060 -140 0 0 {name=l38 lab=vss}
T {2.5 uA diode} 1000 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -140 0 0 {name=O3 l=14u w=2.23u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 0 {name=l39 lab=out}
C {lab_pin.sym} 1280 -140 0 0 {name=l40 lab=n2}
C {lab_pin.sym} 1320 -110 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1320 -140 0 0 {name=l42 lab=vss}
T {1/50 second stage, wider than O1 so the two halves balance at zero input} 1260 -90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 -140 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 -170 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1560 -110 0 0 {name=l44 lab=vss}
T {wire to the next stage} 1520 -90 0 0 0 0.2 0.2 {}
