* Pinwake model: wake and read path from WLGO to DOUT

.include @HEADER@
.include @NETLIST@
.include @ROOT@/macro/pw_colio.spice
.include @ROOT@/macro/pw_decoder.spice
.include path_stimulus.spice
.include array_ic.spice

* supplies: the macro's VDD and the header's source each through 1 ohm
vsup vsup 0 {vdd}
rsup vsup vdd_macro 1
vsuph vsuph 0 {vdd}
rsuph vsuph vdd_header 1
vbench vbench 0 {vdd}

* controls from bench sources, each through a kit buffer and then the kit cell that drives
* it in pw_seq, so that every edge has the sequencer's drive
xbhdr hdr_n_in hdr_n_src vbench 0 sg13g2_buf_1
xdhdr hdr_n hdr_n_in vdd_macro 0 sg13g2_buf_4
xbpre pre_i pre_i_src vbench 0 sg13g2_buf_1
xdpre pre_n pre_i vdd_macro 0 sg13g2_inv_4
xbwlgo wlgo_in wlgo_src vbench 0 sg13g2_buf_1
xdwlgo wlgo wlgo_in vdd_macro vdd_macro vdd_macro 0 sg13g2_and3_2
xbrd rd rd_src vbench 0 sg13g2_buf_1
xbiso iso_in iso_src vbench 0 sg13g2_buf_1
xdiso iso iso_in vdd_macro 0 sg13g2_buf_4
xbwe_p we_p_in we_p_src vbench 0 sg13g2_buf_1
xdwe_p we_p we_p_in vdd_macro 0 sg13g2_buf_4
xbd d d_src vbench 0 sg13g2_buf_1
xba_q0 a_q0 a_q0_src vbench 0 sg13g2_buf_1
xba_q1 a_q1 a_q1_src vbench 0 sg13g2_buf_1
xba_q2 a_q2 a_q2_src vbench 0 sg13g2_buf_1
xba_q3 a_q3 a_q3_src vbench 0 sg13g2_buf_1

* bench device, not part of the macro: holds VDDP at 0 V until just before the header turns
* on, as after a long sleep, and is off for the rest of the run
xbdis vddp_dis vddp_dis_src vbench 0 sg13g2_buf_1
xdis vddp vddp_dis 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1

* header, core, decoder and replica timing
xhdr vdd_header vddp hdr_n pw_hdr
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rwl rbl rblb vdd_macro 0 pw_array
xdec a_q0 a_q1 a_q2 a_q3 wlen iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd_macro 0 pw_decoder
xrtim wlgo rd rbl iso rwl wlen sae vddp vdd_macro 0 pw_rtim

* replica column periphery, as in the macro
xrpre rbl rblb pre_n vddp pw_pre
xrwdrv rbl rblb 0 0 vddp 0 pw_wdrv
xrsa rbl rblb sae rso rsob vddp 0 pw_sa

* data columns, each output with its wire, a kit inverter's input and 10 fF
@COLUMNS@

* control wires, the macro's estimates
cpre_n pre_n 0 12f
cwe_p we_p 0 12f
csae sae 0 9f
ciso iso 0 12f
cwlen wlen 0 2f
cwlgo wlgo 0 6f
crd rd 0 6f
ca_q0 a_q0 0 6f
ca_q1 a_q1 0 6f
ca_q2 a_q2 0 6f
ca_q3 a_q3 0 6f

* charge tolerance under the nodes' own charge, as in the read bench
.option chgtol=1e-15
* start asleep: VDDP and the bitlines at 0 V, header off, clamps on, cells as preloaded
.ic v(vdd_macro)={vdd} v(vdd_header)={vdd} v(vddp)=0 v(hdr_n)={vdd} v(hdr_n_in)={vdd} v(iso)={vdd} v(iso_in)={vdd}
.tran 20p {tstop} 0 1n uic

.control
set wr_singlescale
set wr_vecnames
save @SAVES@
run
wrdata path.dat @SAVES@
.endc
.end
