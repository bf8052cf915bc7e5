* the divider with an instance of a subcircuit that does not exist: must raise
v1 in 0 3.3
r1 in mid 1k
x2 mid 0 no_such_subckt
.end
