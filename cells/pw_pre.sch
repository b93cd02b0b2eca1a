v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pw_pre: bitline precharge and equaliser (PRE_N low = on), on VDDP} -200 -420 0 0 0.3 0.3 {}
T {precharge BL: W=0.25u brings 20 fF from 0 V} 40 -90 0 0 0.12 0.12 {}
T {to VDDP-20 mV in < 4.5 ns at ss; small gate for PRE_N energy} 40 -76 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDDP}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VDDP}
T {precharge BLB: same as MP1} 300 -90 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 30 2 0 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=PRE_N}
C {devices/lab_pin.sym} 280 -30 2 0 {name=l7 lab=VDDP}
C {devices/lab_pin.sym} 280 0 2 0 {name=l8 lab=VDDP}
T {equaliser: W=0.2u shorts the residual} 560 -90 0 0 0.12 0.12 {}
T {differential faster than the precharge tail} 560 -76 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 30 2 0 {name=l9 lab=BLB}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=PRE_N}
C {devices/lab_pin.sym} 540 -30 2 0 {name=l11 lab=BL}
C {devices/lab_pin.sym} 540 0 2 0 {name=l12 lab=VDDP}
C {devices/iopin.sym} -400 -200 0 0 {name=p13 lab=BL}
C {devices/iopin.sym} -400 -180 0 0 {name=p14 lab=BLB}
C {devices/ipin.sym} -400 -160 0 0 {name=p15 lab=PRE_N}
C {devices/iopin.sym} -400 -140 0 0 {name=p16 lab=VDDP}
