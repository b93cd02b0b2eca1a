* Pinwake core read current

* supply with 1 ohm in series, bench cells on their own supply
vsup vsup 0 {vdd}
rsup vsup vdd_core 1
vbench vbench 0 {vdd}

* word line 15, the row farthest from the column periphery, from a kit buffer
vwl wl_src 0 pwl(0 0 1n 0 1.1n {vdd})
xbwl wl15 wl_src vbench 0 sg13g2_buf_4
xbrwl rwl wl_src vbench 0 sg13g2_buf_4

* far bitlines on their own sources, BL15 pulled by r15c15 and BLB14 by r15c14
vbl15 bl15 0 {vdd}
vblb14 blb14 0 {vdd}
vrbl rbl 0 {vdd}

xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ vbench vbench vbench vbench vbench vbench vbench vbench vbench vbench vbench vbench
+ vbench vbench vbench vbench vbench vbench vbench vbench vbench vbench vbench vbench
+ vbench vbench vbench vbench vbench blb14 bl15 vbench
+ rwl rbl vbench vdd_core 0 pw_array

* storage of the two far cells
.ic v(xarray.xr15c15.q)=0 v(xarray.xr15c15.qb)={vdd} v(xarray.xr15c14.q)={vdd} v(xarray.xr15c14.qb)=0

.option method=gear
.tran 10p 4n 0 50p

.control
set wr_singlescale
set wr_vecnames
save v(wl15) i(vbl15) i(vblb14) i(vrbl)
run
wrdata array_read.dat v(wl15) i(vbl15) i(vblb14) i(vrbl)
.endc
.end
