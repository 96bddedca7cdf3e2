* hand-made test case for the area estimate: a top with two leaves and a drawn cell
.subckt top a b vss
xl1 a b vss leaf
xl2 a b vss leaf
xd a vss drawn
cw a vss 10f
.ends top
