# ROUTED DESIGN AT TYPICAL
read_db $::env(NARIX_ODB)
read_liberty $::env(NARIX_LIB)
source $::env(NARIX_RC)

# The testbench's clocks: 200 MHz input (clk_div at 50 MHz) and pclk at 100 MHz
create_clock -name clk_div -period 20 -waveform {0 10} [get_ports clk_div]
create_clock -name pclk -period 10 -waveform {0 5} [get_ports pclk]
set_clock_groups -asynchronous -group clk_div -group pclk
set_propagated_clock [all_clocks]
read_spef $::env(NARIX_SPEF)

read_vcd -scope tb_power/dut $::env(NARIX_VCD)
report_power -digits 8

# CLOCK DOMAINS
# Registers belong to their clock. Other cells go to the first domain whose registers, tree or
# output ports they drive, so a cell shared by both domains is counted in clk_div's.
set outputs(clk_div) [get_ports {count[*] invert bypass coarse_sel[*] fine_sel[*] sel_ready run locked}]
set outputs(pclk) [get_ports {prdata[*] pready}]
foreach clock {clk_div pclk} {
  foreach cell [all_registers -clock $clock] {
    set domain([get_full_name $cell]) $clock
  }
}
foreach clock {clk_div pclk} {
  set ends [concat [all_registers -clock $clock -data_pins] $outputs($clock)]
  foreach cell [sta::get_fanin -flat -only_cells -to $ends] {
    set name [get_full_name $cell]
    if {![info exists domain($name)]} {
      set domain($name) $clock
    }
  }
}

# Tree cells are found from the clock port forward, up to the registers. The database escapes
# brackets in flat names, and OpenSTA does not.
set block [ord::get_db_block]
foreach clock {clk_div pclk} {
  set nets [list [[$block findBTerm $clock] getNet]]
  while {[llength $nets] > 0} {
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    foreach iterm [$net getITerms] {
      set inst [$iterm getInst]
      set name [string map {\\ {}} [$inst getName]]
      if {![$iterm isInputSignal] || [info exists domain($name)]} {
        continue
      }
      set domain($name) $clock
      foreach output [$inst getITerms] {
        if {[$output isOutputSignal] && [$output getNet] ne "NULL"} {
          lappend nets [$output getNet]
        }
      }
    }
  }
}

set scene [sta::parse_scene keys]
array set watts {clk_div 0.0 pclk 0.0 none 0.0}
foreach cell [get_cells *] {
  set name [get_full_name $cell]
  set owner [expr {[info exists domain($name)] ? $domain($name) : "none"}]
  set watts($owner) [expr {$watts($owner) + [lindex [sta::instance_power $cell $scene] 3]}]
}
puts "clk_div_domain_mw = [expr {$watts(clk_div) * 1e3}]"
puts "pclk_domain_mw = [expr {$watts(pclk) * 1e3}]"
puts "other_cells_mw = [expr {$watts(none) * 1e3}]"
