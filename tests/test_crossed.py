# ==============================================================================
# test_crossed.py  Row verdicts of the crossed-corner runs
# ==============================================================================

from benches import crossed

BOUNDS = {"ring.freq_code0_hz": ("freq_low", None, 9000),
          "ring.freq_code255_hz": ("freq_high", 11000, None)}


def verdicts(figures):
    return {figure: verdict for figure, _, _, verdict in crossed.judge(figures, BOUNDS)}


def test_both_ends_met_and_missed():
    assert verdicts({"ring.freq_code0_hz": 8000, "ring.freq_code255_hz": 12000}) == {
        "ring.freq_code0_hz": "met", "ring.freq_code255_hz": "met"}
    assert verdicts({"ring.freq_code0_hz": 9500, "ring.freq_code255_hz": 10500}) == {
        "ring.freq_code0_hz": "missed", "ring.freq_code255_hz": "missed"}


def test_swapped_ends_miss():
    # code 255's figure at the code 0 bound and the reverse
    assert verdicts({"ring.freq_code0_hz": 12000, "ring.freq_code255_hz": 8000}) == {
        "ring.freq_code0_hz": "missed", "ring.freq_code255_hz": "missed"}


def test_missing_figure_fails():
    assert verdicts({"ring.freq_code0_hz": 8000})["ring.freq_code255_hz"] == "missing"


def test_every_run_has_a_judged_figure():
    runs = crossed.expected(crossed.limits())
    assert set(runs) == {"range"} | {run for run, _, _, _ in crossed.DECKS}
    assert all(runs.values())
    assert runs["pdrel"]["pdrel.period_error_pct"] == ("pd_release_period", None, 2)


def test_margin_to_the_nearer_limit():
    assert crossed.margin_text(8693, None, 9000) == "3.4%"
    assert crossed.margin_text(11184, 11000, None) == "1.7%"
    assert crossed.margin_text(10500, 11000, None) == "-4.5%"
    assert crossed.margin_text(0, None, 0) == ""


def test_report_counts_misses_and_stopped_runs():
    bounds = crossed.limits()
    runs = crossed.expected(bounds)
    results = {}
    for crossing in crossed.CROSSINGS:
        for run, figures in runs.items():
            found = {figure: (low if low is not None else high)
                     for figure, (_, low, high) in figures.items()}
            results[(crossing.name, run)] = (found, None)
    text, failures = crossed.report(results, bounds, "abc1234")
    assert failures == 0 and "Every judged row was met" in text
    first = crossed.CROSSINGS[0].name
    figure, (_, low, high) = next(iter(runs["range"].items()))
    missed = low * 0.5 if low is not None else high * 2
    results[(first, "range")] = ({**results[(first, "range")][0], figure: missed}, None)
    results[(first, "dac")] = ({}, "ngspice stopped")
    text, failures = crossed.report(results, bounds, "abc1234")
    assert failures == 1 + len(runs["dac"]) + 1
    assert "missed" in text and "run failed" in text and "ngspice stopped" in text
