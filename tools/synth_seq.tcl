# Synthesis of the sequencer pw_seq onto the kit's standard cells (typical Liberty, 1.20 V 25 C).
# From the repository root:  TMPDIR=/tmp yosys -c tools/synth_seq.tcl
# Writes build/seq/pw_seq.v (gate level, no attributes) for tools/verilog2spice.py.
#
# The kit cells that the RTL instantiates by name (the clock gate, delay cells, DIN latches, address
# flops and output drivers) come in as Liberty blackboxes and pass through unchanged. The other flops
# map to sg13g2_dfrbpq_1 (Q only, so no output pin is left open); scan, set/reset and dual-output
# flops are kept out.
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $lib
read_slang rtl/pw_seq.sv --top pw_seq
hierarchy -check -top pw_seq
synth -top pw_seq -flatten
dfflibmap -liberty $lib -dont_use sg13g2_dfrbp_* -dont_use sg13g2_sdf* -dont_use sg13g2_dfrbpq_2
abc -liberty $lib
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $lib
file mkdir build/seq
write_verilog -noattr -noexpr build/seq/pw_seq.v
