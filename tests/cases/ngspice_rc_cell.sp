* rc low-pass of 1 ns, the deck's own copy; a netlist in front of the deck
* that defines rc first takes its place.
.subckt rc a b
R1 a b 1k
C1 b 0 1p
.ends rc
