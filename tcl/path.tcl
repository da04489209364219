# ---------------------------------------------------------------------------
# path.tcl : flop to flop path through a buffer chain
# ---------------------------------------------------------------------------
# Settings come from the environment, in library units (ps, fF), as
# python3 -m olarcfinder.check.path sets them.
foreach name {OLF_LIBRARY OLF_NETLIST OLF_PERIOD OLF_CLOCK_SLEW OLF_LOAD} {
    if {![info exists ::env($name)]} {
        puts "Error: path.tcl needs $name in the environment"
        exit 1
    }
}

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
read_liberty $::env(OLF_LIBRARY)
read_verilog $::env(OLF_NETLIST)
link_design timed_path

# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------
create_clock -name clk -period $::env(OLF_PERIOD) [get_ports clk]

# An ideal clock takes its slew from set_clock_transition, not from the port.
set_clock_transition $::env(OLF_CLOCK_SLEW) [get_clocks clk]
set_input_transition $::env(OLF_CLOCK_SLEW) [get_ports clk]
set_load $::env(OLF_LOAD) [get_ports q]

# no wire load
set_load 0 [get_nets *]

# ---------------------------------------------------------------------------
# Checks at the capture D
# ---------------------------------------------------------------------------
foreach edge {rise fall} {
    puts "OLF-STA $edge"
    report_checks -path_delay max -${edge}_to [get_pins capture/D] -format json
}
puts "OLF-STA end"
