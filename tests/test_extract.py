# ---------------------------------------------------------------------------
# test_extract.py   Junctions of the extracted core against the drawing
# ---------------------------------------------------------------------------

import pathlib

import pytest

from eqtools import junctions

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
PEX = ROOT / "build/pex/eq_biquad.spice"


# ---------------------------------------------------------------------------
# Range of the kit's drawing
# ---------------------------------------------------------------------------

def test_range_follows_the_generator():
    # The generator centres the diffusion contacts 0.145 um from the gate and extends the
    # diffusion 0.29 um beyond an end gate, so a finger's terminal holds 0.145 W (half of a
    # 0.29 um strip between two gates) to 0.29 W (an end strip) of area.
    assert junctions.STRIP_UM == 0.29
    assert junctions.AREA_PER_WIDTH_UM == (0.145, 0.29)


# ---------------------------------------------------------------------------
# Extracted core
# ---------------------------------------------------------------------------

def test_extracted_core_junctions_fit_the_drawing():
    assert PEX.is_file(), f"{PEX} is missing, make pex writes it"
    transistors = junctions.read_transistors(PEX)
    assert len(transistors) > 100
    violations = junctions.junction_violations(transistors)
    assert not violations, f"{len(violations)} terminals outside the drawing:\n" + "\n".join(violations[:20])


# ---------------------------------------------------------------------------
# Known cases
# ---------------------------------------------------------------------------

def test_divided_device_rejected_and_drawn_device_accepted():
    transistors = junctions.read_transistors(CASES / "junctions_divided_by_m.spice")
    assert [t.name for t in transistors] == ["xinside", "xdivided"]
    violations = junctions.junction_violations(transistors)
    assert len(violations) == 4
    assert all(message.startswith("xdivided ") for message in violations)
    assert sorted(junctions.junction_violations(transistors[::-1])) == sorted(violations)


def finger(name, drain, source, width, area, perimeter):
    return junctions.Transistor(name, drain, source, "sky130_fd_pr__pfet_01v8", width, 16,
                                ad=area, as_=area, pd=perimeter, ps=perimeter)


@pytest.mark.parametrize("field", ["ad", "as_", "pd", "ps"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_is_caught(field, factor):
    # midway on a 1 um finger: area 0.145 to 0.29 um2, perimeter 1.29 to 2.58 um
    middle = finger("middle", "d", "s", 1.0, 0.2, 1.8)
    scaled = middle._replace(**{field: getattr(middle, field) * factor})
    assert not junctions.junction_violations([middle])
    assert len(junctions.junction_violations([scaled])) == 1


def test_perimeter_range_spans_the_widths_of_a_node():
    # on a shared node every finger gets the mean perimeter per width, which may lie below
    # W + 0.29 of the narrow finger or above 2 (W + 0.29) of the wide one
    narrow = finger("narrow", "s", "s", 0.42, 0.42 * 0.2, 0.42 * 1.2)
    wide = finger("wide", "s", "s", 4.13, 4.13 * 0.2, 4.13 * 1.2)
    assert not junctions.junction_violations([narrow, wide])
    alone = junctions.junction_violations([narrow])
    assert [message.split(":")[0] for message in alone] == ["narrow drain s", "narrow source s"]
    assert not junctions.junction_violations([wide])


def test_node_totals_count_every_finger():
    transistors = junctions.read_transistors(CASES / "junctions_divided_by_m.spice")
    area, perimeter, width = junctions.node_totals(transistors)[("nsa", "n")]
    assert area == pytest.approx(16 * 0.29)
    assert perimeter == pytest.approx(16 * 2.58)
    assert width == pytest.approx(16.0)


def test_spice_numbers_and_continuations():
    assert junctions.spice_number("2.7427k") == pytest.approx(2742.7)
    assert junctions.spice_number("60.9m") == pytest.approx(0.0609)
    [continued] = junctions.read_transistors(CASES / "junctions_continued.spice")
    assert (continued.ad, continued.as_, continued.pd, continued.ps) == pytest.approx((0.18125, 0.3625, 1.54, 3.08))
    assert (continued.width, continued.count) == (1.25, 8)
    assert not junctions.junction_violations([continued])


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["junctions_missing_as.spice", "junctions_bad_number.spice",
                                  "junctions_cut_short.spice"])
def test_garbled_netlist_fails(case):
    with pytest.raises(ValueError):
        junctions.read_transistors(CASES / case)


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        junctions.read_transistors(CASES / "no_such_extraction.spice")


def test_netlist_without_transistors_fails():
    with pytest.raises(ValueError):
        junctions.read_transistors(CASES / "garbled_ladder.spice")
