divider: a deck for run_deck.tcl
.lib /nowhere/models.lib typical
.include run_divider_load.spice
.param vdd=5
vsupply top 0 {vdd}
rtop top mid 1k
xload mid load
.control
op
let half = v(mid)
print half
.endc
.end
