"""ngspice runs for the benches: corner header, deck, waveforms and printed values."""

import hashlib
import os
import re
import signal
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Corners as the sign-off configuration states them, for runs made outside signoff
CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, rfac=1.0, cfac=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=125, rfac=1.2, cfac=1.2),
    "ff": dict(process="FF", vdd=0.735, temp=-40, rfac=0.8, cfac=0.8),
}

# Crossings of the ranges, run once outside sign-off: process against temperature and supply,
# and passives against transistors
CROSSINGS = {
    "slow_cold": dict(process="SS", vdd=0.665, temp=-40, rfac=1.0, cfac=1.0),
    "fast_hot": dict(process="FF", vdd=0.665, temp=125, rfac=1.0, cfac=1.0),
    "ss_low_passives": dict(process="SS", vdd=0.665, temp=125, rfac=0.8, cfac=0.8),
    "ff_high_passives": dict(process="FF", vdd=0.735, temp=-40, rfac=1.2, cfac=1.2),
}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                     r"unable to open|no such vector|doAnalyses: .*failed|too (few|many) parameters")


class SimulationError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def own_header(corner, folder, wires=1):
    """A header equal in content to the one signoff writes, for runs outside it (tests, block studies)."""
    values = CORNERS[corner] if corner in CORNERS else CROSSINGS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = "\n".join([
        f"* {corner} (own header)",
        f".include {pdk}/asap7/models/ngspice/7nm_{values['process']}.pm",
        ".option seed=1",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
        f".param rfac={values['rfac']} cfac={values['cfac']} cw=0.15e-15 wmul={wires} svt=0.030",
        f'.include "{ROOT / "spice" / "devices.spice"}"',
    ]) + "\n"
    path = Path(folder) / "header.spice"
    path.write_text(text)
    return path


