* inner fixture
.include ip/amp_cell.spice
.include ip/parent_cell.spice
R1 a b 1k
