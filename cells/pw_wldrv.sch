v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pw_wldrv: word-line NAND3 and driver for one row} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -340 0 0 {name=p41 lab=PA}
C {devices/ipin.sym} -400 -320 0 0 {name=p42 lab=PB}
C {devices/ipin.sym} -400 -300 0 0 {name=p43 lab=WLEN}
C {devices/ipin.sym} -400 -280 0 0 {name=p44 lab=ISO}
C {devices/opin.sym} -400 -260 0 0 {name=p45 lab=WL}
C {devices/iopin.sym} -400 -240 0 0 {name=p46 lab=VDDP}
C {devices/iopin.sym} -400 -220 0 0 {name=p47 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p48 lab=VSS}
T {WL = PA and PB and WLEN and not ISO: NAND3, then NOR2(X, ISO) as driver; its ISO NMOS is the clamp.} -400 -150 0 0 0.2 0.2 {}
T {VDD carries no device here: the clamp's gate ISO comes from the VDD domain.} -400 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l1 lab=PA}
C {devices/lab_pin.sym} 20 -80 2 0 {name=l2 lab=VDDP}
C {devices/lab_pin.sym} 20 -50 2 0 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 20 -20 2 0 {name=l4 lab=X}
T {NAND3 pull-up (PA, static)} 70 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -50 0 0 {name=MPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 320 -80 2 0 {name=l6 lab=VDDP}
C {devices/lab_pin.sym} 320 -50 2 0 {name=l7 lab=VDDP}
C {devices/lab_pin.sym} 320 -20 2 0 {name=l8 lab=X}
T {NAND3 pull-up} 370 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 0 {name=MPW l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l9 lab=WLEN}
C {devices/lab_pin.sym} 620 -80 2 0 {name=l10 lab=VDDP}
C {devices/lab_pin.sym} 620 -50 2 0 {name=l11 lab=VDDP}
C {devices/lab_pin.sym} 620 -20 2 0 {name=l12 lab=X}
T {WLEN pull-up: X rising is the word line's kill, so it is the widest pull-up} 670 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l13 lab=WLEN}
C {devices/lab_pin.sym} 20 120 2 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 20 150 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 180 2 0 {name=l16 lab=N1}
T {WLEN, the late input, next to X; narrow to keep WLEN light (17 rows)} 70 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNB l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 250 0 0 {name=l17 lab=PB}
C {devices/lab_pin.sym} 20 220 2 0 {name=l18 lab=N1}
C {devices/lab_pin.sym} 20 250 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 280 2 0 {name=l20 lab=N2}
T {NAND3 stack} 70 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MNA l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 350 0 0 {name=l21 lab=PA}
C {devices/lab_pin.sym} 20 320 2 0 {name=l22 lab=N2}
C {devices/lab_pin.sym} 20 350 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 380 2 0 {name=l24 lab=VSS}
T {NAND3 stack} 70 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MPI l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 0 {name=l25 lab=ISO}
C {devices/lab_pin.sym} 620 120 2 0 {name=l26 lab=VDDP}
C {devices/lab_pin.sym} 620 150 2 0 {name=l27 lab=VDDP}
C {devices/lab_pin.sym} 620 180 2 0 {name=l28 lab=Y}
T {cuts the WL pull-up while ISO (ISO at VDD keeps it off as VDDP ramps)} 670 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPD l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 250 0 0 {name=l29 lab=X}
C {devices/lab_pin.sym} 620 220 2 0 {name=l30 lab=Y}
C {devices/lab_pin.sym} 620 250 2 0 {name=l31 lab=VDDP}
C {devices/lab_pin.sym} 620 280 2 0 {name=l32 lab=WL}
T {WL pull-up, 2 x 6u in series: 32 access gates + 10 fF wire (~55 fF)} 670 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MND l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l33 lab=X}
C {devices/lab_pin.sym} 620 370 2 0 {name=l34 lab=WL}
C {devices/lab_pin.sym} 620 400 2 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 620 430 2 0 {name=l36 lab=VSS}
T {WL pull-down: the kill edge, ~55 fF to 50% in ~45 ps} 670 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 400 0 0 {name=l37 lab=ISO}
C {devices/lab_pin.sym} 920 370 2 0 {name=l38 lab=WL}
C {devices/lab_pin.sym} 920 400 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 430 2 0 {name=l40 lab=VSS}
T {always-on clamp: holds WL at VSS while ISO, VDDP collapsed or not} 970 380 0 0 0.15 0.15 {}
