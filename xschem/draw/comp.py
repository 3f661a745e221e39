from sheet import Sheet

s = Sheet("comp", "in inp inn clk; out out; io vdd vss")

s.group("StrongARM")
s.fet("N1", "n", "tail", "clk", "vss", 6, note="tail")
s.fet("N2", "n", "drain_p", "inp", "tail", 6, note="input pair")
s.fet("N3", "n", "drain_n", "inn", "tail", 6)
s.fet("N4", "n", "fall_p", "fall_n", "drain_p", 2)
s.fet("N5", "n", "fall_n", "fall_p", "drain_n", 2)
s.fet("N6", "p", "fall_p", "fall_n", "vdd", 2)
s.fet("N7", "p", "fall_n", "fall_p", "vdd", 2)

s.group("precharge while clk is low")
s.fet("N8", "p", "fall_p", "clk", "vdd", 1)
s.fet("N9", "p", "fall_n", "clk", "vdd", 1)
s.fet("N10", "p", "drain_p", "clk", "vdd", 1)
s.fet("N11", "p", "drain_n", "clk", "vdd", 1)

s.group("SR latch")
s.cell("X1", "NAND2xp5", "fall_p low sets out", A="fall_p", B="out_n", Y="out")
s.cell("X2", "NAND2xp5", A="fall_n", B="out", Y="out_n")

s.wire_loads(["tail", "drain_p", "drain_n", "fall_p", "fall_n", "out", "out_n"], "CW")
s.write()
