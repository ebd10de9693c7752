# Wake-up timer power

# inputs, the Liberty from the flow and the others from the environment when set
if {![info exists ::env(TIMER_LIBERTY)]} { error "TIMER_LIBERTY is not set: run the flow with make timer-energy" }
set liberty $::env(TIMER_LIBERTY)
set netlist build/timer/wakeup_timer_gates.v
set vcd build/timer/wakeup_timer_average.vcd
if {[info exists ::env(TIMER_NETLIST)]} { set netlist $::env(TIMER_NETLIST) }
if {[info exists ::env(TIMER_VCD)]} { set vcd $::env(TIMER_VCD) }
puts "power of $netlist from $vcd"

# cells and netlist at tt, 25 C, 1.8 V
read_liberty $liberty
read_verilog $netlist
link_design wakeup_timer
set_operating_conditions tt_025C_1v80

# 200 kHz clock from the ring VCO
create_clock -name clk -period 5000 [get_ports clk]

# activity from the gate-level run
read_vcd -scope wakeup_timer_gates_tb/timer $vcd
report_activity_annotation
puts "POWER FROM THE RUN"
report_power -digits 6

# clock pins alone
# Holding every pin off the two clock nets still overrides the run's activity, which leaves the power that the clock
# draws by itself. That is the clock nets, the clock gate and the flops' internal power at their clock pins.
set clock_pins {}
foreach name {clk gated_clock} {
    set net [get_nets -quiet $name]
    if {$net eq ""} { error "clock net $name not found in $netlist" }
    foreach pin [get_pins -of_objects $net] {
        lappend clock_pins [get_full_name $pin]
    }
}
set data_pins {}
foreach pin [get_pins */*] {
    if {[lsearch -exact $clock_pins [get_full_name $pin]] < 0} {
        lappend data_pins $pin
    }
}
set_power_activity -pins $data_pins -density 0 -duty 0.5
puts "POWER FROM THE CLOCK ALONE"
report_power -digits 6
