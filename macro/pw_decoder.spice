* Pinwake row decoder

* The decoder is not drawn, so its wires are estimated at 0.2 fF/um over a driver column of about
* 50 um (16 rows at a 3 um pitch). The word lines' own load is in the array, so only the stub from
* each driver to the array's edge is here.

.subckt pw_decoder A0 A1 A2 A3 WLEN ISO WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDDP VDD VSS

* predecoders, one at each end of the driver column
xpa A0 A1 PA0 PA1 PA2 PA3 VDDP VSS pw_predec
xpb A2 A3 PB0 PB1 PB2 PB3 VDDP VSS pw_predec

* address inputs: pw_seq to the predecoder is counted at pw_seq; inside the decoder a 10 um stub
ca0 A0 VSS 2f
ca1 A1 VSS 2f
ca2 A2 VSS 2f
ca3 A3 VSS 2f

* predecoded lines along the column
cpa0 PA0 VSS 10f
cpa1 PA1 VSS 10f
cpa2 PA2 VSS 10f
cpa3 PA3 VSS 10f
cpb0 PB0 VSS 10f
cpb1 PB1 VSS 10f
cpb2 PB2 VSS 10f
cpb3 PB3 VSS 10f

* WLEN and ISO along the column
cwlen WLEN VSS 10f
ciso ISO VSS 10f

* row drivers: row n on PA(n mod 4), PB(n div 4)
xr0  PA0 PB0 WLEN ISO WL0  VDDP VDD VSS pw_wldrv
xr1  PA1 PB0 WLEN ISO WL1  VDDP VDD VSS pw_wldrv
xr2  PA2 PB0 WLEN ISO WL2  VDDP VDD VSS pw_wldrv
xr3  PA3 PB0 WLEN ISO WL3  VDDP VDD VSS pw_wldrv
xr4  PA0 PB1 WLEN ISO WL4  VDDP VDD VSS pw_wldrv
xr5  PA1 PB1 WLEN ISO WL5  VDDP VDD VSS pw_wldrv
xr6  PA2 PB1 WLEN ISO WL6  VDDP VDD VSS pw_wldrv
xr7  PA3 PB1 WLEN ISO WL7  VDDP VDD VSS pw_wldrv
xr8  PA0 PB2 WLEN ISO WL8  VDDP VDD VSS pw_wldrv
xr9  PA1 PB2 WLEN ISO WL9  VDDP VDD VSS pw_wldrv
xr10 PA2 PB2 WLEN ISO WL10 VDDP VDD VSS pw_wldrv
xr11 PA3 PB2 WLEN ISO WL11 VDDP VDD VSS pw_wldrv
xr12 PA0 PB3 WLEN ISO WL12 VDDP VDD VSS pw_wldrv
xr13 PA1 PB3 WLEN ISO WL13 VDDP VDD VSS pw_wldrv
xr14 PA2 PB3 WLEN ISO WL14 VDDP VDD VSS pw_wldrv
xr15 PA3 PB3 WLEN ISO WL15 VDDP VDD VSS pw_wldrv

* word-line stubs, about 5 um
cwl0  WL0  VSS 1f
cwl1  WL1  VSS 1f
cwl2  WL2  VSS 1f
cwl3  WL3  VSS 1f
cwl4  WL4  VSS 1f
cwl5  WL5  VSS 1f
cwl6  WL6  VSS 1f
cwl7  WL7  VSS 1f
cwl8  WL8  VSS 1f
cwl9  WL9  VSS 1f
cwl10 WL10 VSS 1f
cwl11 WL11 VSS 1f
cwl12 WL12 VSS 1f
cwl13 WL13 VSS 1f
cwl14 WL14 VSS 1f
cwl15 WL15 VSS 1f

.ends pw_decoder
