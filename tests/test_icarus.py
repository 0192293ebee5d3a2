# ==============================================================================
# test_icarus.py  Counts read from the logic benches' logs
# ==============================================================================

import pytest

from yamgate import icarus
from yamgate.icarus import BenchError

LOG = """\
tt: expected code 117, model counts 1251.9 at 117 and 1246.3 at 116
FAIL  tt search: trim_out 116 after cal_done, 117 expected (t = 1003.2 ms)
FAIL  vddc cut: trim_out moved while vddc was cut (t = 1025.0 ms)
failures = 2
cal_tb.sv:440: $finish called at 2725775029286 (1ps)
"""


def test_count_known_answer():
    assert icarus.count(LOG, "failures") == 2
    assert icarus.count("unknown_outputs = 0\n", "unknown_outputs") == 0
    assert icarus.count("  unknown_outputs=13\n", "unknown_outputs") == 13


def test_count_missing_fails():
    with pytest.raises(BenchError):
        icarus.count(LOG.replace("failures = 2\n", ""), "failures")
    with pytest.raises(BenchError):
        icarus.count("", "failures")
    with pytest.raises(BenchError):
        icarus.count(LOG, "unknown_outputs")


def test_count_garbled_or_repeated_fails():
    for text in ("failures = x\n", "failures = -1\n", "failures = 2.5\n", "failures =\n",
                 "failures = 0\nfailures = 0\n"):
        with pytest.raises(BenchError):
            icarus.count(text, "failures")


def test_echo_hides_counts_from_figure_readers():
    tagged = icarus.echo(LOG, "tt")
    assert all(line.startswith("[tt] ") for line in tagged.splitlines())
    with pytest.raises(BenchError):
        icarus.count(tagged, "failures")
