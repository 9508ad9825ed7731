# ---------------------------------------------------------------------------
# gmloop.py   Servo loops of every transconductor, opened in copies
# ---------------------------------------------------------------------------

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import simrun

FET = re.compile(r"sky130_fd_pr__[np]fet_\w+")

TRIM_ENDS = [0, 31]

# Every servo loop: figure label, cell, instance, servo net, boost codes. A slice group of
# eq_gmt carries current only while its code bit is clear, so groups 1 to 4 run at code 0 and
# group 0 also at code 15, where it is alone.
LOOPS = [
    ("g2a", "eq_gm", "G_2a", "servop", [0]),
    ("g1a", "eq_gms", "G_1a", "servop", [0]),
    ("g2b", "eq_gmb", "G_2b", "servop", [0]),
    ("gmt0", "eq_gmt", "G_1b group 0", "servop0", [0, 15]),
    ("gmt1", "eq_gmt", "G_1b group 1", "servop1", [0]),
    ("gmt2", "eq_gmt", "G_1b group 2", "servop2", [0]),
    ("gmt3", "eq_gmt", "G_1b group 3", "servop3", [0]),
    ("gmt4", "eq_gmt", "G_1b group 4", "servop4", [0]),
]

CODES = sorted({code for *_, codes in LOOPS for code in codes})

# ---------------------------------------------------------------------------
# Core from the leaf cells, each cell's servo nets opened
# ---------------------------------------------------------------------------

CORE = """
.include $ROOT/benches/tb_env.spice
xbias vdd 0 iref trim4 trim3 trim2 trim1 trim0 vb1 vb0 vcmref vcm vcp
+ iz3 iz2 iz1 iz0 icm1 icm0 ibuf ibuf eq_bias
xgm4  vdd 0 inp inn n1n n1p vb1 vb0 izg4 izg3 izg2 izg1 izg0 vcp {eq_gmt}
xdac  vdd 0 iz3 izg4 izg3 izg2 izg1 izg0 boost3 boost2 boost1 boost0 eq_dac
xg2a  vdd 0 n2p n2n n1n n1p vb1 vb0 iz0 vcp {eq_gm}
xg1a  vdd 0 n1p n1n n2p n2n vb1 vb0 iz1 vcp {eq_gms}
xg2b  vdd 0 n2p n2n n2n n2p vb1 vb0 iz2 vcp {eq_gmb}
xcaps 0 n1p n1n n2p n2n inp inn eq_caps
xcm1  vdd 0 n1p n1n n1p n1n vcmref icm0 eq_cmfb
xcm2  vdd 0 n2p n2n n2p n2n vcmref icm1 eq_cmfb
xbuf  vdd 0 n2p n2n outp outn ibuf eq_buf
vsrcp sp 0 dc 0
vsrcn sn 0 dc 0
rsrcp sp srcp 50
rsrcn sn srcn 50
vclk clk 0 {{vdd}}
"""

# Middlebrook's double injection at one break, the others closed by their zero sources
MEASURE = """alter vinj_{label} acmag = 1
ac dec 20 100k 3g
let tv = -v(drive_{label}) / v(load_{label})
set vplot = $curplot
alter vinj_{label} acmag = 0
alter iinj_{label} acmag = 1
ac dec 20 100k 3g
alter iinj_{label} acmag = 0
let ti = -(i(vinj_{label}) - 1) / i(vinj_{label})
let tv = {{$vplot}}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac pm_raw find loop_deg when loop_mag = 1 fall = 1
meas ac crossover when loop_mag = 1 fall = 1
let pm_deg = 180 + pm_raw - 360 * floor((pm_raw + 180) / 360)
echo "loop {label} code $code_now trim $trim_now"
echo "crossover $&crossover Hz"
print pm_deg
destroy all"""


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return match[0]


def opened(text, name, nets, copy):
    """A copy of subcircuit name whose transistor gates on each net are moved to a new port, NET_load.

    The new ports follow the cell's own, as NET NET_load for each net in turn. Returns the copy and
    the number of gates moved on each net.
    """
    lines = subcircuit(text, name).split("\n")
    head = lines[0].split()
    moved, body = {net: 0 for net in nets}, []
    for line in lines[1:]:
        words = line.split()
        if words and words[0][0].lower() == "x" and len(words) > 5 and FET.fullmatch(words[5]) and words[2] in moved:
            moved[words[2]] += 1
            words[2] = f"{words[2]}_load"
            line = " ".join(words)
        body.append(line)
    for net, count in moved.items():
        if count == 0:
            raise ValueError(f"no transistor gate of {name} is on {net}")
    ports = [word for net in nets for word in (net, f"{net}_load")]
    return "\n".join([" ".join([".subckt", copy, *head[2:], *ports]), *body]), moved


def deck(cells, loops=LOOPS, trims=TRIM_ENDS):
    """The subcircuit copies, the core, the injectors and the control block."""
    copies, injectors, counts = [], [], {}
    instances = {cell: cell for cell in ("eq_gm", "eq_gms", "eq_gmb", "eq_gmt")}
    for cell in dict.fromkeys(cell for _, cell, *_ in loops):
        opens = [(label, net) for label, name, _, net, _ in loops if name == cell]
        text, moved = opened(cells, cell, [net for _, net in opens], f"{cell}_open")
        copies.append(text)
        instances[cell] = " ".join([f"drive_{label} load_{label}" for label, _ in opens] + [f"{cell}_open"])
        for label, net in opens:
            counts[label] = moved[net]
            injectors += [f"vinj_{label} drive_{label} load_{label} dc 0 ac 0",
                          f"iinj_{label} 0 drive_{label} dc 0 ac 0"]

    saves = " ".join(f"v(drive_{label}) v(load_{label}) i(vinj_{label})" for label, *_ in loops)
    control = [".control", f"save {saves}"]
    for code in sorted({code for *_, codes in loops for code in codes}):
        for trim in trims:
            control += [f"alterparam code = {code}", f"alterparam trimcode = {trim}", "reset",
                        f"set code_now = {code}", f"set trim_now = {trim}"]
            control += [MEASURE.format(label=label) for label, *_, codes in loops if code in codes]
    control.append(".endc")
    body = "\n".join([*copies, CORE.format(**instances), ".param code = 0", *injectors, *control])
    return body, counts


def main():
    folder, header, netlist = simrun.environment()
    body, counts = deck(netlist.read_text())
    log = simrun.run(folder, "gmloop", header.read_text(), netlist, body)

    found = re.findall(r"(?m)^loop (\w+) code (\d+) trim (\d+)\s*\ncrossover (\S+) Hz\s*\npm_deg\s*=\s*(\S+)\s*$", log)
    expected = [(label, code, trim) for code in CODES for trim in TRIM_ENDS
                for label, *_, codes in LOOPS if code in codes]
    if [(label, int(code), int(trim)) for label, code, trim, *_ in found] != expected:
        raise ValueError(f"{len(found)} loop results in the log, expected {len(expected)} in order")

    names = {label: (cell, instance, net) for label, cell, instance, net, _ in LOOPS}
    for label, code, trim, crossover, margin in found:
        cell, instance, net = names[label]
        print(f"{instance} ({cell}) servo {net}, {counts[label]} gates moved, code {code}, trim {trim}: "
              f"crossover {float(crossover) / 1e6:.1f} MHz, phase margin {float(margin):.2f} deg")
        print(f"trim_code = {trim}")
        print(f"pm_{label}_deg = {float(margin):.4f}")
        print(f"pm_deg = {float(margin):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (simrun.SimulationError, ValueError, KeyError) as error:
        print(f"gmloop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
