Deck assembly case
.include benches/inner.inc
Xa a b amp_cell
.end
