# ---------------------------------------------------------------------------
# edge.py   Edge run: code 0, no cable, 400 mVpp NRZ
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import simrun
from benches.eye import FIRST_BIT, source_pwl
from eqtools import eye, waveform

BIT_TIME     = 25e-9
PIN_SWING    = 0.4           # V differential peak to peak at the pins
PATTERN      = [0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1]
PASSES       = 2
# At code 0 an edge first moves the output the wrong way and crosses zero about 4 ns later, so the
# clock falls 0.7 bit after the pin edge, where the step response has passed its final level.
SAMPLE_PHASE = 0.7
READ_DELAY   = 0.75 * BIT_TIME

# Buffer sinks, read by instance name. Each must sit at its own output pin, within the tolerance,
# or the name points at some other device and the bench stops.
SINK_P              = "@m.xmacro.xbuf.xm2.msky130_fd_pr__nfet_01v8"
SINK_N              = "@m.xmacro.xbuf.xm3.msky130_fd_pr__nfet_01v8"
SINK_READ_LIMIT_MV  = 5.0

DECK = """
.include $ROOT/benches/macro_tb.spice
vsrcp sp 0 dc {start_p:.6g} pwl({pwl_p})
vsrcn sn 0 dc {start_n:.6g} pwl({pwl_n})
rsrcp sp srcp 50
rsrcn sn srcn 50
.param code = 0

vclkd clkd 0 dc {{vdd}} pulse({{vdd}} 0 {clock_fall:.6g} 0.1n 0.1n {clock_low:.6g} {bit:.6g})
rclk  clkd clk 50

.control
save v(outp) v(outn) v(decp) v(decn) v(xmacro.n2p) v(xmacro.n2n) v(xmacro.vb1) v(xmacro.vb0)
+ {sinkp}[vdsat] {sinkn}[vdsat] {sinkp}[vds] {sinkn}[vds]
tran 0.1n {stop:.6g} 0 0.2n

* the sinks read by name must be the devices at outp and outn
let sinkp_read = abs({sinkp}[vds] - v(outp))
let sinkn_read = abs({sinkn}[vds] - v(outn))
meas tran sinkp_read_worst max sinkp_read
meas tran sinkn_read_worst max sinkn_read
let sink_read_error_mv = 1000 * ((sinkp_read_worst gt sinkn_read_worst) * sinkp_read_worst + (sinkp_read_worst le sinkn_read_worst) * sinkn_read_worst)
print sink_read_error_mv

* n2 swing per side from its quiescent level, against half of Vb1 - Vb0
let n2_range = (v(xmacro.vb1)[0] - v(xmacro.vb0)[0]) / 2
let n2p_swing = abs(v(xmacro.n2p) - v(xmacro.n2p)[0])
let n2n_swing = abs(v(xmacro.n2n) - v(xmacro.n2n)[0])
meas tran n2p_peak max n2p_swing
meas tran n2n_peak max n2n_swing
let n2_range_mv = 1000 * n2_range
let n2p_peak_mv = 1000 * n2p_peak
let n2n_peak_mv = 1000 * n2n_peak
let n2_peak_ratio = (n2p_peak gt n2n_peak) * n2p_peak / n2_range + (n2p_peak le n2n_peak) * n2n_peak / n2_range
print n2_range_mv n2p_peak_mv n2n_peak_mv n2_peak_ratio

* sink drain voltage over its saturation voltage, worst side
let sinkp = v(outp) - {sinkp}[vdsat]
let sinkn = v(outn) - {sinkn}[vdsat]
meas tran sinkp_least min sinkp
meas tran sinkn_least min sinkn
meas tran outp_least min v(outp)
meas tran outn_least min v(outn)
let sink_headroom_mv = 1000 * ((sinkp_least lt sinkn_least) * sinkp_least + (sinkp_least ge sinkn_least) * sinkn_least)
let out_least_mv = 1000 * ((outp_least lt outn_least) * outp_least + (outp_least ge outn_least) * outn_least)
let out_quiescent_mv = 1000 * v(outp)[0]
print sink_headroom_mv out_least_mv out_quiescent_mv

wrdata {folder}/edge.txt v(decp)-v(decn)
.endc
"""


def main():
    folder, header, netlist = simrun.environment()
    stream = PATTERN * PASSES
    amplitude = PIN_SWING / 4
    pwl_p, start_p = source_pwl(stream, amplitude, 1)
    pwl_n, start_n = source_pwl(stream, amplitude, -1)
    stop = FIRST_BIT + (len(stream) + 1) * BIT_TIME
    body = DECK.format(pwl_p=pwl_p, pwl_n=pwl_n, start_p=start_p, start_n=start_n,
                       clock_fall=FIRST_BIT + SAMPLE_PHASE * BIT_TIME, clock_low=BIT_TIME / 2 - 0.1e-9,
                       bit=BIT_TIME, stop=stop, folder=folder, sinkp=SINK_P, sinkn=SINK_N)
    log = simrun.run(folder, "edge", header.read_text(), netlist, body)
    figures = simrun.values(log)
    if "sink_read_error_mv" not in figures:
        raise ValueError("the edge run printed no sink_read_error_mv")
    if not figures["sink_read_error_mv"] <= SINK_READ_LIMIT_MV:
        raise ValueError(f"the sinks read as {SINK_P} and {SINK_N} are {figures['sink_read_error_mv']:.4g} mV off "
                         f"the output pins, so they are not the buffer sinks")
    for name in ("n2_range_mv", "n2p_peak_mv", "n2n_peak_mv", "n2_peak_ratio", "sink_headroom_mv", "out_least_mv",
                 "out_quiescent_mv"):
        if name not in figures:
            raise ValueError(f"the edge run printed no {name}")
        print(f"{name} = {figures[name]:.6g}")

    # decisions of the last pass
    time, columns = waveform.read_wrdata(folder / "edge.txt", ["decision"])
    start = FIRST_BIT + len(PATTERN) * BIT_TIME
    falls = start + SAMPLE_PHASE * BIT_TIME + BIT_TIME * np.arange(len(PATTERN))
    print(f"slicer_errors = {eye.slicer_errors(time, columns['decision'], falls + READ_DELAY, PATTERN)}")


if __name__ == "__main__":
    try:
        main()
    except (simrun.SimulationError, ValueError, KeyError) as error:
        print(f"edge bench failed: {error}", file=sys.stderr)
        sys.exit(1)
