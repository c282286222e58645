# ============================================================================
# synth.tcl : conversion control to sg13g2_stdcell
# ============================================================================
set lib $::env(STDCELL_LIB)

yosys read_slang rtl/conversion_control.sv
yosys read_liberty -lib $lib
yosys synth -top conversion_control -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean -purge
yosys stat -liberty $lib
yosys write_verilog -noattr -noexpr build/rtl/control_gates.v
