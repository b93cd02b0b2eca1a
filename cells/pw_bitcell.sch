v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pw_bitcell: 6T cell, Q on the BL side (Q high = 1; a read of 1 discharges BLB)} -200 -420 0 0 0.3 0.3 {}
T {Logic rules, drawn at 2.94 um x 2.33 um = 6.85 um2 (budget 8 um2).} -200 -390 0 0 0.15 0.15 {}
T {Hold leakage 12.6 nA at ff 1.32 V 105 C (budget 5 nA): 11 nA is the long-L access, as sg13_lv NMOS Ioff rises with L.} -200 -370 0 0 0.15 0.15 {}
T {Rows are drawn mirrored in pairs in the array (Magic); the cell is the same either way.} -200 -350 0 0 0.15 0.15 {}
T {access: long L=0.9u, W min: read current ~20 uA at tt} 40 -90 0 0 0.12 0.12 {}
T {(19.9 uA: 1.19 V/ns on a 16.8 fF bitline)} 40 -76 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=WL}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=Q}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {access: same as MA1} 300 -90 0 0 0.12 0.12 {}
T {keeps BL/BLB loads equal} 300 -76 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MA2 l=0.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 2 0 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=WL}
C {devices/lab_pin.sym} 280 30 2 0 {name=l7 lab=QB}
C {devices/lab_pin.sym} 280 0 2 0 {name=l8 lab=VSS}
T {pull-down: W=0.3u against the weak access: read node < 60 mV,} 560 -90 0 0 0.12 0.12 {}
T {read SNM 0.32 V at fs; min L has the lowest Ioff} 560 -76 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 2 0 {name=l9 lab=Q}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} 540 30 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 540 0 2 0 {name=l12 lab=VSS}
T {pull-down: same as MN1} 820 -90 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l13 lab=QB}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 800 30 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 800 0 2 0 {name=l16 lab=VSS}
T {pull-up: W min, L=0.3u, weaker than the access: flips at sf} 40 170 0 0 0.12 0.12 {}
T {with BL < 0.21 V (L=0.13 does not write); 1/3 the Ioff of L=0.13} 40 184 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 2 0 {name=l17 lab=Q}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=QB}
C {devices/lab_pin.sym} 20 230 2 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 260 2 0 {name=l20 lab=VDD}
T {pull-up: same as MP1} 300 170 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MP2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 290 2 0 {name=l21 lab=QB}
C {devices/lab_pin.sym} 240 260 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 280 230 2 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 280 260 2 0 {name=l24 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p25 lab=BL}
C {devices/iopin.sym} -400 -180 0 0 {name=p26 lab=BLB}
C {devices/ipin.sym} -400 -160 0 0 {name=p27 lab=WL}
C {devices/iopin.sym} -400 -140 0 0 {name=p28 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p29 lab=VSS}
