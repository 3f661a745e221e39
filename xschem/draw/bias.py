from sheet import Sheet

LENGTH = "40n"
MIRROR_LENGTH = "160n"

s = Sheet("bias", "in en; out ibr ibcp ibb vlo vmid vhi bgood; io vdd vss")

s.group("enable")
s.cell("X1", "INVx1", A="en", Y="enb")
s.fet("N1", "p", "vbp", "en", "vdd", 2, LENGTH, "off: mirror gates high")
s.fet("N2", "n", "vbn", "enb", "vss", 2, LENGTH, "off: diode gate low")
s.fet("N3", "n", "y", "enb", "vss", 2, LENGTH)
s.fet("N4", "p", "vbq", "en", "vdd", 2, LENGTH)

s.group("beta multiplier")
s.fet("N5", "p", "vbn", "vbp", "vdd", 3, MIRROR_LENGTH, "3 fins: 0.5 uA/fin")
s.fet("N6", "p", "vbp", "vbp", "vdd", 3, MIRROR_LENGTH)
s.fet("N7", "n", "vbn", "vbn", "vss", 10, LENGTH, "weak inversion")
s.fet("N8", "n", "vbp", "vbn", "nr", 80, LENGTH, "8x N7")
s.res("R0", r"\{12k*rfac\}", "nr", "vss", "sets I0")

s.group("start-up")
s.fet("N10", "p", "su1", "enb", "vdd", 1, LENGTH)
s.fet("N11", "p", "su", "vbn", "su1", 1, "320n", "weak pull-up")
s.fet("N12", "n", "su", "vbn", "vss", 16, "20n", "releases once vbn is up")
s.fet("N13", "n", "su", "enb", "vss", 2, LENGTH)
s.fet("N14", "n", "vbp", "su", "vss", 2, LENGTH, "kick")

s.group("Vgs over R for ibcp")
s.fet("N15", "p", "y", "vbp", "vdd", 3, MIRROR_LENGTH)
s.fet("N16", "n", "y", "x", "vss", 2, "20n", "Vgs flat over corners")
s.fet("N17", "n", "vbq", "y", "x", 20, "20n", "low Vgs for headroom")
s.res("R1", r"\{29.6k*rfac\}", "x", "vss", "filter resistor type")
s.fet("N18", "p", "vbq", "vbq", "vdd", 20, LENGTH)

s.group("outputs")
s.fet("N19", "p", "ibr", "vbp", "vdd", 12, MIRROR_LENGTH, "20 uA")
s.fet("N20", "p", "ibb", "vbp", "vdd", 12, MIRROR_LENGTH, "20 uA")
s.fet("N21", "p", "ibcp", "vbq", "vdd", 20, LENGTH, "10 uA")

s.group("bias good")
s.fet("N22", "p", "sen", "vbq", "vdd", 2, LENGTH)
s.fet("N23", "n", "sen", "vbn", "vss", 1, LENGTH)
s.fet("N24", "n", "sen", "enb", "vss", 2, LENGTH)
s.cell("X2", "INVx1", A="sen", Y="senb")
s.cell("X3", "INVx1", A="senb", Y="bgood")

s.group("reference string")
s.code("s1", ".param tap_lo=0.30 tap_mid=0.45 tap_hi=0.60 rstring=300k")
s.fet("N26", "p", "rtop", "enb", "vdd", 16, LENGTH)
s.res("R2", r"\{rstring*(1-tap_hi)*rfac\}", "rtop", "vhi")
s.res("R3", r"\{rstring*(tap_hi-tap_mid)*rfac\}", "vhi", "vmid")
s.res("R4", r"\{rstring*(tap_mid-tap_lo)*rfac\}", "vmid", "vlo")
s.res("R5", r"\{rstring*tap_lo*rfac\}", "vlo", "vss")

s.wire_loads(["enb", "vbp", "vbn", "nr", "su1", "su", "y", "x", "vbq", "ibr", "ibb", "ibcp", "sen", "senb", "bgood",
              "rtop", "vhi", "vmid", "vlo"])
s.write()
