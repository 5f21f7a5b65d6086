* resistor divider with a known answer
V1 in 0 pwl(0 0 1u 0.4)
R1 in mid 1k
R2 mid 0 3k
C1 mid 0 1p
.end
