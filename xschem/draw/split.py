from sheet import Sheet

LENGTH = "40n"
SWITCH = {4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
BITS = (4, 3, 2, 1, 0)

s = Sheet("split", "in " + " ".join(f"band{bit}" for bit in BITS) + " bgood ibr; out vbm vba vbl; io vdd vss")

s.group("reference mirror")
s.fet("N1", "n", "ibr", "ibr", "vss", 4, LENGTH, "20 uA in")
s.fet("N2", "n", "pb", "ibr", "vss", 4, LENGTH)
s.fet("N3", "p", "pb", "pb", "vdd", 24, LENGTH, "24 fins: 0.83 uA a unit fin")

s.group("code currents")
s.fet("N4", "p", "vbm", "pb", "vdd", 21, LENGTH, "21 units: s_max = 31/52")

number = 5
for bit in BITS:
    s.group(f"band{bit}, steering 1 to aux")
    s.fet(f"N{number}", "p", f"x{bit}", "pb", "vdd", 2 ** bit, LENGTH)
    s.fet(f"N{number + 1}", "p", "vba", f"bandb{bit}", f"x{bit}", SWITCH[bit])
    s.fet(f"N{number + 2}", "p", "vbm", f"band{bit}", f"x{bit}", SWITCH[bit])
    s.inverter(f"N{number + 3}", f"N{number + 4}", f"band{bit}", f"bandb{bit}", 1)
    number += 5

s.group("tail references")
s.fet("N30", "n", "vbm", "vbm", "vss", 6, LENGTH, "6 fins: tails carry 4/3")
s.fet("N31", "n", "vba", "vba", "vss", 6, LENGTH)

s.group("aux hold and release")
s.inverter("N32", "N33", "bgood", "bgoodb", 1)
s.res("R1", r"\{100k*rfac\}", "bgoodb", "hold")
s.cap("C1", r"\{150f*cfac\}", "hold", note="15 ns, 22 ns at ss")
s.fet("N34", "n", "vba", "hold", "vss", 2, note="holds vba off until bgood, then lets go as hold decays")

s.group("swing reference")
s.fet("N35", "p", "ref", "ref", "vdd", 2, note="2 fins at 5 uA: swing reference")
s.fet("N36", "n", "ref", "ibr", "vss", 1, LENGTH)

s.group("load replica")
s.fet("N37", "p", "rep", "vbl", "vdd", 8, "150n", "half a fixed load at half the tail current")
s.fet("N38", "n", "rep", "ibr", "vss", 6, LENGTH)

s.group("load amplifier")
s.fet("N39", "p", "mir", "mir", "vdd", 2)
s.fet("N40", "p", "vbl", "mir", "vdd", 2)
s.fet("N41", "n", "mir", "rep", "tail", 2)
s.fet("N42", "n", "vbl", "ref", "tail", 2)
s.fet("N43", "n", "tail", "ibr", "vss", 2, LENGTH)

s.wire_loads(["pb", "vbm", "vba", "vbl", "bgoodb", "hold"] + [f"x{bit}" for bit in range(5)]
             + [f"bandb{bit}" for bit in range(5)] + ["ref", "rep", "mir", "tail"], first=2)
s.write()
