from sheet import Sheet

s = Sheet("modedet", "in ck_i ck_q; out mode; io vdd vss")

s.group("ck_q sampled on the rising edge of ck_i")
s.cell("X1", "DFFHQNx1", CLK="ck_i", D="ck_q", QN="qn")
s.cell("X2", "INVx1", "low in the fast mode, where ck_q lags", A="qn", Y="mode")

s.wire_loads(["qn", "mode"])
s.write()
