# ---------------------------------------------------------------------------
# trim.py   Trim bench: tester search, then f0, Q and boost
# ---------------------------------------------------------------------------

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import simrun
from eqtools import polefit, trim, waveform

SEARCH_TEMP  = 27.0
SEARCH_VDD   = 1.8
MID_TRIM     = 16
F0_TARGET_HZ = 30e6

# Band of the poles' fit. Above 60 MHz the servos' second poles and the mirror
# poles make the response more than two poles and a delay.
POLE_BAND_HZ = (3e6, 60e6)
TRIM_PINS    = ["vt4", "vt3", "vt2", "vt1", "vt0"]
BOOST_PINS   = ["vb3", "vb2", "vb1", "vb0"]

SOURCES = """
.include $ROOT/benches/macro_tb.spice
vsrcp sp 0 dc 0 ac 0.5 sin(0 0.05 {frequency} 0 0 0)
vsrcn sn 0 dc 0 ac 0.5 180 sin(0 0.05 {frequency} 0 0 180)
rsrcp sp srcp 50
rsrcn sn srcn 50
vclk clk 0 {{vdd}}
.param code = 0
.param trimcode = {trimcode}
iinjp 0 xmacro.n1p dc 0 ac 0
iinjn 0 xmacro.n1n dc 0 ac 0 180
"""


# ---------------------------------------------------------------------------
# Code pins
# ---------------------------------------------------------------------------

def trim_commands(code, supply):
    """alter lines that drive the trim pins to code. The trim sources are plain DC sources."""
    bits = [(code >> (4 - index)) & 1 for index in range(5)]
    return [f"alter {pin} dc = {supply * bit:.6g}" for pin, bit in zip(TRIM_PINS, bits)]


def boost_commands(code, supply):
    """alter lines that drive the boost pins to code. The transient operating point reads their pwl."""
    lines = []
    for pin, bit in zip(BOOST_PINS, [(code >> (3 - index)) & 1 for index in range(4)]):
        level = f"{supply * bit:.6g}"
        lines += [f"alter {pin} dc = {level}", f"alter @{pin}[pwl] = [ 0 {level} 1 {level} ]"]
    return lines


# ---------------------------------------------------------------------------
# Tester search
# ---------------------------------------------------------------------------

def tone_phase(session, folder, supply, trimcode):
    periods = trim.SETTLE_PERIODS + 2 * trim.WINDOW_PERIODS
    record = folder / f"tone{trimcode}.txt"
    session.send([*trim_commands(trimcode, supply),
                  f"tran 0.25n {periods / trim.TONE_HZ:.6g}",
                  f"wrdata {record} v(inp)-v(inn) v(outp)-v(outn)",
                  "destroy all"])
    time, columns = waveform.read_wrdata(record, ["pins_in", "pins_out"])
    phase = trim.settled_phase_deg(time, columns["pins_in"], columns["pins_out"])
    corrected = trim.corrected_phase_deg(phase)
    print(f"trim code {trimcode}: pin phase {phase:.2f} deg, corrected {corrected:.2f} deg")
    return corrected


def tester_search(folder, header, netlist):
    """The tester's trim code at 27 C and 1.8 V, and the phases measured on the way, in one ngspice process."""
    text = simrun.header_at(header, SEARCH_TEMP, SEARCH_VDD)
    with simrun.Session(folder, "search", text, netlist,
                        SOURCES.format(frequency=trim.TONE_HZ, trimcode=MID_TRIM)) as session:
        session.send(["save v(inp) v(inn) v(outp) v(outn)"])
        return trim.search(lambda code: tone_phase(session, folder, SEARCH_VDD, code))


# ---------------------------------------------------------------------------
# Held code
# ---------------------------------------------------------------------------

def response_lines(folder, trimcode):
    """Two records at code 0: n2 against a difference current into n1, whose poles are the biquad's
    (its numerator is G_1a alone), and n2 against the pins, whose -90 deg point is the tester's."""
    return ["alter vsrcp acmag = 0",
            "alter vsrcn acmag = 0",
            "alter iinjp acmag = 1",
            "alter iinjn acmag = 1",
            "ac dec 100 3meg 100meg",
            "let response = v(xmacro.n2n) - v(xmacro.n2p)",
            f"wrdata {folder}/response{trimcode}.txt response",
            "destroy all",
            "alter iinjp acmag = 0",
            "alter iinjn acmag = 0",
            "alter vsrcp acmag = 0.5",
            "alter vsrcn acmag = 0.5",
            "ac dec 100 3meg 100meg",
            "let response = (v(xmacro.n2n) - v(xmacro.n2p)) / (v(inp) - v(inn))",
            f"wrdata {folder}/pins{trimcode}.txt response",
            "destroy all"]


def boost_lines(code, supply):
    return [*boost_commands(code, supply),
            "ac lin 3 1k 20meg",
            "let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))",
            "let rise = 20 * log10(gain[2] / gain[0])",
            f'echo "boost_code{code} = $&rise"',
            "destroy all"]


