from sheet import Sheet

s = Sheet("pfd", "in ref fb; out up upb dn dnb; io vdd vss")

s.group("phase flip-flops")
s.cell("X1", "DFFASRHQNx1", CLK="ref", D="vdd", RESETN="rstn", SETN="vdd", QN="qnr")
s.cell("X2", "DFFASRHQNx1", CLK="fb", D="vdd", RESETN="rstn", SETN="vdd", QN="qnf")

s.group("reset and its delay",
        "The hold buffer stretches the reset so that both pump switches are fully on",
        "before it lands. That leaves no dead zone (90 to 175 ps against 8 to 14 ps of switching).")
s.cell("X3", "OR2x2", A="qnr", B="qnf", Y="rst0")
s.cell("X4", "HB1xp67", A="rst0", Y="rstn")

s.group("drivers", "up leads upb and dnb leads dn, so the switch to vctl closes before the dummy opens")
s.cell("X5", "INVx1", A="qnr", Y="up")
s.cell("X6", "INVx1", A="up", Y="upb")
s.cell("X7", "INVx1", A="qnf", Y="dnm")
s.cell("X8", "INVx1", A="dnm", Y="dnb")
s.cell("X9", "INVx1", A="dnb", Y="dn")

s.wire_loads(["qnr", "qnf", "rst0", "rstn", "up", "upb", "dnm", "dn", "dnb"], "Cw")
s.write()
