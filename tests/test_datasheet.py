# ==============================================================================
# test_datasheet.py  Datasheet figures from run folders
# ==============================================================================

import importlib.util

import pytest

from yamgate import sim

spec = importlib.util.spec_from_file_location("make_datasheet",
                                              sim.ROOT / "doc" / "make_datasheet.py")
make_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_datasheet)


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "macro" / "slow_rate_ppm_5000"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("# code 109: 8241.2 Hz\ncode = 159\n"
                                        "rx_power_nw = 74.879\nnote = text\n")
    deck = tmp_path / "pdrel" / "tt"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("dac_error_pct       =  2.40845e-02\n"
                                  "edge1               =   4.19938e-04 at= 1\n"
                                  "analog_a            =  -5.276160e-08 from=  4.0e-04 to=  5.0e-04\n")
    return tmp_path


def test_post_script_figures_join_their_deck_run(runs):
    deck = runs / "pdcur" / "tt_temp_70"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("analog_na           =  1.23751e+00\n")
    (deck / "post.log").write_text("ycal_na = 205.558\n")
    figures = make_datasheet.collect(runs)["pdcur/tt_temp_70"]
    assert figures == {"analog_na": pytest.approx(1.23751), "ycal_na": pytest.approx(205.558)}


def test_fill_known_answer(runs):
    figures = make_datasheet.collect(runs)
    text = make_datasheet.fill("code {{macro/slow_rate_ppm_5000:code:.0f}}, "
                               "{{pdrel/tt:dac_error_pct:.3f}}% ({{commit}})", figures, "abc123")
    assert text == "code 159, 0.024% (abc123)"


def test_lines_with_more_than_a_number_are_not_figures(runs):
    figures = make_datasheet.collect(runs)
    assert "note" not in figures["macro/slow_rate_ppm_5000"]
    assert "edge1" not in figures["pdrel/tt"]
    assert figures["pdrel/tt"]["analog_a"] == pytest.approx(-5.27616e-08)


def test_missing_figure_fails(runs):
    figures = make_datasheet.collect(runs)
    with pytest.raises(make_datasheet.MissingFigure):
        make_datasheet.fill("{{macro/tt:code}}", figures, "abc123")
    with pytest.raises(make_datasheet.MissingFigure):
        make_datasheet.fill("{{pdrel/tt:period_error_pct}}", figures, "abc123")


def test_garbled_field_and_folder_fail(runs, tmp_path):
    figures = make_datasheet.collect(runs)
    with pytest.raises(ValueError):
        make_datasheet.fill("{{macro code}}", figures, "abc123")
    with pytest.raises(FileNotFoundError):
        make_datasheet.collect(tmp_path / "absent")


def test_span_over_runs_in_both_orders(tmp_path):
    for name, value in (("tt_sample_1", 3.0), ("tt_sample_2", 1.0), ("tt_sample_3", 2.0)):
        folder = tmp_path / "dac" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"dnl_max_lsb = {value}\n")
    figures = make_datasheet.collect(tmp_path)
    assert make_datasheet.fill("{{dac/tt_sample_*:dnl_max_lsb:.1f:max}}", figures, "") == "3.0"
    assert make_datasheet.fill("{{dac/tt_sample_*:dnl_max_lsb:.1f:min}}", figures, "") == "1.0"
    assert make_datasheet.fill("{{dac/*:dnl_max_lsb:.1f:range}}", figures, "") == "1.0 to 3.0"
    with pytest.raises(ValueError):
        make_datasheet.fill("{{dac/tt_sample_*:dnl_max_lsb}}", figures, "")
    with pytest.raises(ValueError):
        make_datasheet.fill("{{dac/tt_sample_*:dnl_max_lsb:.1f:mean}}", figures, "")


def test_characteristics_picks_the_worst_in_both_orders(tmp_path, monkeypatch):
    rows = [{"name": "first_edge", "figure": "edge.error_max_pct", "max": 10, "unit": "%"},
            {"name": "freq_high", "figure": "ring.freq_code255_hz", "min": 11000, "unit": "Hz"}]
    monkeypatch.setattr(make_datasheet, "spec_rows", lambda: rows)
    for order in ((5.5, 6.5), (6.5, 5.5)):
        values = tmp_path / f"values_{order[0]}.csv"
        values.write_text("row,where,value,unit,netlist\n"
                          f"first_edge,tt,{order[0]},%,schematic\n"
                          f"first_edge,slow,{order[1]},%,schematic\n"
                          "freq_high,tt,16000,Hz,schematic\n"
                          "freq_high,slow,13420,Hz,schematic\n")
        table = make_datasheet.characteristics(make_datasheet.read_values(values))
        assert table[1][5] == "35.0%"
        assert table[2][5] == "22.0%"


def test_characteristics_reports_a_miss_and_a_missing_file(tmp_path, monkeypatch):
    rows = [{"name": "first_edge", "figure": "edge.error_max_pct", "max": 10, "unit": "%"}]
    monkeypatch.setattr(make_datasheet, "spec_rows", lambda: rows)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nfirst_edge,fast,12,%,schematic\n")
    table = make_datasheet.characteristics(make_datasheet.read_values(values))
    assert table[1][4] == "12" and table[1][5] == "missed by 20.0%"
    with pytest.raises(FileNotFoundError):
        make_datasheet.read_values(tmp_path / "absent.csv")


def test_release_stop_time_is_read_with_its_scale():
    spec = importlib.util.spec_from_file_location("plot_datasheet",
                                                  sim.ROOT / "doc" / "plot_datasheet.py")
    plots = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plots)
    assert plots.spice_value("{tpd + 2.3m}", {"tpd": 100e-6}) == pytest.approx(2.4e-3)
    assert plots.spice_value("0.1u", {}) == pytest.approx(1e-7)
    with pytest.raises(ValueError):
        plots.spice_value("{tstart + 2.3m}", {"tpd": 100e-6})


def test_scale_turns_amperes_drawn_into_nanoamperes(tmp_path):
    folder = tmp_path / "standby" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("analog_a = -5.2762e-08\n")
    figures = make_datasheet.collect(tmp_path)
    assert make_datasheet.fill("{{standby/tt:analog_a:.1f::-1e9}}", figures, "") == "52.8"
    with pytest.raises(ValueError):
        make_datasheet.fill("{{standby/tt:analog_a:.1f::nano}}", figures, "")
