import os

import pytest

from ondaq import sim

DECK = """* delvtrand on one device
.include {pdk}/asap7/models/ngspice/7nm_TT.pm
vdn dn 0 0.05
vgn gn 0 0.3
vdp dp 0 -0.05
vgp gp 0 -0.3
nn dn gn 0 0 nmos_lvt l=20n nfin=2 delvtrand={offset}
np dp gp 0 0 pmos_lvt l=20n nfin=2 delvtrand={offset}
.control
dc vgn 0.1 0.5 0.0005
let idn = -i(vdn)
meas dc vt_n find v(gn) when idn=1e-6
dc vgp -0.1 -0.5 -0.0005
let idp = i(vdp)
meas dc vt_p find v(gp) when idp=1e-6
.endc
.end
"""


def thresholds(folder, offset):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    _, values = sim.run(DECK.format(pdk=pdk, offset=offset), folder, f"delvtrand_{offset:+.3f}")
    return values["vt_n"], values["vt_p"]


def test_delvtrand_lowers_the_threshold_magnitude(tmp_path):
    # BSIM-CMG takes delvtrand on the instance and subtracts it from |Vt| of both types,
    # read here as the gate voltage for 1 uA at 50 mV of drain voltage
    nominal_n, nominal_p = thresholds(tmp_path, 0.0)
    for offset in (0.03, -0.03):
        shifted_n, shifted_p = thresholds(tmp_path, offset)
        assert shifted_n - nominal_n == pytest.approx(-offset, abs=0.002)
        assert shifted_p - nominal_p == pytest.approx(offset, abs=0.002)
