# ---------------------------------------------------------------------------
# map.tcl : counter flops mapped onto one Liberty
# ---------------------------------------------------------------------------
# yosys -p "tcl yosys/map.tcl LIBERTY TOP [STAT_JSON]"
if {$argc < 2 || $argc > 3} {
    yosys log "ERROR: map.tcl takes LIBERTY TOP \[STAT_JSON\], found $argc arguments"
    exit 1
}
lassign $argv liberty top report

yosys read_verilog [file join [file dirname [info script]] counter.v]
yosys synth -top $top

# flops only, the logic stays in Yosys gates
yosys dfflibmap -liberty $liberty
yosys opt_clean

# cells used
yosys stat -liberty $liberty
if {$report ne ""} {
    yosys tee -q -o $report stat -json -liberty $liberty
}
