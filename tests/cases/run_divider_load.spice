.subckt load node
rbottom node 0 1k
.ends load
