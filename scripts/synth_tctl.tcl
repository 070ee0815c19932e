# Synthesis of the test control onto the SG13G2 standard cells, run from the project root
# with: yosys -c scripts/synth_tctl.tcl

# Yosys's abc can hang on a long TMPDIR, so its scratch files go to /tmp.
set ::env(TMPDIR) /tmp

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/tctl
file mkdir $output

# Read
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/tctl.sv
yosys hierarchy -check -top tctl

# Generic synthesis
yosys synth -top tctl -flatten
yosys opt_clean -purge

# Map to the library
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys opt_clean -purge

# Constant drivers need tie cells
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# Checks and reports
yosys check -assert
yosys stat -liberty $liberty
yosys select -assert-none t:$*

# Write
yosys write_json $output/tctl.json
yosys write_verilog -noattr -noexpr $output/tctl.v
