# ----------------------------------------------------------------------------
# read_spef.tcl    Read a SPEF in OpenSTA, no warning allowed
# ----------------------------------------------------------------------------
#
# Usage: sta -no_init -exit sta/read_spef.tcl, with OVNIX_LIB, OVNIX_VERILOG,
# OVNIX_TOP, OVNIX_SPEF and OVNIX_NET set. Exits 1 on any warning or error,
# or when the net's wire capacitance leaves out its coupling.

proc fail {message} {
  puts "read_spef.tcl: FAIL: $message"
  exit 1
}

# Inputs
foreach name {OVNIX_LIB OVNIX_VERILOG OVNIX_TOP OVNIX_SPEF OVNIX_NET} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
foreach name {OVNIX_LIB OVNIX_VERILOG OVNIX_SPEF} {
  if {![file readable $::env($name)]} {
    fail "$::env($name) is missing"
  }
}
set net $::env(OVNIX_NET)

# Read with output captured
sta::redirect_string_begin
set status [catch {
  read_liberty $::env(OVNIX_LIB)
  read_verilog $::env(OVNIX_VERILOG)
  link_design  $::env(OVNIX_TOP)
  read_spef    $::env(OVNIX_SPEF)
  report_net -digits 6 $net
} result]
set said [sta::redirect_string_end]
puts $said

if {$status != 0} {
  fail $result
}
if {[regexp -nocase {warning|error} $said]} {
  fail "OpenSTA said more than the report"
}

# Ground and coupling capacitance of the net in the SPEF, in pF
set file [open $::env(OVNIX_SPEF)]
set scale ""
set inside 0
set ground 0.0
set coupling 0.0
set section ""
array set names {}
while {[gets $file line] >= 0} {
  set words [regexp -all -inline {\S+} $line]
  if {$section eq "map" && [string match {\*[0-9]*} [lindex $words 0]]} {
    set names([lindex $words 0]) [lindex $words 1]
    continue
  }
  switch -- [lindex $words 0] {
    *NAME_MAP { set section map }
    *C_UNIT {
      set unit [string toupper [lindex $words 2]]
      set scale [expr {[lindex $words 1] * ($unit eq "FF" ? 1e-3 : ($unit eq "PF" ? 1.0 : 0.0))}]
    }
    *D_NET  {
      set name [lindex $words 1]
      if {[info exists names($name)]} { set name $names($name) }
      set inside [expr {$name eq $net}]
      set section ""
    }
    *CAP    { set section cap }
    *RES    { set section res }
    *CONN   { set section conn }
    *END    { set inside 0 }
    default {
      if {$inside && $section eq "cap" && [llength $words] == 3} {
        set ground [expr {$ground + [lindex $words 2]}]
      } elseif {$inside && $section eq "cap" && [llength $words] == 4} {
        set coupling [expr {$coupling + [lindex $words 3]}]
      }
    }
  }
}
close $file
if {$scale eq "" || $scale == 0.0} {
  fail "$::env(OVNIX_SPEF) has no *C_UNIT in FF or PF"
}
set ground   [expr {$ground * $scale}]
set coupling [expr {$coupling * $scale}]
if {$coupling <= 0.0} {
  fail "net $net has no coupling in $::env(OVNIX_SPEF)"
}

# Wire capacitance holds both
if {![regexp {Wire capacitance: ([0-9.]+(?:[eE][-+]?[0-9]+)?)} $said -> wire]} {
  fail "report_net printed no wire capacitance"
}
set want [expr {$ground + $coupling}]
if {abs($wire - $want) > 1e-4 * $want} {
  fail [format "wire capacitance %.6f pF of %s is not ground %.6f pF plus coupling %.6f pF" $wire $net $ground $coupling]
}
puts [format "read_spef.tcl: %s wire capacitance %.6f pF, ground %.6f pF and coupling %.6f pF" $net $wire $ground $coupling]
puts "read_spef.tcl: PASS"
exit 0
