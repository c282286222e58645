v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=peak}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=peakb}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode, 10 uA} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {0.5 uA to the PMOS diode} 160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdda}
T {PMOS bias diode in weak inversion} 360 50 0 0 0.15 0.15 {}
T {PMOS sources in weak inversion stay saturated
close to VDDA, so the bleeds can lift the mirror
gate far enough to cut the output device off.} 360 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=2u w=28u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdda}
T {tail 6 uA} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=nodea}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=in}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdda}
T {PMOS pair: input down to 0.55 V} 760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M6 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=drive}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=out}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdda}
T {Bodies on VDDA, so the tail swing after a
peak does not couple through the gate onto Ch.} 960 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=nodea}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=nodea}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=srca}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {mirror load, small for a fast mirror pole} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=drive}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=nodea}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=srcb}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {mirror load, small for a fast mirror pole} 1360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=mirror}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=drive}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {2.5 uA at the load density} -40 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l37 lab=mirror}
C {lab_pin.sym} 180 300 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 220 270 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 220 300 0 0 {name=l40 lab=vdda}
T {one-sided mirror} 160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M15 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l41 lab=mirror}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 420 270 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 420 300 0 0 {name=l44 lab=vdda}
T {0.5 uA bleed: Ch charger off below it} 360 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M11 l=1u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l45 lab=out}
C {lab_pin.sym} 580 300 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 620 270 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 620 300 0 0 {name=l48 lab=vdda}
T {x4 output device onto Ch} 560 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M12 l=2.4u w=1.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l49 lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l50 lab=sink}
C {lab_pin.sym} 820 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l52 lab=vss}
T {8 uA sink, track only, 0.4 um fingers} 760 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 980 300 0 0 {name=l54 lab=peakb}
C {lab_pin.sym} 1020 330 0 0 {name=l55 lab=sink}
C {lab_pin.sym} 1020 300 0 0 {name=l56 lab=vss}
T {sink gate on in track} 960 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l57 lab=sink}
C {lab_pin.sym} 1180 300 0 0 {name=l58 lab=peak}
C {lab_pin.sym} 1220 330 0 0 {name=l59 lab=dis}
C {lab_pin.sym} 1220 300 0 0 {name=l60 lab=vss}
T {sink off in hold} 1160 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=R1 w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 270 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1400 330 0 0 {name=l62 lab=hold}
T {20 kOhm: zero for the loop} 1360 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l63 lab=hold}
C {lab_pin.sym} 0 630 0 0 {name=l64 lab=vss}
T {Ch 2 pF} -40 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C2 model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l65 lab=drive}
C {lab_pin.sym} 200 630 0 0 {name=l66 lab=vss}
T {570 fF dominant pole} 160 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l67 lab=out}
C {lab_pin.sym} 400 630 0 0 {name=l68 lab=vss}
T {wire to the comparator} 360 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M16 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l69 lab=dis}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 620 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l72 lab=vss}
T {0.5 uA: sink fades out over 0.4 us} 560 650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C4 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l73 lab=sink}
C {lab_pin.sym} 800 630 0 0 {name=l74 lab=vss}
T {300 fF on the sink gate} 760 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=M17 l=2u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l75 lab=vdda}
C {lab_pin.sym} 980 600 0 0 {name=l76 lab=pbias}
C {lab_pin.sym} 1020 630 0 0 {name=l77 lab=mirror}
C {lab_pin.sym} 1020 600 0 0 {name=l78 lab=vdda}
T {1.8 uA bleed, equal to the replica} 960 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M19 l=2.7u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l83 lab=repd}
C {lab_pin.sym} 1180 600 0 0 {name=l84 lab=sink}
C {lab_pin.sym} 1220 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l86 lab=vss}
T {sink finger replica, 10% long} 1160 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=M21 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l91 lab=mirror}
C {lab_pin.sym} 1380 600 0 0 {name=l92 lab=tail}
C {lab_pin.sym} 1420 630 0 0 {name=l93 lab=repd}
C {lab_pin.sym} 1420 600 0 0 {name=l94 lab=vss}
T {cascode: replica drain near out} 1360 650 0 0 0.15 0.15 {}
T {Hold does not switch the sink off at once. Its gate is
discharged slowly, and the replica hands the bleed to the
mirror as the sink fades, so the output device follows the
sink down without the loop moving and no charge is left on
Ch. The replica is 10% weak so that the output device ends
below the sink, an error that the loop can still correct.} 1000 720 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R2 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l95 lab=srca}
C {lab_pin.sym} 1200 930 0 0 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 900 0 0 {name=R3 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 870 0 0 {name=l97 lab=srcb}
C {lab_pin.sym} 1400 930 0 0 {name=l98 lab=vss}
T {100 kOhm degeneration of the load pair} 1160 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l99 lab=srca}
C {lab_pin.sym} 1600 930 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=C6 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l101 lab=srcb}
C {lab_pin.sym} 1800 930 0 0 {name=l102 lab=vss}
T {150 fF across each degeneration: 2.5 deg at ff} 1560 950 0 0 0.15 0.15 {}
T {The capacitors bypass the degeneration near the loop's crossover
and keep it at DC, where it matters for the held value's offset.
They also hold the pair's imbalance from a hold for about 15 ns
after PEAK falls, which lowers the held node further after a hold,
so they are no larger than the margin needs (0.3 pF added 40 mV).} 1560 990 0 0 0.15 0.15 {}
T {The loads' threshold mismatch reaches the held value scaled by
their transconductance over the input pair's. Degeneration cuts
that ratio from 0.9 to about 0.2 without adding capacitance on
nodea, which larger loads would put on the loop's mirror pole.
The 0.35 V drop still leaves the pair saturated at 0.55 V in.} 1160 990 0 0 0.15 0.15 {}
T {============================================================
peak_hold.sch : track and one-sided peak hold
============================================================} 0 -560 0 0 0.3 0.3 {}
