# ---------------------------------------------------------------------------
# gmloop.py   Servo loop of the transconductors, opened in a copy
# ---------------------------------------------------------------------------

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import simrun

FET = re.compile(r"sky130_fd_pr__[np]fet_\w+")

TRIM_ENDS = [0, 31]

# cell, servo net opened, code that keeps the slice on, name of the copy
LOOPS = [
    ("eq_gm", "servop", 0, "eq_gm_open"),
    ("eq_gmt", "servop0", 15, "eq_gmt_open"),
]

CORE = """
.include $ROOT/benches/tb_env.spice
xbias vdd 0 iref trim4 trim3 trim2 trim1 trim0 vb1 vb0 vcmref vcm vcp
+ iz3 iz2 iz1 iz0 icm1 icm0 ibuf ibuf eq_bias
xgm4  vdd 0 inp inn n1n n1p vb1 vb0 izg4 izg3 izg2 izg1 izg0 vcp {gmt_ports} {gmt}
xdac  vdd 0 iz3 izg4 izg3 izg2 izg1 izg0 boost3 boost2 boost1 boost0 eq_dac
xg2a  vdd 0 n2p n2n n1n n1p vb1 vb0 iz0 vcp {gm_ports} {gm}
xg1a  vdd 0 n1p n1n n2p n2n vb1 vb0 iz1 vcp eq_gms
xg2b  vdd 0 n2p n2n n2n n2p vb1 vb0 iz2 vcp eq_gmb
xcaps 0 n1p n1n n2p n2n inp inn eq_caps
xcm1  vdd 0 n1p n1n n1p n1n vcmref icm0 eq_cmfb
xcm2  vdd 0 n2p n2n n2p n2n vcmref icm1 eq_cmfb
xbuf  vdd 0 n2p n2n outp outn ibuf eq_buf
vsrcp sp 0 dc 0
vsrcn sn 0 dc 0
rsrcp sp srcp 50
rsrcn sn srcn 50
vclk clk 0 {{vdd}}
.param code = {code}
{injection}
.control
save v(drive) v(load) i(vinj)
foreach trimming {trimcodes}
  alterparam trimcode = $trimming
  reset
  alter vinj acmag = 1
  ac dec 20 100k 3g
  let tv = -v(drive) / v(load)
  set vplot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 100k 3g
  let ti = -(i(vinj) - 1) / i(vinj)
  let tv = {{$vplot}}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac pm_raw find loop_deg when loop_mag = 1 fall = 1
  meas ac crossover when loop_mag = 1 fall = 1
  let pm_deg = 180 + pm_raw - 360 * floor((pm_raw + 180) / 360)
  echo "trim_code = $trimming"
  echo "crossover $&crossover Hz"
  print pm_deg
  destroy all
end
.endc
"""


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return match[0]


def opened(text, name, net, copy):
    """A copy of subcircuit name whose transistor gates on net are moved to a new port, net_load."""
    lines = subcircuit(text, name).split("\n")
    head = lines[0].split()
    if net not in head and not any(f" {net} " in f" {line} " for line in lines[1:]):
        raise ValueError(f"{name} has no net {net}")
    moved, body = 0, []
    for line in lines[1:]:
        words = line.split()
        if words and words[0][0].lower() == "x" and len(words) > 5 and FET.fullmatch(words[5]) and words[2] == net:
            words[2] = f"{net}_load"
            moved += 1
            line = " ".join(words)
        body.append(line)
    if moved == 0:
        raise ValueError(f"no transistor gate of {name} is on {net}")
    return "\n".join([" ".join([".subckt", copy, *head[2:], net, f"{net}_load"]), *body]), moved


def main():
    folder, header, netlist = simrun.environment()
    cells = netlist.read_text()
    for cell, net, code, copy in LOOPS:
        text, moved = opened(cells, cell, net, copy)
        injection = "\n".join([
            "vinj drive load dc 0 ac 0",
            "iinj 0 drive dc 0 ac 0",
        ])
        wiring = CORE.format(
            gmt=copy if cell == "eq_gmt" else "eq_gmt", gmt_ports="drive load" if cell == "eq_gmt" else "",
            gm=copy if cell == "eq_gm" else "eq_gm", gm_ports="drive load" if cell == "eq_gm" else "",
            code=code, injection=injection, trimcodes=" ".join(map(str, TRIM_ENDS)))
        log = simrun.run(folder, f"loop_{cell}", header.read_text(), netlist, text + "\n" + wiring)
        margins = [float(number) for number in re.findall(r"(?m)^pm_deg\s*=\s*(\S+)\s*$", log)]
        if len(margins) != len(TRIM_ENDS):
            raise ValueError(f"{cell}: {len(margins)} phase margins in the log, expected {len(TRIM_ENDS)}")
        for trimcode, margin in zip(TRIM_ENDS, margins):
            print(f"{cell} servo {net} at trim {trimcode}: {moved} gates moved, phase margin {margin:.2f} deg")
            print(f"trim_code = {trimcode}")
            print(f"pm_deg = {margin:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (simrun.SimulationError, ValueError, KeyError) as error:
        print(f"gmloop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
