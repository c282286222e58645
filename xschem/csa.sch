v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
csa.sch : folded-cascode charge amplifier core
============================================================} -400 -640 0 0 0.3 0.3 {}
C {ipin.sym} -600 -640 0 0 {name=p1 lab=in}
C {opin.sym} -600 -600 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=inj}
C {iopin.sym} -600 -520 0 0 {name=p4 lab=fb}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=vgf}
C {iopin.sym} -600 -440 0 0 {name=p6 lab=vdda}
C {iopin.sym} -600 -400 0 0 {name=p7 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p8 lab=sn}
C {ipin.sym} -600 -320 0 0 {name=p9 lab=nb}
C {ipin.sym} -600 -280 0 0 {name=p10 lab=vcp1f}
C {ipin.sym} -600 -240 0 0 {name=p11 lab=vcn1}
C {ipin.sym} -600 -200 0 0 {name=p12 lab=vcn}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=vcp}
C {ipin.sym} -600 -120 0 0 {name=p14 lab=vbp}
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
C {sg13g2_pr/cap_cmim.sym} 780 380 0 0 {name=CF model=cap_cmim w=5.45u l=5.45u m=1 spiceprefix=X}
C {lab_pin.sym} 780 350 0 0 {name=l85 lab=fb}
C {lab_pin.sym} 780 410 0 0 {name=l86 lab=in}
T {45.4 fF, and 3.5 fF from IN to FB in the drawn core make the 48.8 fF of Cinj} 740 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 380 0 0 {name=CI model=cap_cmim w=5.65u l=5.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 350 0 0 {name=l87 lab=inj}
C {lab_pin.sym} 1040 410 0 0 {name=l88 lab=in}
T {48.8 fF, the total of Cf with its wiring} 1000 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 380 0 0 {name=MS l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 350 0 0 {name=l153 lab=fb}
C {lab_pin.sym} 1980 380 0 0 {name=l154 lab=in}
C {lab_pin.sym} 2020 410 0 0 {name=l155 lab=in}
C {lab_pin.sym} 2020 380 0 0 {name=l156 lab=vdda}
T {MS: start-up clamp, lifts IN while FB sits near VDDA, off with 30 mV across it in use; 0.5/4 um for little leakage on IN; well on VDDA so that its gate capacitance loads IN, not Cf} 1900 430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 380 0 0 {name=MF2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -240 410 0 0 {name=l301 lab=fb}
C {lab_pin.sym} -280 380 0 0 {name=l302 lab=vgf}
C {lab_pin.sym} -240 350 0 0 {name=l303 lab=in}
C {lab_pin.sym} -240 380 0 0 {name=l304 lab=fb}
T {feedback MOS unit 2 of 2: two 20 um2 units halve its current spread against one 10 um2 device} -300 450 0 0 0 0.2 0.2 {}
