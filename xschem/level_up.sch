v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {opin.sym} -400 -320 0 0 {name=p3 lab=outb}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vddd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input inverter} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vddd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vddd}
T {1.2 V side} 160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=nodea}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {wide: 1.08 V gate drive} 360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=nodeb}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {wide: 1.08 V gate drive} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=nodea}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=nodeb}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdda}
T {long L limits pull-up} 760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=nodeb}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=nodea}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdda}
T {long L limits pull-up} 960 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=nodea}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {output inverter} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M8 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=nodea}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdda}
T {drives a few 100 fF} 1360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=outb}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=nodeb}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {output inverter} -40 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=M10 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l37 lab=outb}
C {lab_pin.sym} 180 300 0 0 {name=l38 lab=nodeb}
C {lab_pin.sym} 220 270 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 220 300 0 0 {name=l40 lab=vdda}
T {drives a few 100 fF} 160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l41 lab=out}
C {lab_pin.sym} 400 330 0 0 {name=l42 lab=vss}
T {wire to the analog block} 360 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l43 lab=outb}
C {lab_pin.sym} 600 330 0 0 {name=l44 lab=vss}
T {wire to the analog block} 560 350 0 0 0.15 0.15 {}
T {============================================================
level_up.sch : contention-free 1.2 V to VDDA shifter
============================================================} 0 -560 0 0 0.3 0.3 {}
