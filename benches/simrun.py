# ---------------------------------------------------------------------------
# simrun.py   ngspice runs for the command benches
# ---------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                    r"Unable to open|Too (few|many) parameters", re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """The signoff environment, or the defaults for a run by hand."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    return folder, pathlib.Path(header), pathlib.Path(netlist)


def header_at(header, temperature=None, supply=None):
    """The header text with its temperature and supply replaced, for runs at fixed conditions."""
    text = pathlib.Path(header).read_text()
    if temperature is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temperature:g}", text)
        if count != 1:
            raise SimulationError("the header has no single .temp line")
    if supply is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={supply:g}", text)
        if count != 1:
            raise SimulationError("the header has no single .param vdd line")
    return text


def run(folder, name, header_text, netlist, body, minutes=20):
    """Write and run one deck; return its log. Any ngspice error raises SimulationError."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.header.spice").write_text(header_text)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {folder / (name + '.header.spice')}\n.include {netlist}\n"
                    f"{body.replace('$ROOT', str(ROOT))}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran over {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        first = ERRORS.search(log)
        raise SimulationError(f"{name}: ngspice failed ({first[0].strip() if first else 'exit ' + str(done.returncode)}); "
                              f"see {folder / (name + '.log')}")
    return log


def values(log):
    """{name: value} of the 'name = number' lines of a log."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        found[name.lower()] = float(number)
    return found
