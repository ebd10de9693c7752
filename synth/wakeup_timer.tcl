# Wake-up timer synthesis

# take the kit's Liberty from the flow
if {![info exists ::env(TIMER_LIBERTY)]} { error "TIMER_LIBERTY is not set: run the flow with make timer-energy" }
set liberty $::env(TIMER_LIBERTY)

# read the cells and the design
yosys read_liberty -lib $liberty
yosys read_verilog -defer rtl/wakeup_timer.v
yosys hierarchy -check -top wakeup_timer

# generic synthesis
yosys synth -top wakeup_timer -flatten

# map flops to the kit's cells
yosys dfflibmap -liberty $liberty

# map logic to the kit's cells, leaving out the low-power isolation and probe cells
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
yosys opt_clean -purge

# constants as tie cells
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys opt_clean -purge

# report and write the netlist
yosys check
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec build/timer/wakeup_timer_gates.v
