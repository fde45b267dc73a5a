# The integrated clock gates are don't-use cells placed by hand in the RTL, so
# they are kept from resizing and removal. The tree builder must rewire their
# clock pins, so the clock tree step lifts the mark and sets it again after.
proc keep_clock_gates {keep} {
  foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq "sg13g2_lgcp_1"} {
      $inst setDoNotTouch $keep
    }
  }
}

keep_clock_gates [expr {![info exists ::releasing_clock_gates]}]
