# global_connect skips a dont_touch instance (ODB-0383), so the supply pins
# are joined first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Clock tree synthesis reconnects the registers' CLK pins (ODB-0370 on a
# dont_touch register), and repair_tie_fanout splits the tie cells, so both
# stay free. No other STAVE cell has a register's function, and DONT_USE
# covers the kit's cells, so the resizer has nothing to swap them for.
set free {stave_dff_1 sg13g2_dfrbpq_1 sg13g2_tiehi sg13g2_tielo}
set touched 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [lsearch -exact $free [[$inst getMaster] getName]] < 0 } {
    $inst setDoNotTouch 1
    incr touched
  }
}
puts "dont_touch: $touched instances"
