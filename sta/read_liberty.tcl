# ----------------------------------------------------------------------------
# read_liberty.tcl    Read Ovnix Liberty in OpenSTA, no warning allowed
# ----------------------------------------------------------------------------
#
# Usage: sta -no_init -exit sta/read_liberty.tcl, with OVNIX_LIBS holding
# the Liberty files separated by spaces. Exits 1 on any warning or error.

proc fail {message} {
  puts "read_liberty.tcl: FAIL: $message"
  exit 1
}

# Inputs
if {![info exists ::env(OVNIX_LIBS)] || [llength $::env(OVNIX_LIBS)] == 0} {
  fail "OVNIX_LIBS names no Liberty file"
}

foreach lib $::env(OVNIX_LIBS) {
  if {![file readable $lib]} {
    fail "$lib is missing"
  }

  # Read with output captured
  sta::redirect_string_begin
  set status [catch {read_liberty $lib} result]
  set said [sta::redirect_string_end]

  if {$status != 0} {
    fail "$lib: $result"
  }
  if {[regexp -nocase {warning|error} $said]} {
    fail "$lib: $said"
  }
  if {[regexp -nocase {warning|error} $result]} {
    fail "$lib: $result"
  }

  # Every cell with its pins
  set cells [get_lib_cells -quiet "[file rootname [file tail $lib]]/*"]
  if {[llength $cells] == 0} {
    fail "$lib: no cell read"
  }
  foreach cell $cells {
    set name [get_name $cell]
    set pins [get_lib_pins -quiet -of_objects $cell]
    if {[llength $pins] < 2} {
      fail "$lib: cell $name has [llength $pins] pins"
    }
    puts "read_liberty.tcl: $lib: $name, [llength $pins] pins"
  }
}

puts "read_liberty.tcl: PASS"
exit 0
