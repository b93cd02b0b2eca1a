* Pinwake column periphery

.subckt pw_colio BL BLB PRE_N WE_P D SAE ISO DOUT VDDP VDD VSS
xpre BL BLB PRE_N VDDP pw_pre
xwdrv BL BLB WE_P D VDDP VSS pw_wdrv
xsa BL BLB SAE SO SOB VDDP VSS pw_sa
xdout SO SOB SAE ISO DOUT VDDP VDD VSS pw_dout

* sense nodes, about 6 um of Metal1
cso SO VSS 1.2f
csob SOB VSS 1.2f
.ends pw_colio
