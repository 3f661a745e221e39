from sheet import Sheet

LOAD = 16
FINE = 1
PAIR = 46
TAIL = 8
TAIL_LENGTH = "40n"
LOAD_LENGTH = "150n"
FINE_LENGTH = "200n"

s = Sheet("dcell", "in inp inn auxp auxn; out outp outn; in vctl vbm vba vbl; io vdd vss")

s.group("fixed loads")
s.fet("N7", "p", "outp", "vbl", "vdd", LOAD, LOAD_LENGTH, "16 fins 150n: fixed load, gate from the replica")
s.fet("N8", "p", "outn", "vbl", "vdd", LOAD, LOAD_LENGTH)

s.group("fine tuning")
s.fet("N9", "p", "outp", "vctl", "vdd", FINE, FINE_LENGTH, "1 fin 200n: Kvco near 1 GHz/V")
s.fet("N10", "p", "outn", "vctl", "vdd", FINE, FINE_LENGTH)

s.group("main pair")
s.fet("N1", "n", "outp", "inp", "tm", PAIR, note="46 fins: node C for 11 ps at ss, top code")
s.fet("N2", "n", "outn", "inn", "tm", PAIR)

s.group("auxiliary pair")
s.fet("N3", "n", "outp", "auxp", "ta", PAIR, note="as main, so one replica serves both")
s.fet("N4", "n", "outn", "auxn", "ta", PAIR)

s.group("tails")
s.fet("N5", "n", "tm", "vbm", "vss", TAIL, TAIL_LENGTH, "40n for flicker, 8 fins: 4/3 of the split diode")
s.fet("N6", "n", "ta", "vba", "vss", TAIL, TAIL_LENGTH)

s.wire_loads(["outp", "outn", "tm", "ta"])
s.write()
