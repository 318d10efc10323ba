# kabrbl_ctrl synthesis
yosys -import
set liberty $::env(LIBERTY)
set out $::env(OUT)

# Read the kit cells as black boxes and the RTL
read_liberty -lib $liberty
read_slang rtl/kabrbl_ctrl.sv

# Map onto the kit's cells
synth -top kabrbl_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
autoname
check -assert
stat -liberty $liberty

# Write the netlists
write_verilog -noattr $out.v
write_json $out.json
