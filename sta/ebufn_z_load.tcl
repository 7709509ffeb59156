# ----------------------------------------------------------------------------
# ebufn_z_load.tcl    OpenSTA delays of sg13g2_ebufn_2 against char's runs
# ----------------------------------------------------------------------------
#
# Usage: sta -no_init -exit sta/ebufn_z_load.tcl, with OVNIX_LIB a library
# that holds sg13g2_ebufn_2, OVNIX_VERILOG tests/cases/ebufn_z_load.v and
# OVNIX_POINTS char's points file of the cell at the same preset. Exits 1
# on a missing input or an arc that OpenSTA does not report.

proc fail {message} {
  puts "ebufn_z_load.tcl: FAIL: $message"
  exit 1
}

# Inputs
foreach name {OVNIX_LIB OVNIX_VERILOG OVNIX_POINTS} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    fail "$name names no readable file"
  }
}
read_liberty $::env(OVNIX_LIB)
read_verilog $::env(OVNIX_VERILOG)
link_design  ebufn_z_load

# External load on Z: the lightest load index, 1 fF
set load_ff 1.0
set_load [expr {$load_ff / 1000.0}] [get_ports z]

# Arcs by pin, char's label and output edge
set arcs {
  A    ""     rise "A ^ -> Z ^"
  A    ""     fall "A v -> Z v"
  TE_B enable rise "TE_B v -> Z Z1"
  TE_B enable fall "TE_B v -> Z Z0"
}

# Char's grid points at the load
set channel [open $::env(OVNIX_POINTS)]
set header [gets $channel]
if {$header ne "preset,cell,pin,when,edge,slew_ps,load_ff,on_grid,delay_ps,slew_out_ps"} {
  fail "$::env(OVNIX_POINTS): header is not that of char's points file"
}
set points {}
while {[gets $channel line] >= 0} {
  lassign [split $line ,] preset cell pin when edge slew_ps point_ff on_grid delay_ps
  if {$on_grid == 1 && abs($point_ff - $load_ff) < 1e-9} {
    lappend points [list $pin $when $edge $slew_ps $delay_ps]
  }
}
close $channel

# OpenSTA's delay of one arc at one input slew
proc sta_delay {pin title slew_ps} {
  set_input_transition [expr {$slew_ps / 1000.0}] [get_ports [string tolower $pin]]
  sta::redirect_string_begin
  report_dcalc -from [get_pins u0/$pin] -to [get_pins u0/Z] -digits 6
  set said [sta::redirect_string_end]
  set at [string first "$title\n" $said]
  set end [string first "....." $said $at]
  if {$at < 0 || $end < 0} {
    fail "no delay of $title at $slew_ps ps"
  }
  set section [string range $said $at $end]
  if {![regexp {total_output_net_capacitance = ([0-9.]+)} $section -> cap]
      || ![regexp {\nDelay = ([0-9.-]+)} $section -> delay]} {
    fail "no delay of $title at $slew_ps ps"
  }
  return [list [expr {$cap * 1000.0}] [expr {$delay * 1000.0}]]
}

# Each arc at each slew, and the largest excess
set worst {}
set count 0
puts [format "%-16s %10s %10s %12s %12s %10s" arc slew_ps total_ff opensta_ps ngspice_ps excess_ps]
foreach {pin when edge title} $arcs {
  set found 0
  foreach point $points {
    lassign $point p w e slew_ps ngspice_ps
    if {$p ne $pin || $w ne $when || $e ne $edge} continue
    lassign [sta_delay $pin $title $slew_ps] total_ff sta_ps
    set excess [expr {$sta_ps - $ngspice_ps}]
    puts [format "%-16s %10.2f %10.4f %12.3f %12.3f %10.3f" $title $slew_ps $total_ff $sta_ps $ngspice_ps $excess]
    if {$worst eq {} || $excess > [lindex $worst 0]} {
      set worst [list $excess $title $slew_ps]
    }
    incr found
  }
  if {$found == 0} {
    fail "no point of $title at $load_ff fF in $::env(OVNIX_POINTS)"
  }
  incr count $found
}
lassign $worst excess title slew_ps
puts [format "ebufn_z_load.tcl: %d points, largest excess %.3f ps, %s at %.2f ps" $count $excess $title $slew_ps]
exit 0
