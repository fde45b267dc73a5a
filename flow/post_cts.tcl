# The port budgets count from the CLK port through the built tree, so the
# constraints are read again with propagated clocks before timing repair.
source $::env(OURIF_ROOT)/flow/keep_clock_gates.tcl

# SHALLOW TREES
# The tree builder puts a root buffer on the clock and two buffer levels behind
# every clock gate, each level about 0.06 ns of the select margin at the fast
# corner. The clock port drives the leaf buffers itself, and a gate that
# clocks a few registers drives them directly.
proc bypass_clock_buffers {clock_net {root_only 0}} {
  set block [ord::get_db_block]
  set net [$block findNet $clock_net]
  set removed 0
  while {1} {
    set buffer ""
    foreach iterm [$net getITerms] {
      if {[$iterm isInputSignal] && [string match clkbuf_* [[$iterm getInst] getName]]} {
        set buffer [$iterm getInst]
        break
      }
    }
    if {$buffer eq "" || ($root_only && $removed > 0)} {
      break
    }
    set out [[$buffer findITerm X] getNet]
    foreach iterm [$out getITerms] {
      if {[$iterm getInst] ne $buffer} {
        $iterm disconnect
        $iterm connect $net
      }
    }
    odb::dbInst_destroy $buffer
    odb::dbNet_destroy $out
    incr removed
  }
  puts "bypassed $removed clock buffers on $clock_net"
}

bypass_clock_buffers clk 1
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq "sg13g2_lgcp_1"} {
    bypass_clock_buffers [[[$inst findITerm GCLK] getNet] getName]
  }
}
estimate_parasitics -placement

set ::clock_tree_built 1
source $::env(OURIF_SDC)
repair_timing_helper
detailed_placement
