* cells
.subckt amp_cell a b
R1 a b 2
.ends amp_cell
.SUBCKT other x y
.ends
