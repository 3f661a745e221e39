import os
import subprocess

import pytest

from ondaq import sim


@pytest.fixture(scope="module")
def own_context(tmp_path_factory):
    """A function giving the project's own header, no signoff netlist and a fresh run folder,
    after netlisting the given targets. signoff's variables stay cleared for the module."""
    with pytest.MonkeyPatch.context() as patch:
        for variable in list(os.environ):
            if variable.startswith("SIGNOFF_"):
                patch.delenv(variable)

        def make(name, *targets):
            subprocess.run(["make", "-s", *targets], cwd=sim.ROOT, check=True)
            header, netlist, folder = sim.context(tmp_path_factory.mktemp(name))
            assert netlist is None
            return header, netlist, folder

        yield make
