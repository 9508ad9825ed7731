# ---------------------------------------------------------------------------
# cmrange.py   Room of each CMFB's correction to the ends of its range
# ---------------------------------------------------------------------------

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import simrun

TRIM_ENDS = [0, 31]

# An end of the correction's range is where the loop stops holding the node: the node's common mode
# moves more than SLOPE_FACTOR times faster with the forced current than at zero, or has moved by
# more than HOLD_V in all (the static error that the start-up rows allow).
SLOPE_FACTOR = 10.0
HOLD_V       = 20e-3

# The macro at both trim ends, code 0: the OTA output of each loop
MACRO = """
.include $ROOT/benches/macro_tb.spice
vsrcp sp 0 dc 0
vsrcn sn 0 dc 0
rsrcp sp srcp 50
rsrcn sn srcn 50
vclk clk 0 {{vdd}}
.param code = 0
.control
foreach trimming {trims}
  alterparam trimcode = $trimming
  reset
  op
  let gate1 = v(xmacro.xcore.{gate1})
  let gate2 = v(xmacro.xcore.{gate2})
  echo "OTA trim $trimming: $&gate1 $&gate2"
  destroy all
end
.endc
"""

# One eq_cmfb on a node of its own, biased as in the macro, with a common-mode
# current forced into the node: its sensing and correction both sit on the node.
# The sweep runs out past both ends of the correction.
REPLICA = """
vsupply vdd 0 {{vdd}}
iiref 0 iref 20u
riref iref 0 20meg
xbias vdd 0 iref 0 0 0 0 0 vb1 vb0 vcmref vcm vcp iz3 iz2 iz1 iz0 icm1 icm0 ibuf ibuf eq_bias
xiz3 iz3 iz3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xiz2 iz2 iz2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xiz1 iz1 iz1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xiz0 iz0 iz0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xib ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 mult=2 m=2
xcm1 icm1 icm1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xcmfb vdd 0 nodep noden nodep noden vcmref icm0 eq_cmfb
rtie nodep noden 1
cnode nodep 0 5p
iforce 0 nodep dc 0
.control
optran 1 1 1 1u 10u 0
dc iforce -400u 150u 1u
let cm = v(nodep)
let gate = v(xcmfb.gate)
wrdata {record} cm gate
.endc
"""


def read_sweep(path):
    rows = []
    for line in path.read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ValueError(f"{path}: a sweep line with {len(fields)} fields")
        rows.append((float(fields[0]), float(fields[1]), float(fields[3])))
    if len(rows) < 100:
        raise ValueError(f"{path}: {len(rows)} sweep points")
    return rows


def range_ends(rows, hold=HOLD_V, factor=SLOPE_FACTOR):
    """OTA output at the two ends of the correction's range: the last points, going out from zero forced
    current each way, before the node's common mode moves factor times faster than at zero, or leaves
    its level at zero by more than hold. Where the correction holds to the end of the sweep, the sweep's
    last point stands for that end, which can only make the room smaller than it is."""
    zero = min(range(len(rows)), key=lambda index: abs(rows[index][0]))
    if not 0 < zero < len(rows) - 1:
        raise ValueError("the sweep does not run both ways from zero")
    level = rows[zero][1]
    slope = abs(rows[zero + 1][1] - rows[zero - 1][1]) / 2
    ends = []
    for direction in (-1, 1):
        index = zero
        while True:
            after = index + direction
            if not 0 <= after < len(rows):
                print(f"the correction held to {rows[index][0] * 1e6:.0f} uA, the end of the sweep")
                break
            step = abs(rows[after][1] - rows[index][1])
            if step > factor * slope or abs(rows[after][1] - level) > hold:
                break
            index = after
        ends.append(rows[index][2])
    return min(ends), max(ends)


def main():
    folder, header, netlist = simrun.environment()
    header_text = header.read_text()
    cells = netlist.read_text()

    # the extracted core names its inner nets with underscores
    flat = re.search(r"\bxcm1_gate\b", cells) is not None
    gates = ("xcm1_gate", "xcm2_gate") if flat else ("xcm1.gate", "xcm2.gate")
    log = simrun.run(folder, "macro", header_text, netlist,
                     MACRO.format(trims=" ".join(map(str, TRIM_ENDS)), gate1=gates[0], gate2=gates[1]))
    found = re.findall(r"(?m)^OTA trim (\d+): (\S+) (\S+)\s*$", log)
    if len(found) != len(TRIM_ENDS):
        raise ValueError(f"{len(found)} operating points of the OTA outputs, expected {len(TRIM_ENDS)}")

    record = folder / "replica.txt"
    simrun.run(folder, "replica", header_text, netlist, REPLICA.format(record=record))
    low, high = range_ends(read_sweep(record))
    print(f"correction range: OTA output from {low:.4f} V to {high:.4f} V")

    for trimming, gate1, gate2 in found:
        for node, gate in (("n1", float(gate1)), ("n2", float(gate2))):
            room = min(gate - low, high - gate)
            print(f"{node} at trim {trimming}: OTA output {gate:.4f} V, {1000 * (gate - low):.1f} mV above the "
                  f"lower end and {1000 * (high - gate):.1f} mV below the upper end")
            print(f"ota_room_mv = {1000 * room:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (simrun.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"cmrange bench failed: {error}", file=sys.stderr)
        sys.exit(1)
