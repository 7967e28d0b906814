# ONE CORNER
read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_ODB)
read_spef $::env(SLACK_SPEF)

set ::clock_tree_built 1
source $::env(SLACK_SDC)

# The SDC sets the output loads after the SPEF was read, and OpenSTA times them only once it is read again.
read_spef $::env(SLACK_SPEF)

# FIGURES
puts "endpoints = [llength [sta::endpoints]]"
puts "setup = [sta::worst_slack -max]"
puts "hold = [sta::worst_slack -min]"
