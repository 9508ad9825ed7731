# ---------------------------------------------------------------------------
# test_cat5.py   CAT5 ladder fit against the loss law
# ---------------------------------------------------------------------------

import pathlib
import subprocess

import numpy as np
import pytest

from eqtools import cat5

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
FIT_BOUND_DB = 0.05
Z_OUT_MAX = 50.0
STALE_CASES = ["stale_ladder_150m_renamed.spice", "stale_ladder_2pf_load.spice", "stale_ladder_edited.spice"]


def committed(length_m):
    return cat5.read_ladder((ROOT / f"benches/cat5_{length_m}m.spice").read_text())


@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory):
    """Each length fitted afresh through the command line, as make ladders does."""
    folder = tmp_path_factory.mktemp("ladders")
    ladders = {}
    for length_m in (100, 150):
        try:
            cat5.main(["cat5", str(length_m), str(folder / f"cat5_{length_m}m.spice")])
        except SystemExit as refusal:
            pytest.fail(f"the generator refused: {refusal}")
        ladders[length_m] = cat5.read_ladder((folder / f"cat5_{length_m}m.spice").read_text())
    return ladders


# ---------------------------------------------------------------------------
# Loss law
# ---------------------------------------------------------------------------

def test_loss_law_values():
    # 100 m: 2.073 dB at 1 MHz, 9.415 dB at 20 MHz, 22.305 dB at 100 MHz
    assert cat5.cable_db(100, 1.0) == pytest.approx(-2.073, abs=1e-3)
    assert cat5.cable_db(100, 20.0) == pytest.approx(-9.4154, abs=1e-3)
    assert cat5.cable_db(150, 100.0) == pytest.approx(-33.4575, abs=1e-3)


# ---------------------------------------------------------------------------
# Committed ladders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("length_m", [100, 150])
def test_committed_ladder_follows_the_law_with_macro_load(length_m):
    ladder = committed(length_m)
    assert cat5.fit_error_db(length_m, ladder) <= FIT_BOUND_DB
    assert cat5.output_impedance(ladder) <= Z_OUT_MAX


def test_committed_ladder_is_not_the_other_length():
    ladder = committed(100)
    assert cat5.fit_error_db(150, ladder) > 1.0
    assert cat5.fit_error_db(50, ladder) > 1.0


def test_ladder_loss_at_nyquist():
    gain, _ = cat5.ladder_response(committed(100), np.array([20.0]))
    assert 20 * np.log10(abs(gain[0])) == pytest.approx(-9.41, abs=0.05)


