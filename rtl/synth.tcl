yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [lindex $argv 0]

# read and map
read_liberty -lib $liberty
read_slang rtl/wake_ctrl.sv
hierarchy -check -top wake_ctrl
synth -top wake_ctrl -flatten
# cells kept out of mapping
set avoid {-dont_use *lpflow* -dont_use *clkinv* -dont_use *probe* -dont_use *_ha_* -dont_use *_fa_*}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# tie cells and port buffers
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert
stat -liberty $liberty

# netlist files
write_json $out.json
write_verilog -noattr $out.v
