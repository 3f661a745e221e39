from sheet import Sheet


def pass_gate(n, p, a, b, on, off):
    s.fet(n, "n", a, on, b, 2)
    s.fet(p, "p", a, off, b, 2)


s = Sheet("dsense", "in ck_i ck_ib ck_q ck_qb sel1 sel0 chop; out vsp vsn; io vdd vss")

s.group("select decode")
s.cell("X1", "INVx1", A="sel0", Y="sel0_b")
s.cell("X2", "INVx1", A="sel1", Y="skew_b")
s.cell("X3", "INVx1", A="skew_b", Y="skew")
s.cell("X4", "NOR2xp33", "11 reads as 10", A="sel1", B="sel0", Y="duty_i")
s.cell("X5", "NOR2xp33", A="sel1", B="sel0_b", Y="duty_q")
s.cell("X6", "INVx1", A="duty_i", Y="duty_ib")
s.cell("X7", "INVx1", A="duty_q", Y="duty_qb")
s.cell("X8", "INVx1", A="chop", Y="chop_b")
s.cell("X9", "INVx1", A="chop_b", Y="chop_d")

s.group("skew gates",
        "Q leads Ib as I leads Q, so the leading clock goes to A in both gates.",
        "Every arc then appears in both branches. Ib on A with Q on B would leave the A-B arc gap in the reading.")
s.cell("X10", "XOR2xp5", A="ck_i", B="ck_q", Y="xor_iq")
s.cell("X11", "XOR2xp5", A="ck_q", B="ck_ib", Y="xor_qib")
s.note("dummies: one A and one B pin on every clock")
s.cell("X12", "XOR2xp5", A="ck_ib", B="ck_qb", Y="dummy_a")
s.cell("X13", "XOR2xp5", A="ck_qb", B="ck_i", Y="dummy_b")

s.group("input select")
pass_gate("N1", "N2", "ck_i", "mux_p", "duty_i", "duty_ib")
pass_gate("N3", "N4", "ck_q", "mux_p", "duty_q", "duty_qb")
pass_gate("N5", "N6", "xor_iq", "mux_p", "skew", "skew_b")
pass_gate("N7", "N8", "ck_ib", "mux_n", "duty_i", "duty_ib")
pass_gate("N9", "N10", "ck_qb", "mux_n", "duty_q", "duty_qb")
pass_gate("N11", "N12", "xor_qib", "mux_n", "skew", "skew_b")

s.group("averaging, two poles near 1.5 ns")
s.res("R1", r"\{30k*rfac\}", "mux_p", "avg1_p")
s.cap("C1", r"\{50f*cfac\}", "avg1_p")
s.res("R2", r"\{7.5k*rfac\}", "avg1_p", "avg_p")
s.cap("C2", r"\{200f*cfac\}", "avg_p", note="large against comparator kickback")
s.res("R3", r"\{30k*rfac\}", "mux_n", "avg1_n")
s.cap("C3", r"\{50f*cfac\}", "avg1_n")
s.res("R4", r"\{7.5k*rfac\}", "avg1_n", "avg_n")
s.cap("C4", r"\{200f*cfac\}", "avg_n")

s.group("chop swap")
pass_gate("N13", "N14", "avg_p", "vsp", "chop_b", "chop_d")
pass_gate("N15", "N16", "avg_n", "vsn", "chop_b", "chop_d")
pass_gate("N17", "N18", "avg_n", "vsp", "chop_d", "chop_b")
pass_gate("N19", "N20", "avg_p", "vsn", "chop_d", "chop_b")

s.wire_loads(["sel0_b", "skew_b", "skew", "duty_i", "duty_q", "duty_ib", "duty_qb", "chop_b", "chop_d", "xor_iq",
              "xor_qib", "dummy_a", "dummy_b", "mux_p", "mux_n", "avg1_p", "avg1_n", "avg_p", "avg_n", "vsp", "vsn"],
             "CW")
s.write()
