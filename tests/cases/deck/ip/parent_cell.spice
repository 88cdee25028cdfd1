.subckt parent_cell a b
Xa a b amp_cell
.ends parent_cell
