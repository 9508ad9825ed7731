# ---------------------------------------------------------------------------
# simrun.py   ngspice runs for the command benches
# ---------------------------------------------------------------------------

import os
import pathlib
import queue
import re
import subprocess
import threading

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


def supply(header_text):
    """The supply voltage that a header sets."""
    found = re.findall(r"(?m)^\.param vdd=\s*([-+.\deE]+)\s*$", header_text)
    if len(found) != 1:
        raise SimulationError("the header has no single .param vdd line")
    return float(found[0])


def changed_conditions(header_text):
    """The conditions that a row's 'at' changed for this run, from the header's title, or None if unknown.

    An empty dict is a run at the corner's own conditions.
    """
    title = re.match(r"\*\s*(\S+)((?:\s+\w+=\S+)*)\s*$", header_text.split("\n", 1)[0])
    if not title:
        return None
    return dict(word.split("=", 1) for word in title[2].split())


def write_deck(folder, name, header_text, netlist, body):
    folder = pathlib.Path(folder)
    (folder / f"{name}.header.spice").write_text(header_text)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {folder / (name + '.header.spice')}\n.include {netlist}\n"
                    f"{body.replace('$ROOT', str(ROOT))}\n.end\n")
    return deck


def run(folder, name, header_text, netlist, body, minutes=20):
    """Write and run one deck; return its log. Any ngspice error raises SimulationError."""
    folder = pathlib.Path(folder)
    deck = write_deck(folder, name, header_text, netlist, body)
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


def first_error(text):
    """The first line of a log that voids its results, or ''."""
    for line in text.split("\n"):
        if ERRORS.search(line) or line.startswith("Warning from checkvalid"):
            return line.strip()
    return ""


class Session:
    """One ngspice process fed through a pipe, so that the models and cells load once for many analyses.

    Each call of send waits for its own echoed mark. Any error line in the answer, an exit or a hang
    of more than minutes raises SimulationError, and the whole dialogue is kept in NAME.log.
    """

    def __init__(self, folder, name, header_text, netlist, body, minutes=20):
        self.folder, self.name, self.minutes, self.count = pathlib.Path(folder), name, minutes, 0
        deck = write_deck(folder, name, header_text, netlist, body)
        self.log = open(self.folder / f"{name}.log", "w")
        # Line buffering, or the mark can wait in ngspice's buffer for ever.
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.send([])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def send(self, commands):
        """Run control commands and return what ngspice printed for them."""
        self.count += 1
        mark = f"mark_{self.count}_done"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in [*commands, f"echo {mark}"]))
            self.process.stdin.flush()
        except OSError:
            raise SimulationError(f"{self.name}: ngspice has exited; see {self.folder / (self.name + '.log')}") from None
        answer = []
        while True:
            try:
                line = self.lines.get(timeout=60 * self.minutes)
            except queue.Empty:
                self.close()
                raise SimulationError(f"{self.name}: ngspice gave no answer in {self.minutes} minutes") from None
            if line is None:
                self.log.flush()
                raise SimulationError(f"{self.name}: ngspice exited ({first_error(''.join(answer)) or 'no message'}); "
                                      f"see {self.folder / (self.name + '.log')}")
            self.log.write(line)
            if line.strip() == mark:
                break
            answer.append(line)
        self.log.flush()
        text = "".join(answer)
        if failed := first_error(text):
            raise SimulationError(f"{self.name}: ngspice failed ({failed}); see {self.folder / (self.name + '.log')}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(60)
            except (OSError, ValueError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()


def values(log):
    """{name: value} of the 'name = number' lines of a log."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        found[name.lower()] = float(number)
    return found
