# ---------------------------------------------------------------------------
# at_trim.py   Runs a deck at the tester's trim code
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import simrun
from benches.trim import tester_search

# The deck's trim loop names both ends of the range. A trimmed part runs at the code that the
# tester finds for its process corner, so that code replaces the list.
TRIM_LOOP = "foreach trimming 0 31"


def main(deck_path):
    folder, header, netlist = simrun.environment()
    text = (simrun.ROOT / deck_path).read_text()
    if text.count(TRIM_LOOP) != 1:
        raise ValueError(f"{deck_path} has no single '{TRIM_LOOP}' line")
    body = text.split("\n", 1)[1].replace(".include macro_tb.spice", ".include $ROOT/benches/macro_tb.spice")
    body = body.replace(".end\n", "").rstrip()

    code, measured = tester_search(folder, header, netlist)
    print(f"trim search: code {code} after {len(measured)} tone runs")
    log = simrun.run(folder, "at_trim", header.read_text(), netlist, body.replace(TRIM_LOOP, f"foreach trimming {code}"))
    figures = simrun.values(log)
    if not figures:
        raise ValueError("the deck printed no figure")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 benches/at_trim.py DECK")
    try:
        main(sys.argv[1])
    except (simrun.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"{sys.argv[1]} at the tester's trim code failed: {error}", file=sys.stderr)
        sys.exit(1)
