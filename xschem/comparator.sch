v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vddd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode, 10 uA} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {5 uA to the PMOS diode} 160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdda}
T {PMOS bias diode} 360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdda}
T {tail 10 uA} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=nodea}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=tail}
T {PMOS pair: input down to 0.55 V} 760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M6 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=nodeb}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=tail}
T {body on tail for headroom} 960 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5e-6 l=216e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 lab=nodea}
C {lab_pin.sym} 1200 30 0 0 {name=l26 lab=vss}
T {110 kOhm load: 0.58 V, gain 5} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2 w=0.5e-6 l=216e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l27 lab=nodeb}
C {lab_pin.sym} 1400 30 0 0 {name=l28 lab=vss}
T {110 kOhm load: 0.58 V, gain 5} 1360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=tail2}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vdda}
T {1.3 uA: sets the 40 ns delay} -40 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l33 lab=tail2}
C {lab_pin.sym} 180 300 0 0 {name=l34 lab=nodea}
C {lab_pin.sym} 220 330 0 0 {name=l35 lab=noded}
C {lab_pin.sym} 220 300 0 0 {name=l36 lab=tail2}
T {offset divided by the first gain} 160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=tail2}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=nodeb}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=nodec}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=tail2}
T {offset divided by the first gain} 360 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M10 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=noded}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=noded}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=vss}
T {long mirror: low gm, 8 um2} 560 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M11 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l45 lab=nodec}
C {lab_pin.sym} 780 300 0 0 {name=l46 lab=noded}
C {lab_pin.sym} 820 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l48 lab=vss}
T {long mirror: low gm, 8 um2} 760 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l49 lab=pdown}
C {lab_pin.sym} 980 300 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 1020 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l52 lab=vss}
T {5 uA into the logic side} 960 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l53 lab=vddd}
C {lab_pin.sym} 1180 300 0 0 {name=l54 lab=pdown}
C {lab_pin.sym} 1220 330 0 0 {name=l55 lab=pdown}
C {lab_pin.sym} 1220 300 0 0 {name=l56 lab=vddd}
T {logic-side diode} 1160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l57 lab=vddd}
C {lab_pin.sym} 1380 300 0 0 {name=l58 lab=pdown}
C {lab_pin.sym} 1420 330 0 0 {name=l59 lab=nodex}
C {lab_pin.sym} 1420 300 0 0 {name=l60 lab=vddd}
T {5 uA pull-up on VDDD} 1360 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=nodex}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=nodec}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vss}
T {HV switch shifts down to VDDD} -40 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l65 lab=nodey}
C {lab_pin.sym} 180 600 0 0 {name=l66 lab=nodex}
C {lab_pin.sym} 220 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l68 lab=vss}
T {output inverters} 160 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l69 lab=vddd}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=nodex}
C {lab_pin.sym} 420 630 0 0 {name=l71 lab=nodey}
C {lab_pin.sym} 420 600 0 0 {name=l72 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=out}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=nodey}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l77 lab=vddd}
C {lab_pin.sym} 780 600 0 0 {name=l78 lab=nodey}
C {lab_pin.sym} 820 630 0 0 {name=l79 lab=out}
C {lab_pin.sym} 820 600 0 0 {name=l80 lab=vddd}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l81 lab=out}
C {lab_pin.sym} 1000 630 0 0 {name=l82 lab=vss}
T {wire to the control} 960 650 0 0 0.15 0.15 {}
T {The first stage has resistor loads, so its output level does not
follow the input and the delay is the same over the input range.
Its gain of about 5 divides the offset of the second stage, whose
mirror would otherwise add more offset than the input pair.} 0 900 0 0 0.15 0.15 {}
T {The second stage runs on 1.3 uA, which holds the delay near
40 ns at every corner. At 10 uA it was 14 to 18 ns.} 0 1000 0 0 0.15 0.15 {}
T {============================================================
comparator.sch : continuous-time, output on VDDD
============================================================} 0 -560 0 0 0.3 0.3 {}
