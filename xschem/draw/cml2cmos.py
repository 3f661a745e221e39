from sheet import Sheet

IBB = 20
DIODE = 20
TAIL = 80
LOAD = 2
UNIT_SINK = 1
UNIT_CAP = 5
LAST = 12
KEEPER = 1

s = Sheet("cml2cmos", "in inp inn dtrim3 dtrim2 dtrim1 dtrim0 strim3 strim2 strim1 strim0 ibb; out out outb; io vdd vss")

s.group("bias and input stage")
s.fet("N1", "n", "ibb", "ibb", "vss", DIODE, note=f"ibb diode, {IBB // DIODE} uA a fin")
s.fet("N2", "n", "pre_b", "inp", "tail_a", 4)
s.fet("N3", "n", "pre", "inn", "tail_a", 4)
s.fet("N4", "n", "tail_a", "ibb", "vss", TAIL, note=f"{TAIL * IBB // DIODE} uA")
s.fet("N5", "p", "pre_b", "vss", "vdd", LOAD, note="triode loads")
s.fet("N6", "p", "pre", "vss", "vdd", LOAD)

s.group("duty trim, code less 8 units drawn from pre")
for k in range(4):
    s.fet(f"N{7 + k}", "n", "pre", f"dtrim{k}", f"sink{k}", 2)
    s.fet(f"N{11 + k}", "n", f"sink{k}", "ibb", "vss", UNIT_SINK * 2 ** k,
          note=f"{UNIT_SINK * IBB // DIODE} uA unit" if k == 0 else None)
s.fet("N15", "n", "pre_b", "vdd", "sink_mid", 2, note="fixed 8 units")
s.fet("N16", "n", "sink_mid", "ibb", "vss", UNIT_SINK * 8)
s.note("dummy switches match the drain load on pre")
for k in range(3):
    s.fet(f"N{17 + k}", "n", "pre_b", "vss", "vss", 2)

s.group("skew trim caps on both sides", "A cap is on when its bit is high, which pulls its diffusion low.")
for k in range(4):
    s.inverter(f"N{20 + 2 * k}", f"N{21 + 2 * k}", f"strim{k}", f"strim{k}_b", 1)
for k in range(4):
    s.fet(f"N{28 + k}", "n", f"strim{k}_b", "pre", f"strim{k}_b", UNIT_CAP * 2 ** k)
    s.fet(f"N{32 + k}", "n", f"strim{k}_b", "pre_b", f"strim{k}_b", UNIT_CAP * 2 ** k)

s.group("to single ended, one stage a polarity")
s.fet("N36", "n", "mirror_a", "pre", "tail_b", 4)
s.fet("N37", "n", "swing_b", "pre_b", "tail_b", 4)
s.fet("N38", "n", "tail_b", "ibb", "vss", TAIL)
s.fet("N39", "p", "mirror_a", "mirror_a", "vdd", 2)
s.fet("N40", "p", "swing_b", "mirror_a", "vdd", 2)
s.fet("N41", "n", "mirror_c", "pre_b", "tail_c", 4)
s.fet("N42", "n", "swing_c", "pre", "tail_c", 4)
s.fet("N43", "n", "tail_c", "ibb", "vss", TAIL)
s.fet("N44", "p", "mirror_c", "mirror_c", "vdd", 2)
s.fet("N45", "p", "swing_c", "mirror_c", "vdd", 2)

s.group("output drivers")
number = 46
for chain in [("swing_c", "drive_c1", "drive_c2", "out"), ("swing_b", "drive_b1", "drive_b2", "outb")]:
    for stage, nfin in enumerate((2, 4, LAST)):
        note = "20 fF load" if stage == 2 and chain[-1] == "out" else None
        s.inverter(f"N{number}", f"N{number + 1}", chain[stage], chain[stage + 1], nfin, note)
        number += 2

s.note("cross-coupled pair keeps out and outb complementary")
s.inverter("N58", "N59", "drive_c1", "drive_b1", KEEPER)
s.inverter("N60", "N61", "drive_b1", "drive_c1", KEEPER)

s.wire_loads(["tail_a", "pre", "pre_b", "sink0", "sink1", "sink2", "sink3", "sink_mid"]
             + [f"strim{k}_b" for k in range(4)]
             + ["mirror_a", "swing_b", "tail_b", "mirror_c", "swing_c", "tail_c",
                "drive_c1", "drive_c2", "drive_b1", "drive_b2", "out", "outb"], "CW")
s.write()
