deck with an unknown subcircuit
v1 in 0 1
x1 in out missing_cell
r1 out 0 1k
.end
