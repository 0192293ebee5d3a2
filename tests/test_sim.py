# ==============================================================================
# test_sim.py  ngspice runner, figures and raw files
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from yamgate import sim

CASES = Path(__file__).resolve().parent / "cases"


def test_rc_step_known_answer(tmp_path):
    deck = f"""rc step
{sim.corner_header("tt")[0]}
Vin  in   0  pwl(0 0 1n 1)
R1   in   out  100k
C1   out  0    10p
.control
tran 10n 5u
write {tmp_path}/rc.raw v(out)
meas tran v_tau find v(out) at=1.001u
.endc
.end
"""
    found, _ = sim.run(deck, tmp_path)
    data = sim.read_raw(tmp_path / "rc.raw")
    # one time constant of 1 us: 63.2% of the step
    assert found["v_tau"] == pytest.approx(1 - np.exp(-1), rel=2e-3)
    assert np.interp(3.001e-6, data["time"], data["v(out)"]) == pytest.approx(1 - np.exp(-3), rel=2e-3)


def test_error_in_deck_raises(tmp_path):
    deck = """broken
Vin  in  0  1
X1   in  0  no_such_subcircuit
.control
op
.endc
.end
"""
    with pytest.raises(sim.SimulationError):
        sim.run(deck, tmp_path)


def test_truncated_raw_fails():
    with pytest.raises(sim.SimulationError):
        sim.read_raw(CASES / "raw_truncated.raw")


def test_figures_skip_garbled_lines():
    text = "freq_hz = 10012.5\nnoise = 1.2.3\ncode = 109\nfreq_hz = abc\n"
    assert sim.figures(text) == {"code": 109.0}


def test_crossed_corner_header():
    header, corner = sim.corner_header("slow", vdd=1.32)
    assert "mos_ss" in header and ".param vdd=1.32" in header
    assert "res_wcs" in header and ".temp 0" in header
    assert corner["vdd"] == 1.32
    with pytest.raises(KeyError):
        sim.corner_header("nokit")
