# ---------------------------------------------------------------------------
# test_cat5.py   CAT5 ladder fit against the loss law
# ---------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from eqtools import cat5

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
FIT_BOUND_DB = 0.05


def test_loss_law_values():
    # 100 m: 2.073 dB at 1 MHz, 9.415 dB at 20 MHz, 22.305 dB at 100 MHz
    assert cat5.cable_db(100, 1.0) == pytest.approx(-2.073, abs=1e-3)
    assert cat5.cable_db(100, 20.0) == pytest.approx(-9.4154, abs=1e-3)
    assert cat5.cable_db(150, 100.0) == pytest.approx(-33.4575, abs=1e-3)


@pytest.mark.parametrize("length_m", [100, 150])
def test_committed_ladder_fits_with_macro_load(length_m):
    ladder = cat5.read_ladder((ROOT / f"benches/cat5_{length_m}m.spice").read_text())
    assert cat5.fit_error_db(length_m, ladder) <= FIT_BOUND_DB
    assert cat5.output_impedance(ladder) <= 50.0


def test_committed_ladder_is_not_the_other_length():
    ladder = cat5.read_ladder((ROOT / "benches/cat5_100m.spice").read_text())
    assert cat5.fit_error_db(150, ladder) > 1.0
    assert cat5.fit_error_db(50, ladder) > 1.0


def test_ladder_loss_at_nyquist():
    ladder = cat5.read_ladder((ROOT / "benches/cat5_100m.spice").read_text())
    gain, _ = cat5.ladder_response(ladder, np.array([20.0]))
    assert 20 * np.log10(abs(gain[0])) == pytest.approx(-9.41, abs=0.05)


def test_generator_rebuilds_the_committed_ladder(tmp_path):
    # Element values are compared to 0.1 %, since another NumPy build may round the fit differently.
    cat5.main(["cat5", "100", str(tmp_path / "ladder.spice")])
    rebuilt = cat5.read_ladder((tmp_path / "ladder.spice").read_text())
    committed = cat5.read_ladder((ROOT / "benches/cat5_100m.spice").read_text())
    flat = lambda ladder: np.array([ladder[0], *ladder[1], *ladder[2], *ladder[3], ladder[4]])
    assert np.allclose(flat(rebuilt), flat(committed), rtol=1e-3, atol=1e-6)


def test_garbled_ladder_fails():
    with pytest.raises(ValueError):
        cat5.read_ladder((CASES / "garbled_ladder.spice").read_text())
    with pytest.raises(ValueError):
        cat5.read_ladder("* empty\n.subckt cat5_100m inp inn outp outn vss\n.ends\n")
