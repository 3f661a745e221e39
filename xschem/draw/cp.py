from sheet import Sheet

LENGTH = "40n"
REPLICA_SWITCH = 3
AMP1_PAIR, AMP1_LOAD, AMP1_TAIL, AMP1_CAP = 8, 3, 5, 500
AMP2_PAIR, AMP2_LOAD, AMP2_TAIL, AMP2_CAP = 40, 15, 30, 400
STEER = 15
FORCE = 32

s = Sheet("cp", "in up upb dn dnb icp4 icp3 icp2 icp1 icp0 frc1 frc0 ibcp; out vctl; in vlo vmid vhi; io vdd vss")

s.group("reference")
s.fet("N1", "n", "ibcp", "ibcp", "vss", 5, LENGTH, "10 uA in, 2 uA a fin")
s.fet("N2", "n", "ptail", "ibcp", "vss", 5, LENGTH)
s.fet("N3", "p", "ptail", "ptail", "vdd", 5, LENGTH, "tail bias for both amplifiers")

s.group("replica of the output branch")
s.fet("N4", "p", "prs", "pbias", "vdd", 5, LENGTH, "one 10 uA slice of the source")
s.fet("N5", "p", "vrep", "vss", "prs", REPLICA_SWITCH, note="switches held on, same density as at code 25")
s.fet("N6", "n", "vrep", "vdd", "nrs", REPLICA_SWITCH)
s.fet("N7", "n", "nrs", "ibcp", "vss", 5, LENGTH)

s.group("matching amplifier",
        "The amplifier trims the diode current until the replica node sits at vctl,",
        "which makes the source equal the sink at that voltage.")
s.fet("N8", "p", "tail1", "ptail", "vdd", AMP1_TAIL, LENGTH)
s.fet("N9", "p", "amp1", "vrep", "tail1", AMP1_PAIR, note="PMOS pair, so the inputs reach down to vlo")
s.fet("N10", "p", "pbias", "vctl", "tail1", AMP1_PAIR)
s.fet("N11", "n", "amp1", "amp1", "vss", AMP1_LOAD, LENGTH)
s.fet("N12", "n", "pbias", "amp1", "vss", AMP1_LOAD, LENGTH)
s.fet("N13", "p", "pbias", "pbias", "vdd", 5, LENGTH, "10 uA diode sets pbias")
s.fet("N14", "n", "pbias", "ibcp", "vss", 5, LENGTH)
s.fet("N15", "p", "vdd", "vrep", "vdd", AMP1_CAP, note="MOS capacitor, dominant pole of the matching loop")

s.group("dummy node follower")
s.fet("N16", "p", "tail2", "ptail", "vdd", AMP2_TAIL, LENGTH, "60 uA: sinks or sources the whole steered current")
s.fet("N17", "p", "amp2", "vctl", "tail2", AMP2_PAIR)
s.fet("N18", "p", "vdum", "vdum", "tail2", AMP2_PAIR)
s.fet("N19", "n", "amp2", "amp2", "vss", AMP2_LOAD, LENGTH)
s.fet("N20", "n", "vdum", "amp2", "vss", AMP2_LOAD, LENGTH)
s.fet("N21", "p", "vdd", "vdum", "vdd", AMP2_CAP, note="MOS capacitor on the dummy node")

s.group("steering switches")
s.fet("N22", "p", "vctl", "dnb", "psum", STEER, note="dn sources into vctl")
s.fet("N23", "p", "vdum", "dn", "psum", STEER)
s.fet("N24", "n", "vctl", "up", "nsum", STEER, note="up sinks from vctl")
s.fet("N25", "n", "vdum", "upb", "nsum", STEER)

for k in range(5):
    bit, inverse, pgate, ngate = f"icp{k}", f"icpb{k}", f"gp{k}", f"gn{k}"
    number = 26 + 8 * k
    s.group(f"current bit {k}, gates switched by the code")
    s.cell(f"X{k + 1}", "INVx1", A=bit, Y=inverse)
    s.fet(f"N{number}", "p", "psum", pgate, "vdd", 2 ** k, LENGTH, f"{2 ** (k + 1)} uA")
    s.fet(f"N{number + 1}", "n", pgate, bit, "pbias", 1)
    s.fet(f"N{number + 2}", "p", pgate, inverse, "pbias", 1)
    s.fet(f"N{number + 3}", "p", pgate, bit, "vdd", 1, note="off: gate to vdd")
    s.fet(f"N{number + 4}", "n", "nsum", ngate, "vss", 2 ** k, LENGTH, f"{2 ** (k + 1)} uA")
    s.fet(f"N{number + 5}", "n", ngate, bit, "ibcp", 1)
    s.fet(f"N{number + 6}", "p", ngate, inverse, "ibcp", 1)
    s.fet(f"N{number + 7}", "n", ngate, inverse, "vss", 1, note="off: gate to vss")

s.group("force decode and switches")
s.cell("X6", "INVx1", A="frc0", Y="frcb0")
s.cell("X7", "INVx1", A="frc1", Y="frcb1")
for k, (a, b, select, level) in enumerate([("frc0", "frcb1", "sello", "vlo"), ("frcb0", "frc1", "selmid", "vmid"),
                                           ("frc0", "frc1", "selhi", "vhi")]):
    s.cell(f"X{8 + 2 * k}", "AND2x2", A=a, B=b, Y=select)
    s.cell(f"X{9 + 2 * k}", "INVx1", A=select, Y=select + "b")
    s.fet(f"N{66 + 2 * k}", "n", "vctl", select, level, FORCE, note="32 fins: 15 mV low with 50 uA sunk")
    s.fet(f"N{67 + 2 * k}", "p", "vctl", select + "b", level, FORCE)

s.wire_loads(["ptail", "prs", "vrep", "nrs", "tail1", "amp1", "pbias", "tail2", "amp2", "vdum", "psum", "nsum", "vctl",
              "frcb0", "frcb1", "sello", "sellob", "selmid", "selmidb", "selhi", "selhib"]
             + [f"{prefix}{k}" for k in range(5) for prefix in ("icpb", "gn", "gp")], "Cw")
s.write()
