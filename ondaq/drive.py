"""Bench stimulus: codes and clocks through kit buffers with real edges."""

BUFFER = "BUFx2_ASAP7_75t_R"
TIE_HIGH = "TIEHIx1_ASAP7_75t_R"
TIE_LOW = "TIELOx1_ASAP7_75t_R"
EDGE = 15e-12


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def bit_source(node, changes, supply="vdrv", edge=EDGE):
    """A kit buffer driving node, fed by a source that steps at each (time, level 0/1)."""
    level = changes[0][1]
    points = [(0.0, f"{{{level}*vdd}}")]
    for time, new in changes[1:]:
        if new != level:
            points += [(time, f"{{{level}*vdd}}"), (time + edge, f"{{{new}*vdd}}")]
            level = new
    return [f"v{node}_src {node}_src 0 {_pwl(points)}",
            f"x{node}_buf 0 {supply} {node}_src {node} {BUFFER}"]


def code_sources(prefix, width, schedule, supply="vdrv"):
    """Buffered bits prefix{width-1} .. prefix0 following schedule [(time, code), ...]."""
    lines = []
    for bit in range(width):
        changes = [(time, (code >> bit) & 1) for time, code in schedule]
        lines += bit_source(f"{prefix}{bit}", changes, supply)
    return lines


def clock_source(node, frequency, delay, supply="vdrv", edge=EDGE):
    """A buffered square clock whose first rising edge at node comes about delay after zero."""
    period = 1.0 / frequency
    return [f"v{node}_src {node}_src 0 pulse(0 {{vdd}} {delay:.6g} {edge:.3g} {edge:.3g} {period / 2 - edge:.6g} {period:.6g})",
            f"x{node}_buf 0 {supply} {node}_src {node} {BUFFER}"]


def ties(supply="vdrv"):
    """Kit tie cells for codes that never change: nodes tie_one and tie_zero."""
    return [f"xtie_one 0 {supply} tie_one {TIE_HIGH}", f"xtie_zero 0 {supply} tie_zero {TIE_LOW}"]


def static_code(prefix, width, code):
    """Names of the tie nets for each bit of a fixed code, most significant first."""
    return " ".join("tie_one" if (code >> bit) & 1 else "tie_zero" for bit in reversed(range(width)))
