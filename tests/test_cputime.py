# ==============================================================================
# test_cputime.py  CPU time by sign-off run folder
# ==============================================================================

import json
import subprocess
import sys
import time

import pytest

from yamgate import cputime
from yamgate.cputime import CpuTimeError

RUN = "/p/build/signoff/yamgate/spec/{bench}/{run}"


def test_run_of_names_configuration_bench_and_run():
    assert cputime.run_of(RUN.format(bench="macro", run="tt_rate_ppm_5000.0")) == (
        "yamgate", "macro", "tt_rate_ppm_5000.0")
    assert cputime.run_of("/p/build/signoff/ycore/spec/match/tt_sample_3/sub") == (
        "ycore", "match", "tt_sample_3")
    assert cputime.run_of("/p") is None
    assert cputime.run_of("/p/build/signoff/yamgate/spec") is None
    assert cputime.run_of("/p/build/signoff/yamgate/faults/dac_msb_copied/run/spec/dac/tt_sample_3") == (
        "yamgate", "fault dac_msb_copied (dac)", "tt_sample_3")
    assert cputime.run_of("/p/build/signoff/yamgate/faults/dac_msb_copied/run/spice") is None


def test_by_bench_sums_runs_and_keeps_the_rest_apart():
    records = [{"cwd": RUN.format(bench="edge", run="tt"), "cpu_s": 30.0},
               {"cwd": RUN.format(bench="edge", run="tt"), "cpu_s": 10.0},
               {"cwd": RUN.format(bench="edge", run="fast"), "cpu_s": 60.0},
               {"cwd": RUN.format(bench="ring", run="slow"), "cpu_s": 5.0},
               {"cwd": "/p", "cpu_s": 7.0}]
    benches, other = cputime.by_bench(records)
    assert benches[("yamgate", "edge")] == (pytest.approx(100.0), 2)
    assert benches[("yamgate", "ring")] == (pytest.approx(5.0), 1)
    assert other == pytest.approx(7.0)


def test_report_orders_by_cost_in_both_orders(tmp_path):
    small = {"cwd": RUN.format(bench="ring", run="tt"), "cpu_s": 60.0}
    large = {"cwd": RUN.format(bench="macro", run="tt"), "cpu_s": 600.0}
    for records in ([small, large], [large, small]):
        path = tmp_path / "cpu.json"
        path.write_text(json.dumps(records))
        lines = cputime.report(path).splitlines()
        assert lines[2] == "| yamgate | macro | 1 | 10.0 |"
        assert lines[3] == "| yamgate | ring | 1 | 1.0 |"
        assert lines[-1] == "| | sampled in all | | 11.0 |"


@pytest.mark.parametrize("text", ["", "{}", '[{"cwd": "/p"}]', '[{"cwd": "/p", "cpu_s": -1}]',
                                  '[{"cwd": "/p", "cpu_s": "many"}]'])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "cpu.json"
    path.write_text(text)
    with pytest.raises(CpuTimeError):
        cputime.report(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(CpuTimeError):
        cputime.report(tmp_path / "none.json")


def test_no_run_folder_fails(tmp_path):
    path = tmp_path / "cpu.json"
    path.write_text(json.dumps([{"cwd": "/p", "cpu_s": 3.0}]))
    with pytest.raises(CpuTimeError, match="no process"):
        cputime.report(path)


def test_sample_charges_a_busy_child_to_its_folder(tmp_path):
    # a child that burns about 1.5 s of CPU in a run folder of its own
    folder = tmp_path / "build" / "signoff" / "yamgate" / "spec" / "busy" / "tt"
    folder.mkdir(parents=True)
    child = subprocess.Popen([sys.executable, "-c",
                              "import time\nend = time.process_time() + 1.5\n"
                              "while time.process_time() < end: pass\ntime.sleep(30)"],
                             cwd=folder)
    try:
        seen = {}
        for _ in range(100):
            time.sleep(0.1)
            cputime.sample(seen, str(tmp_path))
            if seen and max(cpu for cpu, _ in seen.values()) >= 1.5:
                break
        records = [{"cwd": cwd, "cpu_s": cpu} for cpu, cwd in seen.values()]
        benches, _ = cputime.by_bench(records)
        seconds, runs = benches[("yamgate", "busy")]
        assert runs == 1
        assert 1.4 <= seconds <= 1.7
    finally:
        child.kill()
        child.wait()
