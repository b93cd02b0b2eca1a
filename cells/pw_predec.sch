v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=A1}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=P0}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=P1}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=P2}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=P3}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VDDP}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
T {pw_predec: static 2-to-4 predecoder on VDDP, P_i high when {A1,A0} = i} -400 -520 0 0 0.25 0.25 {}
T {A0, A1 come from pw_seq on VDD (full swing, may be high while VDDP is 0 V: gates only); 10 um of gate on each} -400 -490 0 0 0.25 0.25 {}
T {load per P: 4 row NAND3 inputs of pw_wldrv (about 10 fF) + 10 fF wire} -400 -460 0 0 0.25 0.25 {}
T {MPI0: 1.2u: drives two NOR inputs (7.6 um of gate); its rise ends the old row's select} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPI0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l9 lab=A0}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l10 lab=VDDP}
C {devices/lab_pin.sym} 20 -180 2 0 {name=l11 lab=VDDP}
C {devices/lab_pin.sym} 20 -120 2 0 {name=l12 lab=A0B}
T {MNI0: 1.2u: its fall starts the slowest edge (P rise through the PMOS pair); 0.3u took 200 ps} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=A0}
C {devices/lab_pin.sym} 20 0 2 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l15 lab=A0B}
C {devices/lab_pin.sym} 20 30 2 0 {name=l16 lab=VSS}
T {MPI1: as MPI0} 460 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MPI1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l17 lab=A1}
C {devices/lab_pin.sym} 420 -150 2 0 {name=l18 lab=VDDP}
C {devices/lab_pin.sym} 420 -180 2 0 {name=l19 lab=VDDP}
C {devices/lab_pin.sym} 420 -120 2 0 {name=l20 lab=A1B}
T {MNI1: as MNI0} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNI1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l21 lab=A1}
C {devices/lab_pin.sym} 420 0 2 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l23 lab=A1B}
C {devices/lab_pin.sym} 420 30 2 0 {name=l24 lab=VSS}
T {MPA0: series pair 3u each: P rise into 20 fF (4 NAND3 inputs + wire) in about 80 ps at tt} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPA0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=A0}
C {devices/lab_pin.sym} 20 300 2 0 {name=l26 lab=VDDP}
C {devices/lab_pin.sym} 20 270 2 0 {name=l27 lab=VDDP}
C {devices/lab_pin.sym} 20 330 2 0 {name=l28 lab=x0}
T {MPB0: second of the series pair} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MPB0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 450 0 0 {name=l29 lab=A1}
C {devices/lab_pin.sym} 20 450 2 0 {name=l30 lab=VDDP}
C {devices/lab_pin.sym} 20 420 2 0 {name=l31 lab=x0}
C {devices/lab_pin.sym} 20 480 2 0 {name=l32 lab=P0}
T {MNA0: one NMOS pulls P down: 0.8u deselects the old row as fast as the new one rises} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNA0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l33 lab=A0}
C {devices/lab_pin.sym} 20 600 2 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 20 570 2 0 {name=l35 lab=P0}
C {devices/lab_pin.sym} 20 630 2 0 {name=l36 lab=VSS}
T {MNB0: as MNA0} 260 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNB0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l37 lab=A1}
C {devices/lab_pin.sym} 220 600 2 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 220 570 2 0 {name=l39 lab=P0}
C {devices/lab_pin.sym} 220 630 2 0 {name=l40 lab=VSS}
T {MPA1: as MPA0} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPA1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l41 lab=A0B}
C {devices/lab_pin.sym} 420 300 2 0 {name=l42 lab=VDDP}
C {devices/lab_pin.sym} 420 270 2 0 {name=l43 lab=VDDP}
C {devices/lab_pin.sym} 420 330 2 0 {name=l44 lab=x1}
T {MPB1: second of the series pair} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MPB1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 450 0 0 {name=l45 lab=A1}
C {devices/lab_pin.sym} 420 450 2 0 {name=l46 lab=VDDP}
C {devices/lab_pin.sym} 420 420 2 0 {name=l47 lab=x1}
C {devices/lab_pin.sym} 420 480 2 0 {name=l48 lab=P1}
T {MNA1: as MNA0} 460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNA1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l49 lab=A0B}
C {devices/lab_pin.sym} 420 600 2 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 420 570 2 0 {name=l51 lab=P1}
C {devices/lab_pin.sym} 420 630 2 0 {name=l52 lab=VSS}
T {MNB1: as MNA0} 660 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNB1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 600 0 0 {name=l53 lab=A1}
C {devices/lab_pin.sym} 620 600 2 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 620 570 2 0 {name=l55 lab=P1}
C {devices/lab_pin.sym} 620 630 2 0 {name=l56 lab=VSS}
T {MPA2: as MPA0} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPA2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l57 lab=A0}
C {devices/lab_pin.sym} 820 300 2 0 {name=l58 lab=VDDP}
C {devices/lab_pin.sym} 820 270 2 0 {name=l59 lab=VDDP}
C {devices/lab_pin.sym} 820 330 2 0 {name=l60 lab=x2}
T {MPB2: second of the series pair} 860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MPB2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 0 {name=l61 lab=A1B}
C {devices/lab_pin.sym} 820 450 2 0 {name=l62 lab=VDDP}
C {devices/lab_pin.sym} 820 420 2 0 {name=l63 lab=x2}
C {devices/lab_pin.sym} 820 480 2 0 {name=l64 lab=P2}
T {MNA2: as MNA0} 860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNA2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l65 lab=A0}
C {devices/lab_pin.sym} 820 600 2 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 820 570 2 0 {name=l67 lab=P2}
C {devices/lab_pin.sym} 820 630 2 0 {name=l68 lab=VSS}
T {MNB2: as MNA0} 1060 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MNB2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 600 0 0 {name=l69 lab=A1B}
C {devices/lab_pin.sym} 1020 600 2 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1020 570 2 0 {name=l71 lab=P2}
C {devices/lab_pin.sym} 1020 630 2 0 {name=l72 lab=VSS}
T {MPA3: as MPA0} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPA3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l73 lab=A0B}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l74 lab=VDDP}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l75 lab=VDDP}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l76 lab=x3}
T {MPB3: second of the series pair} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 450 0 0 {name=MPB3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l77 lab=A1B}
C {devices/lab_pin.sym} 1220 450 2 0 {name=l78 lab=VDDP}
C {devices/lab_pin.sym} 1220 420 2 0 {name=l79 lab=x3}
C {devices/lab_pin.sym} 1220 480 2 0 {name=l80 lab=P3}
T {MNA3: as MNA0} 1260 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNA3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l81 lab=A0B}
C {devices/lab_pin.sym} 1220 600 2 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l83 lab=P3}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l84 lab=VSS}
T {MNB3: as MNA0} 1460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNB3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l85 lab=A1B}
C {devices/lab_pin.sym} 1420 600 2 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1420 570 2 0 {name=l87 lab=P3}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l88 lab=VSS}
