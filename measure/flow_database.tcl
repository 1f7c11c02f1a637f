read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)

# ANTENNAS
check_antennas

# SIGNAL NETS
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  set wired [expr {[$net getWire] ne "NULL"}]
  puts "flow: net [$net getName] $terms $wired"
}

# FLOP OUTPUTS ON ASYNCHRONOUS PINS
# Any start point other than a port means a flop's output reaches a clear or set.
set pins [concat [get_pins -quiet -hierarchical */RESET_B] [get_pins -quiet -hierarchical */SET_B]]
set reached 0
foreach pin $pins {
  foreach start [get_fanin -to $pin -startpoints_only -flat] {
    if {![get_property $start is_port]} {
      puts "flow: reset path from [get_full_name $start] to [get_full_name $pin]"
      incr reached
    }
  }
}
puts "flow: asynchronous pins [llength $pins]"
puts "flow: reset paths $reached"
