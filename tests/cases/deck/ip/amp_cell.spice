.subckt amp_cell a b
R1 a b 1
.ends amp_cell