@pytest.mark.parametrize("length_m", [100, 150])
def test_committed_ladder_in_ngspice(tmp_path, length_m):
    """The SPICE text, as the eye bench simulates it, against the law and the ladder model."""
    deck = tmp_path / "ladder.sp"
    deck.write_text(f"""* cat5 ladder in ngspice
.include {ROOT}/benches/cat5_{length_m}m.spice
vinp inp 0 dc 0 ac 1
vinn inn 0 dc 0 ac 1
xcable inp inn outp outn 0 cat5_{length_m}m
cloadp outp 0 {cat5.LOAD_F:g}
cloadn outn 0 {cat5.LOAD_F:g}
.control
ac dec 40 1meg 100meg
wrdata {tmp_path}/gain.txt v(outp) v(outn)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    rows = np.loadtxt(tmp_path / "gain.txt")
    assert rows.shape == (81, 6)

    f_mhz = rows[:, 0] / 1e6
    model, _ = cat5.ladder_response(committed(length_m), f_mhz)
    for column in (1, 4):
        gain_db = 20 * np.log10(np.abs(rows[:, column] + 1j * rows[:, column + 1]))
        assert np.max(np.abs(gain_db - cat5.cable_db(length_m, f_mhz))) <= FIT_BOUND_DB
        assert np.max(np.abs(gain_db - 20 * np.log10(np.abs(model)))) <= 1e-3


# ---------------------------------------------------------------------------
# Rebuilt against committed
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("length_m", [100, 150])
def test_generator_rebuilds_the_committed_ladder(rebuilt, length_m):
    # Bounds of cat5: gain within 0.01 dB from 1 to 100 MHz, output impedance within 0.1 ohm
    gap_db, gap_ohm = cat5.difference(committed(length_m), rebuilt[length_m])
    assert gap_db <= 0.01
    assert gap_ohm <= 0.1
    assert cat5.stale_reasons(committed(length_m), rebuilt[length_m]) == []


@pytest.mark.parametrize("case", STALE_CASES)
def test_stale_ladder_is_caught(rebuilt, case):
    ladder = cat5.read_ladder((CASES / case).read_text())
    assert cat5.stale_reasons(ladder, rebuilt[100])


def test_stale_check_measures_both_gaps():
    # 5 % more end resistance moves the DC gain and the DC output impedance by known amounts
    ladder = committed(100)
    longer = ladder._replace(end_r=1.05 * ladder.end_r)
    parallel = lambda first, second: first * second / (first + second)
    series = sum(ladder.series_r)
    gap_db, gap_ohm = cat5.difference(ladder, longer)
    assert gap_db == pytest.approx(20 * np.log10(cat5.dc_gain(longer) / cat5.dc_gain(ladder)), abs=0.002)
    assert gap_ohm == pytest.approx(parallel(series, longer.end_r) - parallel(series, ladder.end_r), abs=1e-6)
    assert cat5.difference(longer, ladder) == (gap_db, gap_ohm)
    assert cat5.difference(ladder, ladder) == (0.0, 0.0)
    assert cat5.stale_reasons(ladder, longer) and cat5.stale_reasons(longer, ladder)


def test_fit_lands_on_one_ladder_from_a_shifted_start(rebuilt):
    start = cat5.start_ladder(100)
    shifted = cat5.Ladder(tuple(1.3 * value for value in start.series_r), tuple(0.7 * value for value in start.arm_r),
                          tuple(1.2 * value for value in start.shunt_c), start.end_r)
    gap_db, gap_ohm = cat5.difference(cat5.fit(100, start=shifted), rebuilt[100])
    assert gap_db <= 1e-4
    assert gap_ohm <= 1e-3


def test_fitted_elements_are_real_parts(rebuilt):
    for ladder in rebuilt.values():
        assert cat5.small_elements(ladder) == []
    start = cat5.start_ladder(100)
    milliohm_arm = start._replace(arm_r=(start.arm_r[0], 7.6e-4))
    assert cat5.small_elements(milliohm_arm) == ["rap2"]


# ---------------------------------------------------------------------------
# SPICE text
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("length_m", [100, 150])
def test_spice_values_round_trip(rebuilt, length_m):
    ladder = rebuilt[length_m]
    gap_db, gap_ohm = cat5.difference(cat5.read_ladder(cat5.spice_text(length_m, ladder)), ladder)
    assert gap_db <= 1e-4
    assert gap_ohm <= 1e-3


def test_garbled_ladder_fails():
    with pytest.raises(ValueError):
        cat5.read_ladder((CASES / "garbled_ladder.spice").read_text())
    with pytest.raises(ValueError):
        cat5.read_ladder("* empty\n.subckt cat5_100m inp inn outp outn vss\n.ends\n")


@pytest.mark.parametrize("old, new", [
    ("ran2 n2 na2 9.38906", "ran2 n2 na2 9.3"),            # sides differ
    ("rp3 p2 p3 2.9163", "rp3 p2 p4 2.9163"),               # wrong node
    ("rep outp vss 180", "rep outp vss 180\nrx p1 vss 5"),  # extra element
    ("cp4 p4 vss 3.49221e-10", ""),                         # missing element
    ("cp4 p4 vss 3.49221e-10", "cp4 p4 vss -3.49221e-10"),  # negative value
])
def test_damaged_ladder_fails(old, new):
    text = (ROOT / "benches/cat5_100m.spice").read_text()
    assert old in text
    cat5.read_ladder(text)
    with pytest.raises(ValueError):
        cat5.read_ladder(text.replace(old, new))
