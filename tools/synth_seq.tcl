# Synthesis of pw_seq on the kit's typical Liberty
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $lib
read_slang rtl/pw_seq.sv --top pw_seq
hierarchy -check -top pw_seq
synth -top pw_seq -flatten
# Map the other flops to sg13g2_dfrbpq_1, whose single output leaves no pin open
dfflibmap -liberty $lib -dont_use sg13g2_dfrbp_* -dont_use sg13g2_sdf* -dont_use sg13g2_dfrbpq_2
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $lib
file mkdir build/seq
write_verilog -noattr -noexpr build/seq/pw_seq.v
