# ---------------------------------------------------------------------------
# trim.py   Trim bench: tester search, then f0, Q and boost
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import simrun
from eqtools import trim, waveform

SEARCH_TEMP  = 27.0
SEARCH_VDD   = 1.8
MID_TRIM     = 16
F0_TARGET_HZ = 30e6

SOURCES = """
.include $ROOT/benches/macro_tb.spice
vsrcp sp 0 dc 0 ac 0.5 sin(0 0.05 {frequency} 0 0 0)
vsrcn sn 0 dc 0 ac 0.5 180 sin(0 0.05 {frequency} 0 0 180)
rsrcp sp srcp 50
rsrcn sn srcn 50
vclk clk 0 {{vdd}}
.param code = 0
.param trimcode = {trimcode}
"""

TONE_DECK = SOURCES + """
.control
save v(inp) v(inn) v(outp) v(outn)
tran 0.25n {stop}
wrdata {folder}/tone{trimcode}.txt v(inp)-v(inn) v(outp)-v(outn)
.endc
"""

AC_DECK = SOURCES + """
.control
save v(inp) v(inn) v(outp) v(outn) v(xmacro.n2p) v(xmacro.n2n)

* phase of n2 against the pins at the held code, then at mid trim
foreach trimming {trimcode} {mid}
  alterparam trimcode = $trimming
  alterparam code = 0
  reset
  ac dec 200 3meg 300meg
  let phase = 180 / pi * cph((v(xmacro.n2n) - v(xmacro.n2p)) / (v(inp) - v(inn)))
  wrdata {folder}/phase{{$trimming}}.txt phase
end

* boost at 20 MHz over DC at every code
alterparam trimcode = {trimcode}
foreach boost 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $boost
  reset
  ac dec 10 1k 100meg
  let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  meas ac gain_low find gain at=1k
  meas ac gain_20m find gain at=20meg
  let rise = 20 * log10(gain_20m / gain_low)
  echo "boost_code$boost = $&rise"
end
.endc
"""


def tone_phase(folder, header, netlist, trimcode):
    periods = trim.SETTLE_PERIODS + trim.MEASURE_PERIODS
    stop = periods / trim.TONE_HZ
    simrun.run(folder, f"tone{trimcode}", header, netlist,
               TONE_DECK.format(frequency=trim.TONE_HZ, trimcode=trimcode, stop=f"{stop:.4g}", folder=folder))
    time, columns = waveform.read_wrdata(folder / f"tone{trimcode}.txt", ["pins_in", "pins_out"])
    phase = trim.tone_phase_deg(time, columns["pins_in"], columns["pins_out"], periods=trim.MEASURE_PERIODS)
    corrected = trim.corrected_phase_deg(phase)
    print(f"trim code {trimcode}: pin phase {phase:.2f} deg, corrected {corrected:.2f} deg")
    return corrected


def read_phase(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not a phase record")
    return data[:, 0], data[:, 1]


def pole_frequency(path):
    """f0 and Q from a phase record. A record that never reaches -90 deg gives f0 = 0, which fails the rows.

    That happens when the macro has powered up in a wrong state, so the figure is printed and the
    reason is logged rather than the bench stopping without a value.
    """
    try:
        return trim.f0_from_phase(*read_phase(path))
    except ValueError as error:
        if "never crosses" not in str(error):
            raise
        print(f"{path.name}: the phase of n2 never reaches -90 deg between 3 and 300 MHz")
        return 0.0, 0.0


def main():
    folder, header, netlist = simrun.environment()

    # tester search at the trim point
    search_header = simrun.header_at(header, SEARCH_TEMP, SEARCH_VDD)
    code, measured = trim.search(lambda trimcode: tone_phase(folder, search_header, netlist, trimcode))
    print(f"trim search: code {code} after {len(measured)} tone runs")

    # held code at this run's own supply and temperature
    log = simrun.run(folder, "held", header.read_text(), netlist,
                     AC_DECK.format(frequency=trim.TONE_HZ, trimcode=code, mid=MID_TRIM, folder=folder))
    f0, q = pole_frequency(folder / f"phase{code}.txt")
    f0_mid, _ = pole_frequency(folder / f"phase{MID_TRIM}.txt")
    figures = simrun.values(log)
    boosts = [figures[f"boost_code{boost}"] for boost in range(16)]

    print(f"trim_code = {code}")
    print(f"f0_mhz = {f0 / 1e6:.4f}")
    print(f"f0_err_pct = {100 * (f0 / F0_TARGET_HZ - 1):.4f}")
    print(f"f0_untrim_pct = {100 * (f0_mid / F0_TARGET_HZ - 1):.4f}")
    print(f"q = {q:.4f}")
    print(f"boost0_db = {boosts[0]:.4f}")
    print(f"boost15_db = {boosts[15]:.4f}")
    print(f"boost_step_min_db = {trim.smallest_step(boosts):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (simrun.SimulationError, ValueError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
