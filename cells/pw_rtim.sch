v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pw_rtim: replica timing (k = 8)} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -340 0 0 {name=p103 lab=WLGO}
C {devices/ipin.sym} -400 -320 0 0 {name=p104 lab=RD}
C {devices/iopin.sym} -400 -300 0 0 {name=p105 lab=RBL}
C {devices/ipin.sym} -400 -280 0 0 {name=p106 lab=ISO}
C {devices/opin.sym} -400 -260 0 0 {name=p107 lab=RWL}
C {devices/opin.sym} -400 -240 0 0 {name=p108 lab=WLEN}
C {devices/opin.sym} -400 -220 0 0 {name=p109 lab=SAE}
C {devices/iopin.sym} -400 -200 0 0 {name=p110 lab=VDDP}
C {devices/iopin.sym} -400 -180 0 0 {name=p111 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p112 lab=VSS}
T {Replica timing, k = 8 replica cells on RBL. L set by DET while WLGO, cleared while WLGO low (reset-dominant).} -400 -150 0 0 0.2 0.2 {}
T {WLEN = WLGO and not L (to the 16 row NAND3s); SAE = L and RD (16 SAs + 1 dummy on RBL). VDD carries no device.} -400 -125 0 0 0.2 0.2 {}
C {pw_wldrv.sym} 0 0 0 0 {name=XRWL}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=RD}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 lab=VDDP}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 lab=WLEN}
C {devices/lab_pin.sym} -80 60 0 0 {name=l4 lab=ISO}
C {devices/lab_pin.sym} -80 80 0 0 {name=l5 lab=VDDP}
C {devices/lab_pin.sym} -80 100 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -80 120 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 80 0 2 0 {name=l8 lab=RWL}
T {RWL driver: the row driver itself, PA = RD, PB high} -80 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MDUM l=0.9u w=2.40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=RWL}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 420 0 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 30 2 0 {name=l12 lab=VSS}
T {dummy load: the 16 access gates a word line has beyond the 2k on RBL (pw_bitcell access 0.15u x 0.9u each)} 470 -20 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 0 0 0 {name=CRWL m=1 value=1.3f}
C {devices/lab_pin.sym} 700 -30 2 0 {name=l13 lab=RWL}
C {devices/lab_pin.sym} 700 30 2 0 {name=l14 lab=VSS}
T {RWL wire: a data word line has 10 fF, the array gives RWL 8.7 fF, this adds the rest} 730 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 lab=RBL}
C {devices/lab_pin.sym} 20 270 2 0 {name=l16 lab=VDDP}
C {devices/lab_pin.sym} 20 300 2 0 {name=l17 lab=VDDP}
C {devices/lab_pin.sym} 20 330 2 0 {name=l18 lab=DET}
T {detector pull-up: weak, so the trip point sits near the NMOS threshold} 70 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 lab=RBL}
C {devices/lab_pin.sym} 20 370 2 0 {name=l20 lab=DET}
C {devices/lab_pin.sym} 20 400 2 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 20 430 2 0 {name=l22 lab=VSS}
T {detector NMOS: sets the trip point (~0.5 V), little moved by P/N skew} 70 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 lab=WLGO}
C {devices/lab_pin.sym} 420 270 2 0 {name=l24 lab=VDDP}
C {devices/lab_pin.sym} 420 300 2 0 {name=l25 lab=VDDP}
C {devices/lab_pin.sym} 420 330 2 0 {name=l26 lab=LB}
T {clears L while WLGO low} 470 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 300 0 0 {name=l27 lab=DET}
C {devices/lab_pin.sym} 720 270 2 0 {name=l28 lab=VDDP}
C {devices/lab_pin.sym} 720 300 2 0 {name=l29 lab=VDDP}
C {devices/lab_pin.sym} 720 330 2 0 {name=l30 lab=N2}
T {hold-high path: small, it fights the set} 770 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 400 0 0 {name=l31 lab=L}
C {devices/lab_pin.sym} 720 370 2 0 {name=l32 lab=N2}
C {devices/lab_pin.sym} 720 400 2 0 {name=l33 lab=VDDP}
C {devices/lab_pin.sym} 720 430 2 0 {name=l34 lab=LB}
T {hold-high path} 770 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=MNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 550 0 0 {name=l35 lab=WLGO}
C {devices/lab_pin.sym} 420 520 2 0 {name=l36 lab=LB}
C {devices/lab_pin.sym} 420 550 2 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 420 580 2 0 {name=l38 lab=N1}
T {set path: WLGO (already high) over DET; LB (~12 fF) falls in ~30 ps} 470 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 650 0 0 {name=MNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 650 0 0 {name=l39 lab=DET}
C {devices/lab_pin.sym} 420 620 2 0 {name=l40 lab=N1}
C {devices/lab_pin.sym} 420 650 2 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 420 680 2 0 {name=l42 lab=VSS}
T {set by the detector} 470 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 650 0 0 {name=MNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 650 0 0 {name=l43 lab=L}
C {devices/lab_pin.sym} 720 620 2 0 {name=l44 lab=N1}
C {devices/lab_pin.sym} 720 650 2 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 720 680 2 0 {name=l46 lab=VSS}
T {holds the set state} 770 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MPL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l47 lab=LB}
C {devices/lab_pin.sym} 1020 270 2 0 {name=l48 lab=VDDP}
C {devices/lab_pin.sym} 1020 300 2 0 {name=l49 lab=VDDP}
C {devices/lab_pin.sym} 1020 330 2 0 {name=l50 lab=L}
T {L = not LB, drives the SAE NAND (~9 fF)} 1070 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 400 0 0 {name=l51 lab=LB}
C {devices/lab_pin.sym} 1020 370 2 0 {name=l52 lab=L}
C {devices/lab_pin.sym} 1020 400 2 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1020 430 2 0 {name=l54 lab=VSS}
T {L inverter} 1070 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l55 lab=WLGO}
C {devices/lab_pin.sym} 20 770 2 0 {name=l56 lab=VDDP}
C {devices/lab_pin.sym} 20 800 2 0 {name=l57 lab=VDDP}
C {devices/lab_pin.sym} 20 830 2 0 {name=l58 lab=WLENB}
T {WLEN NAND2: WLENB rise kills WLEN} 70 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 800 0 0 {name=l59 lab=LB}
C {devices/lab_pin.sym} 320 770 2 0 {name=l60 lab=VDDP}
C {devices/lab_pin.sym} 320 800 2 0 {name=l61 lab=VDDP}
C {devices/lab_pin.sym} 320 830 2 0 {name=l62 lab=WLENB}
T {WLEN NAND2: LB low raises WLENB, the kill} 370 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=MNE1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 950 0 0 {name=l63 lab=LB}
C {devices/lab_pin.sym} 20 920 2 0 {name=l64 lab=WLENB}
C {devices/lab_pin.sym} 20 950 2 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 20 980 2 0 {name=l66 lab=N3}
T {LB next to the output} 70 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MNE2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l67 lab=WLGO}
C {devices/lab_pin.sym} 20 1020 2 0 {name=l68 lab=N3}
C {devices/lab_pin.sym} 20 1050 2 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 20 1080 2 0 {name=l70 lab=VSS}
T {WLGO starts the WL: WLENB falls in ~20 ps} 70 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 950 0 0 {name=MPE l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 950 0 0 {name=l71 lab=WLENB}
C {devices/lab_pin.sym} 320 920 2 0 {name=l72 lab=VDDP}
C {devices/lab_pin.sym} 320 950 2 0 {name=l73 lab=VDDP}
C {devices/lab_pin.sym} 320 980 2 0 {name=l74 lab=WLEN}
T {WLEN driver: 17 NAND3 inputs (~60 fF) + 12 fF wire in ~45 ps} 370 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=MNE l=0.13u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l75 lab=WLENB}
C {devices/lab_pin.sym} 320 1020 2 0 {name=l76 lab=WLEN}
C {devices/lab_pin.sym} 320 1050 2 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 320 1080 2 0 {name=l78 lab=VSS}
T {WLEN driver: the fall is the kill} 370 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MPS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 800 0 0 {name=l79 lab=L}
C {devices/lab_pin.sym} 720 770 2 0 {name=l80 lab=VDDP}
C {devices/lab_pin.sym} 720 800 2 0 {name=l81 lab=VDDP}
C {devices/lab_pin.sym} 720 830 2 0 {name=l82 lab=SAEB}
T {SAE NAND2} 770 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 800 0 0 {name=l83 lab=RD}
C {devices/lab_pin.sym} 1020 770 2 0 {name=l84 lab=VDDP}
C {devices/lab_pin.sym} 1020 800 2 0 {name=l85 lab=VDDP}
C {devices/lab_pin.sym} 1020 830 2 0 {name=l86 lab=SAEB}
T {SAE NAND2} 1070 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 950 0 0 {name=MNS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 950 0 0 {name=l87 lab=L}
C {devices/lab_pin.sym} 720 920 2 0 {name=l88 lab=SAEB}
C {devices/lab_pin.sym} 720 950 2 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 720 980 2 0 {name=l90 lab=N4}
T {L, the late input, next to SAEB} 770 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1050 0 0 {name=MNS2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 1050 0 0 {name=l91 lab=RD}
C {devices/lab_pin.sym} 720 1020 2 0 {name=l92 lab=N4}
C {devices/lab_pin.sym} 720 1050 2 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 720 1080 2 0 {name=l94 lab=VSS}
T {RD high through a read} 770 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 950 0 0 {name=MPSE l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 950 0 0 {name=l95 lab=SAEB}
C {devices/lab_pin.sym} 1020 920 2 0 {name=l96 lab=VDDP}
C {devices/lab_pin.sym} 1020 950 2 0 {name=l97 lab=VDDP}
C {devices/lab_pin.sym} 1020 980 2 0 {name=l98 lab=SAE}
T {SAE driver: 17 columns x ~2.4u of gate + wire, ~85 fF, in ~40 ps} 1070 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1050 0 0 {name=MNSE l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l99 lab=SAEB}
C {devices/lab_pin.sym} 1020 1020 2 0 {name=l100 lab=SAE}
C {devices/lab_pin.sym} 1020 1050 2 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1020 1080 2 0 {name=l102 lab=VSS}
T {SAE driver} 1070 1030 0 0 0.15 0.15 {}