def pole_fit(folder, trimcode):
    """f0 and Q of the poles fitted to the current-into-n1 record, and the -90 deg frequency of the pins record.

    A garbled record raises ValueError, so the bench stops without figures. A well-formed record that
    the fit refuses as a pair of poles, or a pins record whose phase never reaches -90 deg, is the macro's own
    answer (a wrong power-up state, for example): f0 and Q are then given as 0, or the -90 deg frequency as
    None, and the reason is logged, so the rows fail while the bench's other figures still come out.
    """
    path = folder / f"response{trimcode}.txt"
    frequencies, response = waveform.read_response(path)
    try:
        found = polefit.fit(frequencies, response, band=POLE_BAND_HZ, zeros=0)
        f0, q = found.f0, found.q
        print(f"{path.name}: poles at {f0 / 1e6:.4f} MHz with Q {q:.4f}, delay {found.delay * 1e9:.3f} ns, "
              f"rms error {100 * found.residual:.3f} %")
    except polefit.NotBiquadError as error:
        print(f"{path.name}: no pole fit, {error}")
        f0, q = 0.0, 0.0
    pins = folder / f"pins{trimcode}.txt"
    frequencies, response = waveform.read_response(pins)
    try:
        crossing = trim.f0_from_phase(frequencies, np.degrees(np.angle(response)))[0]
    except ValueError as error:
        if "never crosses" not in str(error):
            raise
        print(f"{pins.name}: the phase of n2 never reaches -90 deg between 3 and 100 MHz")
        crossing = None
    return f0, q, crossing


def needs(header_text):
    """Which parts of the held-code run the rows read at this run's conditions.

    Rows with 'at' read f0 and boost at code 15 (and at the trim point f0 before trim and Q); rows
    without read boost at every code. A run whose conditions are not known makes every part.
    """
    changes = simrun.changed_conditions(header_text)
    temperature = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", header_text)
    if len(temperature) != 1:
        raise simrun.SimulationError("the header has no single .temp line")
    at_trim_point = float(temperature[0]) == SEARCH_TEMP and simrun.supply(header_text) == SEARCH_VDD
    f0 = changes is None or bool(changes)
    boost = changes is None or not changes
    return {"boost": boost, "boost15": f0 and not boost, "f0": f0, "untrimmed": f0 and at_trim_point}


def main():
    folder, header, netlist = simrun.environment()
    header_text = header.read_text()
    supply = simrun.supply(header_text)
    wanted = needs(header_text)

    # tester search at the trim point
    code, measured = tester_search(folder, header, netlist)
    print(f"trim search: code {code} after {len(measured)} tone runs")

    # held code at this run's own supply and temperature
    control = ["save v(inp) v(inn) v(outp) v(outn) v(xmacro.n2p) v(xmacro.n2n)"]
    if wanted["f0"]:
        control += response_lines(folder, code)
    if wanted["untrimmed"] and code != MID_TRIM:
        control += [*trim_commands(MID_TRIM, supply), *response_lines(folder, MID_TRIM), *trim_commands(code, supply)]
    if wanted["boost"]:
        for boost in range(16):
            control += boost_lines(boost, supply)
    elif wanted["boost15"]:
        control += boost_lines(15, supply)
    body = SOURCES.format(frequency=trim.TONE_HZ, trimcode=code) + "\n.control\n" + "\n".join(control) + "\n.endc\n"
    log = simrun.run(folder, "held", header_text, netlist, body)
    figures = simrun.values(log)

    print(f"trim_code = {code}")
    if wanted["f0"]:
        f0, q, crossing = pole_fit(folder, code)
        print(f"f0_mhz = {f0 / 1e6:.4f}")
        print(f"f0_err_pct = {100 * (f0 / F0_TARGET_HZ - 1):.4f}")
        print(f"q = {q:.4f}")
        if f0 > 0 and crossing is not None:
            print(f"f90_mhz = {crossing / 1e6:.4f}")
            print(f"f0_gap_pct = {100 * (crossing / f0 - 1):.4f}")
        else:
            print("no f0_gap_pct: the pole fit or the -90 deg point of n2 is missing")
    if wanted["untrimmed"]:
        f0_mid = pole_fit(folder, MID_TRIM)[0]
        print(f"f0_untrim_pct = {100 * (f0_mid / F0_TARGET_HZ - 1):.4f}")
    if wanted["boost"]:
        boosts = [figures[f"boost_code{boost}"] for boost in range(16)]
        print(f"boost0_db = {boosts[0]:.4f}")
        print(f"boost15_db = {boosts[15]:.4f}")
        print(f"boost_step_min_db = {trim.smallest_step(boosts):.4f}")
    elif wanted["boost15"]:
        print(f"boost15_db = {figures['boost_code15']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (simrun.SimulationError, ValueError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
