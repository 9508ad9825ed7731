# ---------------------------------------------------------------------------
# offset.py   Output offset at the part's own tester trim code
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import simrun
from eqtools import trim

# Inputs at VCM through the bias network alone, code 0. Each sample is a part,
# so it is trimmed as the tester would trim it: the pins' phase at 30 MHz,
# corrected for the buffer, is read at two codes, the code where the line
# through them meets -90 deg is taken, and the offset is read there.
DECK = """
.include $ROOT/benches/macro_tb.spice
vsrcp sp 0 dc 0 ac 0.5
vsrcn sn 0 dc 0 ac 0.5 180
rsrcp sp srcp 50
rsrcn sn srcn 50
vclk clk 0 {{vdd}}
.param code = 0
.control
save v(outp) v(outn) v(inp) v(inn)
let probes = vector(2)
let probes[0] = {low}
let probes[1] = {high}
let phases = vector(2)
let k = 0
while k < 2
  let probe = probes[k]
  alterparam trimcode = $&probe
  reset
  ac lin 1 {tone} {tone}
  let phases[k] = 180 / pi * cph((v(outp) - v(outn)) / (v(inp) - v(inn))) - ({buffer})
  destroy all
  let k = k + 1
end
let slope = (phases[1] - phases[0]) / (probes[1] - probes[0])
let code_line = floor(probes[0] + ({target} - phases[0]) / slope + 0.5)
let trim_code = (code_line gt 31) * 31 + (code_line ge 0) * (code_line le 31) * code_line
let phase_low = phases[0]
let phase_high = phases[1]
echo "phase $&phase_low deg at code {low}, $&phase_high deg at code {high}"
print trim_code
alterparam trimcode = $&trim_code
reset
tran 10n 1u
let outd = v(outp) - v(outn)
meas tran vos_early avg outd from=0 to=0.5u
meas tran vos avg outd from=0.5u to=1u
* an output still moving after the operating point is a failed run, never a figure
if abs(vos - vos_early) > 0.1m
  echo "Error: the output moved from $&vos_early to $&vos V after the operating point"
else
  let vos_mv = vos * 1000
  print vos_mv
end
.endc
"""


def main():
    folder, header, netlist = simrun.environment()
    body = DECK.format(low=8, high=24, tone=f"{trim.TONE_HZ:g}", buffer=f"{trim.BUFFER_PHASE_DEG:g}",
                       target=f"{trim.TARGET_DEG:g}")
    log = simrun.run(folder, "offset", header.read_text(), netlist, body)
    figures = simrun.values(log)
    for name in ("trim_code", "vos_mv"):
        if name not in figures:
            raise ValueError(f"the offset run printed no {name}")
    print(f"trim_code = {figures['trim_code']:g}")
    print(f"vos_mv = {figures['vos_mv']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (simrun.SimulationError, ValueError, KeyError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
