v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VDDP}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=HDR_N}
T {pw_hdr: PMOS header of the periphery supply VDDP; HDR_N low = on} -400 -520 0 0 0.25 0.25 {}
T {340 um of L = 0.18 um in four 85 um devices, one per quarter of the periphery} -400 -490 0 0 0.25 0.25 {}
T {L = 0.18 um: on/off ratio 4800 at 50 mV drop (ss) vs 2100 at L = 0.13 um (ff 105 C leak)} -400 -460 0 0 0.25 0.25 {}
T {MH0: 85 um: 4 x 85 um gives 4.3 mA at 50 mV (ss), 0.9 uA off (ff 1.32 V 105 C)} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MH0 l=0.18u w=85u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=HDR_N}
C {devices/lab_pin.sym} 20 0 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 20 30 2 0 {name=l7 lab=VDDP}
T {MH1: as MH0} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MH1 l=0.18u w=85u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=HDR_N}
C {devices/lab_pin.sym} 420 0 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 420 30 2 0 {name=l11 lab=VDDP}
T {MH2: as MH0} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MH2 l=0.18u w=85u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l12 lab=HDR_N}
C {devices/lab_pin.sym} 820 0 2 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 820 30 2 0 {name=l15 lab=VDDP}
T {MH3: as MH0} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MH3 l=0.18u w=85u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=HDR_N}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=VDDP}
