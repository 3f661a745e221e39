from sheet import Sheet

s = Sheet("lpf", "io vctl vss")

s.group("loop filter")
s.res("R1", r"\{20k*rfac\}", "vctl", "zero")
s.cap("C1", r"\{9.5p*cfac\}", "zero")
s.cap("C2", r"\{190f*cfac\}", "vctl", note="C2 = C1/50")

s.wire_loads(["zero"], "Cw")
s.write()
