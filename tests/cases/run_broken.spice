broken: a deck whose control block asks for a node that does not exist
vsupply top 0 1
rtop top 0 1k
.control
op
let level = v(absent)
print level
.endc
.end
