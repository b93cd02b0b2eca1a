* Pinwake RBL detector sweep

.include models.spice
.include cells.spice

vdd vdd 0 {vdd}

* RBL falling at the replica's slope, after WLGO has cleared the latch
vrbl rbl 0 dc {vdd} pwl(0 {vdd} 1n {vdd} '1n + 0.25n*vdd' 0)
vwlgo wlgo 0 dc 0 pwl(0 0 0.2n 0 0.25n {vdd})

* detector with the 16 row drivers and wires on WLEN
xdet wlgo vdd rbl 0 rwl wlen sae vdd vdd 0 pw_rtim
xrow0 vdd vdd wlen 0 wl0 vdd vdd 0 pw_wldrv
xrow1 0 0 wlen 0 wl1 vdd vdd 0 pw_wldrv
xrow2 0 0 wlen 0 wl2 vdd vdd 0 pw_wldrv
xrow3 0 0 wlen 0 wl3 vdd vdd 0 pw_wldrv
xrow4 0 0 wlen 0 wl4 vdd vdd 0 pw_wldrv
xrow5 0 0 wlen 0 wl5 vdd vdd 0 pw_wldrv
xrow6 0 0 wlen 0 wl6 vdd vdd 0 pw_wldrv
xrow7 0 0 wlen 0 wl7 vdd vdd 0 pw_wldrv
xrow8 0 0 wlen 0 wl8 vdd vdd 0 pw_wldrv
xrow9 0 0 wlen 0 wl9 vdd vdd 0 pw_wldrv
xrow10 0 0 wlen 0 wl10 vdd vdd 0 pw_wldrv
xrow11 0 0 wlen 0 wl11 vdd vdd 0 pw_wldrv
xrow12 0 0 wlen 0 wl12 vdd vdd 0 pw_wldrv
xrow13 0 0 wlen 0 wl13 vdd vdd 0 pw_wldrv
xrow14 0 0 wlen 0 wl14 vdd vdd 0 pw_wldrv
xrow15 0 0 wlen 0 wl15 vdd vdd 0 pw_wldrv
cwlen wlen 0 18f
csae sae 0 70f
cwl0 wl0 0 50f

.csparam supply={vdd}

.control
* trip point as a share of the supply
dc vrbl 0 $&supply 1m
let half = supply / 2
meas dc det_trip find v(rbl) when v(xdet.det)=half
let trip_frac = det_trip / supply
echo trip_frac = $&trip_frac

* delays from RBL at the detector's trip, with RBL falling 4 V/ns
tran 2p 2.5n
let half = supply / 2
let trip = dc1.trip_frac * supply
meas tran t_trip when v(rbl)=trip fall=1
meas tran t_det when v(xdet.det)=half rise=1
meas tran t_wlen when v(wlen)=half fall=1
meas tran t_wl when v(wl0)=half fall=1
meas tran t_sae when v(sae)=half rise=1
let det_ps = (t_det - t_trip) * 1e12
let kill_ps = (t_wlen - t_trip) * 1e12
let wl_off_ps = (t_wl - t_trip) * 1e12
let sae_ps = (t_sae - t_trip) * 1e12
echo det_ps = $&det_ps
echo kill_ps = $&kill_ps
echo wl_off_ps = $&wl_off_ps
echo sae_ps = $&sae_ps
.endc
.end
