v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pw_wdrv: write driver; D=1 pulls BLB low, D=0 pulls BL low, only while WE_P is high} -200 -420 0 0 0.3 0.3 {}
T {BL stack, enable on top: one junction on BL, isolated in reads} 40 -90 0 0 0.12 0.12 {}
T {W=0.6u: BL 20 fF down in ~0.2 ns, holds BL against the access} 40 -76 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=WE_P}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {BL stack data device (on for D=0)} 300 -90 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 2 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=DB}
C {devices/lab_pin.sym} 280 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 0 2 0 {name=l8 lab=VSS}
T {BLB stack, enable on top: as MN1} 560 -90 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 2 0 {name=l9 lab=BLB}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=WE_P}
C {devices/lab_pin.sym} 540 30 2 0 {name=l11 lab=n2}
C {devices/lab_pin.sym} 540 0 2 0 {name=l12 lab=VSS}
T {BLB stack data device (on for D=1)} 820 -90 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l13 lab=n2}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 800 30 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 800 0 2 0 {name=l16 lab=VSS}
T {DB inverter on VDDP (D is full-swing VDD):} 40 170 0 0 0.12 0.12 {}
T {drives one 0.6u gate; off when VDDP is down} 40 184 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 2 0 {name=l17 lab=DB}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=D}
C {devices/lab_pin.sym} 20 230 2 0 {name=l19 lab=VDDP}
C {devices/lab_pin.sym} 20 260 2 0 {name=l20 lab=VDDP}
T {DB inverter pull-down, min size} 300 170 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 230 2 0 {name=l21 lab=DB}
C {devices/lab_pin.sym} 240 260 0 0 {name=l22 lab=D}
C {devices/lab_pin.sym} 280 290 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 280 260 2 0 {name=l24 lab=VSS}
C {devices/iopin.sym} -400 -200 0 0 {name=p25 lab=BL}
C {devices/iopin.sym} -400 -180 0 0 {name=p26 lab=BLB}
C {devices/ipin.sym} -400 -160 0 0 {name=p27 lab=WE_P}
C {devices/ipin.sym} -400 -140 0 0 {name=p28 lab=D}
C {devices/iopin.sym} -400 -120 0 0 {name=p29 lab=VDDP}
C {devices/iopin.sym} -400 -100 0 0 {name=p30 lab=VSS}
