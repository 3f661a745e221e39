from sheet import Sheet

s = Sheet("div2", "in ck rstn; out q qb; io vdd vss")

# The pfets are drawn with drain on the supply side, as in the netlist the divider
# was measured with. The model is symmetric, so swapping d and s would change only the text.
s.group("clocked NAND of x and rstn", "rstn low: n1 and x high, q = 0")
s.fet("N1", "p", "vdd", "x", "n1a", 2)
s.fet("N2", "p", "n1a", "ck", "n1", 2, note="2 fins: 16 GHz at tt")
s.fet("N3", "p", "vdd", "rstn", "n1", 1, note="1 fin: reset only")
s.fet("N4", "n", "n1", "x", "n1b", 2)
s.fet("N5", "n", "n1b", "rstn", "vss", 2)

s.group("precharge, evaluate on ck high")
s.fet("N6", "p", "vdd", "ck", "n2", 2)
s.fet("N7", "n", "n2", "n1", "n2a", 2)
s.fet("N8", "n", "n2a", "ck", "vss", 2)

s.group("output latch")
s.fet("N9", "p", "vdd", "n2", "x", 2)
s.fet("N10", "n", "x", "ck", "n3a", 2)
s.fet("N11", "n", "n3a", "n2", "vss", 2)

s.group("weak keeper on x")
s.fet("N16", "p", "vdd", "q", "x", 1, "40n", "40n: weak, holds x with ck low")
s.fet("N17", "n", "x", "q", "vss", 1, "40n")
s.fet("N18", "p", "vdd", "rstn", "x", 1, note="sets x at once")

s.group("output buffers")
s.fet("N12", "p", "vdd", "x", "q", 2, note="drives div69 clock pins")
s.fet("N13", "n", "q", "x", "vss", 2)
s.fet("N14", "p", "vdd", "q", "qb", 2)
s.fet("N15", "n", "qb", "q", "vss", 2)

s.wire_loads(["n1a", "n1", "n1b", "n2", "n2a", "x", "n3a", "q", "qb"])
s.write()
