set ::releasing_clock_gates 1
source $::env(OURIF_ROOT)/flow/keep_clock_gates.tcl
unset ::releasing_clock_gates
