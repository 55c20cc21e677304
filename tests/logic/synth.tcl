# seatherm controller synthesis for the reset test

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Read the cells as black boxes, then the RTL
read_liberty -lib $liberty
read_slang -D SYNTHESIS $::env(SEATHERM_RTL) --top seatherm_ctrl

# Map to the kit's cells
synth -top seatherm_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Stop on undriven nets and loops
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $::env(SEATHERM_NETLIST)
