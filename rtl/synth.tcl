#=============================================================================
# synth.tcl   synthesise rr_ctrl to sky130_fd_sc_hd cells
#=============================================================================

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     $::env(SYNTH_OUT)

#--- read ----------------------------------------------------------------------
yosys read_liberty -lib $liberty
yosys read_slang rtl/rr_ctrl.sv --top rr_ctrl

#--- map -----------------------------------------------------------------------
yosys hierarchy -check -top rr_ctrl
yosys proc
yosys flatten
yosys opt
yosys techmap
yosys opt -fast
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow*
yosys opt_clean -purge
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys check -assert
yosys stat -liberty $liberty

#--- write ---------------------------------------------------------------------
yosys write_verilog -noattr $out/rr_ctrl.v
yosys write_json $out/rr_ctrl.json