def context(folder=None):
    """Header, netlist and run folder: signoff's when it runs the bench, else our own for tt."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / corner_name()).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    header = Path(header).resolve() if header else own_header(corner_name(), folder)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    netlist = Path(netlist).resolve() if netlist else None
    return header, netlist, folder


def cells_text(netlist=None, folder=None, extra_kit=()):
    """Our leaf netlists (signoff's cells file, or every leaf netlisted in build/), and any
    kit cell that they or the bench use but that is not defined yet."""
    from . import kit
    if netlist is not None:
        files = [Path(netlist)]
    else:
        files = sorted((ROOT / "build").glob("*.spice"))
        if not files:
            raise SimulationError("no netlisted leaf in build/: run make netlist")
    texts = [path.read_text() for path in files]
    defined = {name.lower() for text in texts for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    used = set(extra_kit) | {name for text in texts for name in kit.used_in(text)}
    missing = sorted(name for name in used if name.lower() not in defined)
    lines = [f'.include "{path}"' for path in files]
    if missing:
        # one file a set of cells, since several decks of one bench share the folder
        digest = hashlib.sha1(" ".join(missing).encode()).hexdigest()[:8]
        path = Path(folder or ROOT / "build") / f"kitcells_{digest}.spice"
        path.write_text(kit.cells(missing))
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def header_vdd(header):
    """The corner's vdd, from the header's .param lines."""
    found = re.search(r"(?im)^\s*\.param\b.*?\bvdd\s*=\s*([-+.\deE]+)", Path(header).read_text())
    if not found:
        raise SimulationError(f"no vdd parameter in {header}")
    return float(found.group(1))


def header_param(header, name):
    """A corner parameter (rfac, cfac, ...) from the header's .param lines."""
    found = re.search(rf"(?im)^\s*\.param\b.*?\b{name}\s*=\s*([-+.\deE]+)", Path(header).read_text())
    if not found:
        raise SimulationError(f"no {name} parameter in {header}")
    return float(found.group(1))


def header_temp(header):
    """The corner's temperature, from the header's .temp line."""
    found = re.search(r"(?im)^\s*\.temp\s+([-+.\deE]+)", Path(header).read_text())
    if not found:
        raise SimulationError(f"no .temp line in {header}")
    return float(found.group(1))


def _spiceinit(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return {}
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"

    # Runs of one bench share the folder, and an ngspice that starts while another run rewrites
    # the file reads it empty and loads no models, so the file is replaced whole.
    path = Path(folder) / ".spiceinit"
    if not path.exists() or path.read_text() != text:
        spare = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
        spare.write_text(text)
        os.replace(spare, path)
    return {"SPICE_USERINIT_DIR": str(folder)}


def run(deck, folder, name, timeout_minutes=60):
    """Run one deck in batch mode; return the log text and the values it printed as 'name = number'.

    Every failure raises: ngspice's exit code is not enough, because an aborted
    transient can still exit 0.
    """
    folder = Path(folder)
    path = folder / f"{name}.cir"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = os.environ | _spiceinit(folder) | {"OMP_NUM_THREADS": "1"}
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  env=environment, timeout=timeout_minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice had not finished after {timeout_minutes} minutes") from None
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if done.returncode != 0 or found:
        where = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({where}); see {log}")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return text, values


def run_until(deck, folder, name, parts, done, timeout_minutes=60):
    """Run a deck whose control section writes the files parts, in order, as it goes; stop
    ngspice once done(path) is true of the newest one. Returns the log text and that path.

    The deck must write each part under a temporary name and move it into place, so that a
    part is whole once it exists. A run stopped here is no failure in itself, but its log is
    still read for one; any other end is judged as run() does.
    """
    folder = Path(folder)
    path = folder / f"{name}.cir"
    path.write_text(deck)
    log = folder / f"{name}.log"
    for part in parts:
        (folder / part).unlink(missing_ok=True)
    environment = os.environ | _spiceinit(folder) | {"OMP_NUM_THREADS": "1"}
    deadline = time.monotonic() + timeout_minutes * 60
    newest = None
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   env=environment)
        try:
            while True:
                finished = process.poll() is not None
                ready = [part for part in parts if (folder / part).exists()]
                if ready and ready[-1] != newest:
                    if newest is not None:
                        (folder / newest).unlink(missing_ok=True)
                    newest = ready[-1]
                    if done(folder / newest):
                        if not finished:
                            process.send_signal(signal.SIGTERM)
                            process.wait()
                        text = log.read_text(errors="replace")
                        found = FAILURE.search(text)
                        if found:
                            raise SimulationError(f"{name}: ngspice failed ({found.group(0).strip()}); see {log}")
                        return text, folder / newest
                if finished:
                    break
                if time.monotonic() > deadline:
                    raise SimulationError(f"{name}: ngspice had not finished after {timeout_minutes} minutes")
                time.sleep(2)
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if process.returncode != 0 or found:
        where = found.group(0).strip() if found else f"exit code {process.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({where}); see {log}")
    if newest is None:
        raise SimulationError(f"{name}: ngspice wrote none of its parts; see {log}")
    return text, folder / newest


def cpu_seconds(text):
    """The analysis time and number of time points that ngspice reports in its rusage and stats."""
    seconds = re.findall(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", text)
    points = re.findall(r"Transient timepoints\s*=?\s*(\d+)", text)
    return (sum(map(float, seconds)), sum(map(int, points)))


def read_wrdata(path, names):
    """Columns written by wrdata with wr_singlescale: time first, then one column a vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) + 1 or data.shape[0] < 2:
        raise SimulationError(f"{path.name}: expected {len(names) + 1} columns, found shape {data.shape}")

    # After a source's breakpoint ngspice can restart with steps far below the printed
    # precision of time, so those points print with one time; the last of each is kept.
    keep = np.r_[np.diff(data[:, 0]) > 0, True]
    data = data[keep]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path.name}: time runs backwards")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def save_lines(vectors):
    """Keep only these vectors: without it ngspice holds every node of the kit cells in memory."""
    return ["save " + " ".join(vectors)]


def wrdata_lines(path, vectors):
    """Control lines that write the given vectors to path, one column each, with one time column."""
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {path} " + " ".join(vectors)]
