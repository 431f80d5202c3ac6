read_db $::env(FLOW_ODB)
puts "unrouted nets [expr {[design_is_routed] ? 0 : 1}]"
check_antennas
