# Power of the synthesised decode at typical (1.2 V, 25 C) with the gate-level activity of the tone.
# Run from the project root: sta -no_splash -exit tools/decode_power.tcl
# DECODE_VCD (default build/power/tone.vcd) and DECODE_PERIOD_NS (default 5) override the activity and clock.
# Only the decode's cells are counted: the clock and phase nets are charged by their drivers outside.

set vcd build/power/tone.vcd
set period 5.0
if {[info exists ::env(DECODE_VCD)]} { set vcd $::env(DECODE_VCD) }
if {[info exists ::env(DECODE_PERIOD_NS)]} { set period $::env(DECODE_PERIOD_NS) }

proc fail {message} {
  puts stderr "decode_power: $message"
  exit 1
}

if {![file exists $vcd] || [file size $vcd] == 0} { fail "no activity in $vcd" }

# DESIGN
read_liberty build/rtl/stdcell_typ.lib
read_verilog build/rtl/rivane_decode_gates.v
link_design rivane_decode

# CONSTRAINTS
create_clock -name clk -period $period [get_ports clk]
# each control: one switch driver's input and its wire
set_load -pin_load 0.002 [all_outputs]
set_load -wire_load 0.015 [all_outputs]

# ACTIVITY
# Clock pins take their activity from the clock above, every other pin from the dump; a dump at another
# clock rate would mix the two, so the warning that the periods differ is an error here.
sta::redirect_string_begin
read_vcd -scope rivane_decode_power_tb/gates $vcd
set vcd_log [sta::redirect_string_end]
puts -nonewline $vcd_log
if {[string match "*differs from SDC clock period*" $vcd_log]} { fail "dump clock is not the $period ns clock" }

sta::redirect_string_begin
report_activity_annotation
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
if {![regexp {vcd\s+(\d+)} $annotation -> annotated] || $annotated == 0} { fail "no pin annotated from $vcd" }
if {![regexp {unannotated\s+(\d+)} $annotation -> unannotated] || $unannotated != 0} {
  fail "pins without activity from $vcd"
}

# POWER
report_power -digits 4
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
foreach value [list $internal $switching $leakage $total] {
  if {![string is double -strict $value] || !($value >= 0.0)} { fail "power not a number: $value" }
}
if {!($total > 0.0)} { fail "no power" }
puts [format "decode_internal_mw = %.4f" [expr {$internal * 1e3}]]
puts [format "decode_switching_mw = %.4f" [expr {$switching * 1e3}]]
puts [format "decode_leakage_uw = %.4f" [expr {$leakage * 1e6}]]
puts [format "decode_power_mw = %.4f" [expr {$total * 1e3}]]
