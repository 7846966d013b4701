# ------------------------------------------------------------------------------
# synth.tcl: epiq_ctrl to the kit's sky130_fd_sc_hd cells (yosys -c rtl/synth.tcl)
# ------------------------------------------------------------------------------
# The tt Liberty at 25 C, 1.8 V sets the cells' areas, which abc minimises: the
# netlist is simulated on transistors, so fewer and smaller cells save CPU time.
# The only clock gate is the explicit kit cell in epiq_ctrl_icg.
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     build/ctrl

file mkdir $out
read_liberty -lib $liberty
read_slang rtl/epiq_ctrl_icg.sv rtl/epiq_ctrl.sv --top epiq_ctrl
hierarchy -check -top epiq_ctrl
synth -top epiq_ctrl -flatten
# flops and the two GM latches: only _1 cells (dfxtp_1 without reset, dfrtp_1
# with one, dlxtp_1), no isolation latches
dfflibmap -liberty $liberty -dont_use *_2 -dont_use *_4 -dont_use *_8 -dont_use *dfbbn* -dont_use *dfbbp* -dont_use *lpflow*
opt_clean
# area-oriented mapping (amap) after choice computation; _1 and smaller cells only,
# no isolation cells, and inv_1 (2 devices) rather than clkinv_1 (3)
abc -liberty $liberty -script {+strash;dch,-f;amap} \
    -dont_use *_2 -dont_use *_4 -dont_use *_8 -dont_use *_12 -dont_use *_16 -dont_use *lpflow* -dont_use *clkinv*
opt_clean -purge
# constants, if any, from the kit's tie cell
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $out/epiq_ctrl.v
