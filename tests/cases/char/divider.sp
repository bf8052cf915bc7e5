* a resistor divider: the libngspice wrapper's smoke case (no kit models)
v1 in 0 3.3
r1 in mid 1k
r2 mid 0 1k
c1 mid 0 1p
.end
