# ============================================================================
# synth.tcl : conversion control to sg13g2_stdcell
# ============================================================================
set lib $::env(STDCELL_LIB)

yosys read_slang {*}$::env(SYNTH_SOURCES) --top $::env(SYNTH_TOP)
yosys read_liberty -lib $lib
yosys synth -top $::env(SYNTH_TOP) -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean -purge
yosys stat -liberty $lib
yosys write_verilog -noattr -noexpr $::env(SYNTH_OUT)
