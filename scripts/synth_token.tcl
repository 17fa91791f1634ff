set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [expr {[info exists ::env(TOKEN_OUT)] ? $::env(TOKEN_OUT) : "build/token"}]

yosys read_liberty -lib $lib
yosys read_slang rtl/tusk_token.sv
yosys hierarchy -check -top tusk_token
yosys synth -top tusk_token -flatten

yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert
yosys rename -enumerate

yosys tee -o $out/tusk_token.stat stat -liberty $lib
yosys write_json $out/tusk_token.json

# gate netlist for the reset test on the kit's cell models
yosys write_verilog -noattr -noexpr $out/tusk_token.v
