from sheet import Sheet

s = Sheet("div69", "in ck msel1 msel0 rstn; out out; io vdd vss")

s.group("shift register, QN alternates polarity", "reset clears every stage")
stages = [("fb", "s1n", "rstn", "vdd"), ("s1n", "s2", "vdd", "rstn"), ("s2", "s3n", "rstn", "vdd"),
          ("s3n", "s4", "vdd", "rstn"), ("s4", "s5n", "rstn", "vdd")]
for k, (d, qn, reset, preset) in enumerate(stages):
    s.cell(f"X{k + 1}", "DFFASRHQNx1", CLK="ck", D=d, RESETN=reset, SETN=preset, QN=qn)

s.group("taps and feedback", "feedback: 6 = ~s3, 7 = ~(s3+s4), 8 = ~s4, 9 = ~(s4+s5)")
s.cell("X6", "INVx1", A="s3n", Y="s3")
s.cell("X7", "INVx1", A="s5n", Y="s5")
s.cell("X8", "AOI222xp33", A1="s3", A2="msel1b", B2="tap4", B1="s4", C1="s5", C2="tap5", Y="fb")

s.group("modulus decode")
s.cell("X9", "INVx1", A="msel1", Y="msel1b")
s.cell("X10", "OR2x2", B="msel1", A="msel0", Y="tap4")
s.cell("X11", "AND2x2", B="msel1", A="msel0", Y="tap5")

s.group("output driver")
s.cell("X12", "INVx2", A="s1n", Y="out")

s.wire_loads(["s1n", "s2", "s3n", "s4", "s5n", "s3", "s5", "fb", "msel1b", "tap4", "tap5", "out"])
s.write()
