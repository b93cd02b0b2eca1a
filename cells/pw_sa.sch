v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pw_sa: latch sense amplifier with PMOS isolation} -400 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p29 lab=BL}
C {devices/iopin.sym} -400 -320 0 0 {name=p30 lab=BLB}
C {devices/ipin.sym} -400 -300 0 0 {name=p31 lab=SAE}
C {devices/opin.sym} -400 -280 0 0 {name=p32 lab=SO}
C {devices/opin.sym} -400 -260 0 0 {name=p33 lab=SOB}
C {devices/iopin.sym} -400 -240 0 0 {name=p34 lab=VDDP}
C {devices/iopin.sym} -400 -220 0 0 {name=p35 lab=VSS}
T {SAE low: isolation PMOS open, SO/SOB follow BL/BLB; SAE high: isolate and resolve. SO high = 1.} -400 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=SAE}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l2 lab=BL}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l4 lab=SO}
T {isolation: passes BL to ~5 fF of SO in < 50 ps; narrow for SAE load and kickback} 70 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l5 lab=SAE}
C {devices/lab_pin.sym} 520 -130 2 0 {name=l6 lab=BLB}
C {devices/lab_pin.sym} 520 -100 2 0 {name=l7 lab=VDDP}
C {devices/lab_pin.sym} 520 -70 2 0 {name=l8 lab=SOB}
T {isolation, copy of MPI1} 570 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPL1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l9 lab=SOB}
C {devices/lab_pin.sym} 20 70 2 0 {name=l10 lab=VDDP}
C {devices/lab_pin.sym} 20 100 2 0 {name=l11 lab=VDDP}
C {devices/lab_pin.sym} 20 130 2 0 {name=l12 lab=SO}
T {latch pull-up: restores the winning side; small so the NMOS pair decides} 70 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPL2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 100 0 0 {name=l13 lab=SO}
C {devices/lab_pin.sym} 520 70 2 0 {name=l14 lab=VDDP}
C {devices/lab_pin.sym} 520 100 2 0 {name=l15 lab=VDDP}
C {devices/lab_pin.sym} 520 130 2 0 {name=l16 lab=SOB}
T {latch pull-up, copy of MPL1} 570 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNL1 l=0.15u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l17 lab=SOB}
C {devices/lab_pin.sym} 20 270 2 0 {name=l18 lab=SO}
C {devices/lab_pin.sym} 20 300 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 330 2 0 {name=l20 lab=TAIL}
T {latch NMOS: sets the offset (3.9 mV um / sqrt(WL) = 10 mV a device) and the resolve speed} 70 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNL2 l=0.15u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 300 0 0 {name=l21 lab=SO}
C {devices/lab_pin.sym} 520 270 2 0 {name=l22 lab=SOB}
C {devices/lab_pin.sym} 520 300 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 520 330 2 0 {name=l24 lab=TAIL}
T {latch NMOS, copy of MNL1} 570 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=MNF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 230 500 0 0 {name=l25 lab=SAE}
C {devices/lab_pin.sym} 270 470 2 0 {name=l26 lab=TAIL}
C {devices/lab_pin.sym} 270 500 2 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 270 530 2 0 {name=l28 lab=VSS}
T {foot: as wide as one latch NMOS; resolves 16 x ~5 fF in 0.1 ns, keeps SAE load ~2 fF} 320 480 0 0 0.15 0.15 {}
