* a deck with an unknown subcircuit
V1 in 0 0.4
X1 in 0 nokit_cell
.end
