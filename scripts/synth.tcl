# Synthesis of sar_ctrl to sky130_fd_sc_hd, for the transistor-level bench
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SYNTH_OUT)

# the clock gate and inverter as the kit's cells, as in the flow
read_liberty -lib $lib
read_slang -D SYNTHESIS rtl/sar_ctrl.sv flow/clock_cells.v
synth -top sar_ctrl -flatten
dfflibmap -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

# every output drives switch gates across the DAC, up to 160 fF for C7
iopadmap -outpad sky130_fd_sc_hd__buf_4 A:X -bits
stat -liberty $lib
write_json $out/sar_ctrl.json
write_verilog -noattr $out/sar_ctrl.v
