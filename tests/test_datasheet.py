"""Tests of the datasheet generator's readers."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def clip_folder(tmp_path, run_log=None):
    """Copy the clip case into a run folder, with run.log replaced when given."""
    folder = tmp_path / "clip" / "tt"
    shutil.copytree(CASES / "datasheet_clip", folder)
    if run_log is not None:
        (folder / "run.log").write_text(run_log)
    return folder


def test_figures_from_both_logs():
    figures = datasheet.read_figures(CASES / "datasheet_clip", ["clip_high_ua", "clip_low_ua", "recovery_high_us"])
    assert figures == {"clip_high_ua": pytest.approx(14.562), "clip_low_ua": pytest.approx(144.1),
                       "recovery_high_us": pytest.approx(0.84)}


def test_measure_line_with_spaces_is_read():
    assert datasheet.read_figures(CASES / "datasheet_clip", ["clip_vod"]) == {"clip_vod": pytest.approx(0.7281)}


def test_missing_figure_fails_by_name(tmp_path):
    folder = clip_folder(tmp_path, "clip_high_ua = 14.562\n")
    (folder / "post.log").unlink()
    with pytest.raises(DatasheetError, match="clip_low_ua not printed"):
        datasheet.read_figures(folder, ["clip_high_ua", "clip_low_ua"])


@pytest.mark.parametrize("text", ["failed", "", "nan", "1.2.3"])
def test_garbled_figure_fails(tmp_path, text):
    folder = clip_folder(tmp_path, f"clip_high_ua = 14.562\nclip_low_ua = {text}\n")
    with pytest.raises(DatasheetError, match="run.log:2: clip_low_ua"):
        datasheet.read_figures(folder, ["clip_high_ua", "clip_low_ua"])


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    folder = clip_folder(tmp_path, "clip_high_ua = 14.0\nclip_low_ua = 144.1\n")
    with pytest.raises(DatasheetError, match="printed twice"):
        datasheet.read_figures(folder, ["clip_high_ua", "clip_low_ua"])


def test_folder_without_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no run.log or post.log"):
        datasheet.read_figures(tmp_path, ["clip_high_ua"])


def test_values_and_row_summary():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert [value.where for value in values["bw_high"]] == CORNERS
    spec = {"name": "bw_high", "figure": "ac.bw_high", "min": 2.0, "unit": "MHz"}
    assert datasheet.summarise_row(spec, values, CORNERS) == (2.731314, 3.651203, 4.914694)


def test_restricted_rows_have_no_typical():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    yield_row = {"name": "mc_yield", "figure": "mc.pass", "corners": ["ss_cold", "ss_hot"], "samples": 30,
                 "statistic": "mean", "min": 0.9666}
    assert datasheet.summarise_row(yield_row, values, CORNERS) == (0.9666666, None, 1.0)
    offset_row = {"name": "offset_3sigma", "figure": "offset.vos", "samples": 30, "statistic": "3sigma",
                  "min": -10, "max": 10, "unit": "mV"}
    assert datasheet.summarise_row(offset_row, values, CORNERS) == pytest.approx((-8.3752, None, 8.5605), abs=1e-4)
    supply_row = {"name": "zt_low_ss_high_supply", "figure": "ac.zt_low_err", "corners": ["ss_cold"],
                  "at": {"vdd": 1.98}, "min": -1.5, "max": 1.5, "unit": "dB"}
    assert datasheet.summarise_row(supply_row, values, CORNERS)[1] is None
    assert datasheet.corner_condition(supply_row) == "ss_cold at vdd 1.98 V"
    assert datasheet.limit_text(yield_row, 30) == "at least 29"


def test_row_missing_a_corner_fails():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    values["bw_high"] = [value for value in values["bw_high"] if value.where != "ff_hot"]
    spec = {"name": "bw_high", "figure": "ac.bw_high", "min": 2.0, "unit": "MHz"}
    with pytest.raises(DatasheetError, match="bw_high has no value at ff_hot"):
        datasheet.summarise_row(spec, values, CORNERS)


def test_row_in_another_unit_fails():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    spec = {"name": "bw_high", "figure": "ac.bw_high", "min": 2.0, "unit": "kHz"}
    with pytest.raises(DatasheetError, match="'MHz'"):
        datasheet.summarise_row(spec, values, CORNERS)


@pytest.mark.parametrize("line, message", [
    ("bw_low,tt,fast,MHz,schematic", "not a number"),
    ("bw_low,tt,16.1,MHz", "4 fields"),
    ("bw_low,tt,inf,MHz,schematic", "is inf"),
])
def test_garbled_values_fail(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "datasheet_values.csv").read_text() + line + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


def test_values_without_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join((CASES / "datasheet_values.csv").read_text().splitlines()[1:]))
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)


PROSE = """# Title

Hand-written text.

<!-- BEGIN generated: run -->
old run
<!-- END generated: run -->

More text.

<!-- BEGIN generated: plots -->
<!-- END generated: plots -->
"""


def test_sections_are_replaced_and_prose_kept():
    text = datasheet.replace_sections(PROSE, {"run": "new run", "plots": "new plots"})
    assert "old run" not in text
    assert "<!-- BEGIN generated: run -->\n\nnew run\n\n<!-- END generated: run -->" in text
    assert text.startswith("# Title\n\nHand-written text.\n")
    assert "More text." in text and "new plots" in text
    assert datasheet.replace_sections(text, {"run": "new run", "plots": "new plots"}) == text


@pytest.mark.parametrize("text, message", [
    (PROSE.replace("<!-- END generated: plots -->\n", ""), "no end marker"),
    (PROSE.replace("<!-- BEGIN generated: plots -->\n<!-- END generated: plots -->\n", ""),
     "no generated section plots"),
    (PROSE.replace("END generated: run", "END generated: plots"), "is followed by"),
    (PROSE + "<!-- BEGIN generated: run -->\n<!-- END generated: run -->\n", "appears twice"),
])
def test_broken_markers_fail(text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.replace_sections(text, {"run": "new run", "plots": "new plots"})


def test_numbers():
    assert datasheet.number(-0.9777900867) == "-0.9778"
    assert datasheet.number(6.22262e-08) == "6.22e-8"
    assert datasheet.number(17549.68) == "17550"
    assert datasheet.number(0) == "0"


def test_every_row_of_the_specification_has_a_line():
    config = datasheet.load_configuration(ROOT / "signoff" / "plevo.toml")
    assert {spec["name"] for spec in config["spec"]} == set(datasheet.ROWS)


def test_lef_size_and_pins():
    size, pins = datasheet.read_lef(CASES / "datasheet_macro.lef")
    assert size == (300.0, 250.0)
    by_name = {pin.name: pin for pin in pins}
    assert list(by_name) == ["inp", "outn", "vdd", "rsel"]
    assert by_name["outn"].direction == "output"
    assert by_name["outn"].layers == ["Metal3", "Metal4"]
    assert by_name["outn"].box == (296.0, 101.0, 300.0, 105.0)
    assert datasheet.pin_edge(by_name["inp"].box, size) == "left"
    assert datasheet.pin_edge(by_name["outn"].box, size) == "right"
    assert datasheet.pin_edge(by_name["vdd"].box, size) == "top"
    assert datasheet.pin_edge(by_name["rsel"].box, size) == "inside"


@pytest.mark.parametrize("edit, message", [
    (("SIZE 300.000 BY 250.000 ;", ""), "no SIZE"),
    (("RECT -2.000 40.000 -1.000 42.000 ;", "RECT -2.000 40.000 ;"), "unreadable line"),
    (("        RECT 150.000 120.000 151.000 121.000 ;\n", ""), "pin rsel has no RECT"),
    (("  END rsel\n", ""), "pin rsel has no END"),
])
def test_garbled_lef_fails(tmp_path, edit, message):
    text = (CASES / "datasheet_macro.lef").read_text()
    assert edit[0] in text
    path = tmp_path / "garbled.lef"
    path.write_text(text.replace(*edit))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_lef(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_lef(tmp_path / "plevo.lef")


PAIR_CORNERS = ["tt", "ss_cold", "ss_hot"]


def pair_runs(tmp_path, values=None, channel_items=None):
    """Return the channel's and the pair's runs from the pair cases, the pair's read from a run folder."""
    folder = tmp_path / "plevo_iq"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_pair_report.json", folder / "report.json")
    (folder / "spec" / "values.csv").write_text(values or (CASES / "datasheet_pair_values.csv").read_text())
    pair = datasheet.load_run(folder)

    names = [name for name in datasheet.PAIR_SECTION if name not in datasheet.PAIR_ROWS]
    items = [{"name": name, "status": "pass", "text": "within the limit"} for name in names]
    report = {"name": "plevo", "verdict": "PASS", "inputs": {}, "figures": {},
              "checks": {"spec": {"items": items if channel_items is None else channel_items, "notes": []}}}
    config = datasheet.load_configuration(ROOT / "signoff" / "plevo.toml")
    channel = datasheet.Run(tmp_path / "plevo", config, report, pair.values, "2026-12-20")
    return channel, pair


def test_every_row_of_the_pair_configuration_has_a_line():
    config = datasheet.load_configuration(ROOT / "signoff" / "plevo_iq.toml")
    assert {spec["name"] for spec in config["spec"]} == set(datasheet.PAIR_ROWS)
    assert set(datasheet.PAIR_SECTION) <= set(datasheet.ROWS) | set(datasheet.PAIR_ROWS)
    assert not set(datasheet.PAIR_ROWS) & set(datasheet.ROWS)


def test_pair_lef_size_and_pins():
    size, pins = datasheet.read_lef(CASES / "datasheet_pair.lef", "plevo_iq")
    assert size == (272.0, 424.0)
    by_name = {pin.name: pin for pin in pins}
    assert len(by_name) == 14
    for name in ("inp_i", "inn_i", "inp_q", "inn_q", "iref_i", "iref_q", "vdd", "vss"):
        assert datasheet.pin_edge(by_name[name].box, size) == "left", name
    for name in ("outp_i", "outn_i", "outp_q", "outn_q", "rsel", "vcmref"):
        assert datasheet.pin_edge(by_name[name].box, size) == "right", name
    assert by_name["rsel"].layers == ["Metal2"] and by_name["vcmref"].layers == ["Metal5"]
    centre = [(pin.box[1] + pin.box[3]) / 2 for pin in (by_name["rsel"], by_name["vcmref"])]
    assert centre == pytest.approx([212.0, 212.0])


def test_lef_of_another_macro_fails():
    with pytest.raises(DatasheetError, match=r"\['plevo'\], not plevo_iq"):
        datasheet.read_lef(CASES / "datasheet_macro.lef", "plevo_iq")


def test_sample_intervals():
    values = datasheet.read_values(CASES / "datasheet_pair_values.csv")
    spec = {"name": "iq_phase_high", "figure": "iq.phase_high", "corners": PAIR_CORNERS, "samples": 30,
            "statistic": "3sigma", "min": -1, "max": 1, "unit": "deg"}
    intervals = datasheet.sample_intervals(spec, values)
    assert intervals == [("tt", -0.612, 0.588), ("ss_cold", -0.655, 0.629), ("ss_hot", -0.701, 0.673)]
    assert datasheet.summarise_row(spec, values, CORNERS) == (-0.701, None, 0.673)


def test_interval_with_one_edge_fails():
    values = datasheet.read_values(CASES / "datasheet_pair_values.csv")
    values["iq_gain_low"] = values["iq_gain_low"][1:]
    spec = {"name": "iq_gain_low", "corners": PAIR_CORNERS, "samples": 30, "statistic": "3sigma"}
    with pytest.raises(DatasheetError, match="iq_gain_low has 1 values at 'tt, 3sigma of 30 samples'"):
        datasheet.sample_intervals(spec, values)


def test_interval_at_an_unlisted_corner_fails():
    values = datasheet.read_values(CASES / "datasheet_pair_values.csv")
    spec = {"name": "iq_gain_low", "corners": ["tt", "ss_cold"], "samples": 30, "statistic": "3sigma"}
    with pytest.raises(DatasheetError, match="'ss_hot, 3sigma of 30 samples'"):
        datasheet.sample_intervals(spec, values)


def test_pair_section(tmp_path):
    channel, pair = pair_runs(tmp_path)
    text = datasheet.pair_section(channel, pair, CASES / "datasheet_pair.lef", "abc1234", False)
    assert text.startswith("The macro plevo_iq is 272 um wide and 424 um high (115328 um2). DRC: no violation. "
                           "LVS: 144 devices and 14 ports match. LEF: ")
    assert "| rsel | input | Metal2 | 271.50 | 212.00 | right |" in text
    assert "| vss | inout | Metal5 | 0.50 | 212.00 | left |" in text

    lines = {}
    for line in text.splitlines():
        if line.startswith("| iq_"):
            lines.setdefault(line.split(" | ")[0][2:], line)
    assert list(lines) == list(datasheet.PAIR_SECTION)
    assert lines["iq_phase_high"].startswith(
        "| iq_phase_high | I less Q transimpedance phase | high range, 1 MHz, mismatch, 30 samples at tt, ss_cold "
        "and ss_hot, mean and 3 sigma | -0.701 | - | 0.673 | deg | -1 to 1 |")
    assert lines["iq_phase_high"].endswith("| plevo on commit abc1234 | met |")
    assert "| 8.43e-7 |" in lines["iq_phase_drawn"]
    assert lines["iq_phase_drawn"].endswith("| extracted plevo_iq | plevo_iq on commit abc1234 | met |")
    assert lines["iq_isolation_high"].startswith(
        "| iq_isolation_high | Change of the Q output while I is overloaded | "
        "high range, 4 uA DC into Q, 96 uA pulse into I | 0.087 | 0.121 | 0.157 |")

    # one line per corner of each mismatch row, with its mean and 3 sigma
    assert "| iq_phase_high | ss_hot | -0.014 | 0.687 | -0.701 to 0.673 | deg | -1 to 1 |" in text
    assert "| iq_gain_high | tt | -0.0012 | 0.04 | -0.0412 to 0.0388 | dB | -0.1 to 0.1 |" in text
    assert text.count("| iq_gain_low | ") == 1 + len(PAIR_CORNERS)


def test_pair_section_marks_a_draft_and_a_missed_row(tmp_path):
    names = [name for name in datasheet.PAIR_SECTION if name not in datasheet.PAIR_ROWS]
    items = [{"name": name, "status": "fail" if name == "iq_gain_low" else "pass", "text": ""} for name in names]
    channel, pair = pair_runs(tmp_path, channel_items=items)
    text = datasheet.pair_section(channel, pair, CASES / "datasheet_pair.lef", "abc1234", True)
    line = next(line for line in text.splitlines() if line.startswith("| iq_gain_low |"))
    assert line.endswith("| plevo on commit abc1234, draft | not met |")


def test_pair_section_without_a_row_fails(tmp_path):
    values = "".join(line for line in (CASES / "datasheet_pair_values.csv").read_text().splitlines(True)
                     if not line.startswith("iq_isolation_high,"))
    channel, pair = pair_runs(tmp_path, values=values)
    with pytest.raises(DatasheetError, match="row iq_isolation_high has no value at tt"):
        datasheet.pair_section(channel, pair, CASES / "datasheet_pair.lef", "abc1234", False)


def test_pair_section_without_a_status_fails(tmp_path):
    items = [{"name": "iq_gain_high", "status": "pass", "text": ""}]
    channel, pair = pair_runs(tmp_path, channel_items=items)
    with pytest.raises(DatasheetError, match="no item for row iq_gain_low"):
        datasheet.pair_section(channel, pair, CASES / "datasheet_pair.lef", "abc1234", False)


def test_pair_run_without_a_spec_check_fails(tmp_path):
    channel, pair = pair_runs(tmp_path)
    del pair.report["checks"]["spec"]
    with pytest.raises(DatasheetError, match=r"plevo_iq/report.json: no spec check"):
        datasheet.pair_section(channel, pair, CASES / "datasheet_pair.lef", "abc1234", False)


def test_pair_section_without_its_lef_fails(tmp_path):
    channel, pair = pair_runs(tmp_path)
    with pytest.raises(DatasheetError, match="plevo_iq.lef: no such file"):
        datasheet.pair_section(channel, pair, tmp_path / "plevo_iq.lef", "abc1234", False)


def test_missing_pair_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="holds no finished sign-off run"):
        datasheet.load_run(tmp_path / "plevo_iq")


def test_pair_row_is_left_out_of_the_electrical_table(tmp_path, monkeypatch):
    channel, _ = pair_runs(tmp_path)
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    values.update(channel.values)
    specs = [{"name": "bw_high", "figure": "ac.bw_high", "min": 2.0, "unit": "MHz"},
             {"name": "iq_isolation_high", "figure": "iq_isolation.q_disturbance_high", "max": 1.0, "unit": "%"}]
    config = dict(channel.config, spec=specs)
    report = {"checks": {"spec": {"items": [{"name": "bw_high", "status": "pass"}]}}}
    monkeypatch.setattr(datasheet, "ROWS", {name: datasheet.ROWS[name] for name in ("bw_high", "iq_isolation_high")})
    text = datasheet.electrical_section(datasheet.Run(tmp_path, config, report, values, "2026-12-20"))
    assert "| bw_high |" in text
    assert "iq_isolation_high" not in text


def test_run_section_names_every_run(tmp_path):
    channel, pair = pair_runs(tmp_path)
    text = datasheet.run_section([channel, channel, channel, pair], "abc1234", [])
    assert text.startswith("The tables and plots of this datasheet come from the sign-off runs of the configurations "
                           "plevo (written on 2026-12-20, verdict SIGNOFF PASS), plevo (written")
    assert f"and plevo_iq (written on {pair.date}, verdict SIGNOFF PASS), on commit abc1234." in text


def test_pair_options_reach_the_generator(monkeypatch):
    calls = []
    monkeypatch.setattr(datasheet, "generate", lambda *arguments: calls.append(arguments))
    datasheet.main([])
    datasheet.main(["--pair", "runs/pair", "--pair-lef", "pair.lef"])
    assert calls[0][4:6] == (ROOT / "build/signoff/plevo_iq", ROOT / "build/layout/plevo_iq.lef")
    assert calls[1][4:6] == (Path("runs/pair"), Path("pair.lef"))


OVERLOAD_CORNERS = ["tt", "ff_hot"]


def section_run(folder, config, names, statuses=None):
    """Return a channel run of a case folder whose report passes each named row, unless statuses says otherwise."""
    statuses = statuses or {}
    items = [{"name": name, "status": statuses.get(name, "pass"), "text": ""} for name in names]
    report = {"name": "plevo", "verdict": "PASS", "inputs": {}, "figures": {},
              "checks": {"spec": {"items": items, "notes": []}}}
    values = datasheet.read_values(folder / "spec" / "values.csv")
    return datasheet.Run(folder, config, report, values, "2026-12-20")


def overload_run(folder=CASES / "datasheet_overload", statuses=None):
    """Return a channel run of the overload case, at tt and ff_hot only."""
    config = datasheet.load_configuration(ROOT / "signoff" / "plevo.toml")
    config["corner"] = [corner for corner in config["corner"] if corner["name"] in OVERLOAD_CORNERS]
    return section_run(folder, config, datasheet.OVERLOAD_SECTION, statuses)


def overload_copy(tmp_path):
    """Copy the overload case into a run folder that a test may spoil."""
    folder = tmp_path / "plevo"
    shutil.copytree(CASES / "datasheet_overload", folder)
    return folder


def test_every_overload_row_is_in_the_overload_section():
    config = datasheet.load_configuration(ROOT / "signoff" / "plevo.toml")
    overload = {spec["name"] for spec in config["spec"] if spec["name"].startswith("overload_")}
    assert overload == set(datasheet.OVERLOAD_SECTION)
    assert set(datasheet.OVERLOAD_SECTION) <= set(datasheet.ROWS)


def test_overload_section():
    text = datasheet.overload_section(overload_run())
    assert "| high | 50 kOhm | 0.8 Vpp | 8 | 30 | 30 at tt | 3.75 |" in text
    assert "| low | 5 kOhm | 0.8 Vpp | 80 | 300 | 240 at ff_hot | 3.00 |" in text
    assert "clip_high_ua and clip_low_ua of the clip bench at tt and ff_hot." in text
    assert ("| overload_hold_low | Least output over the output at full scale | low range, 80 to 640 uA DC input | "
            "0.95 | 0.98 | 0.98 | V/V | at least 0.9 | extracted leaves | met |") in text
    assert "| overload_recover_high | Recovery to within 4 mV of the final output | " in text
    assert "| 0.56 | 0.57 | 0.57 | us | at most 2 |" in text
    assert "| Output at twice the clipping current, DC (V) | 1.6 (1.6 to 1.7) | 0.8 (0.65 to 0.8) |" in text
    assert "| Recovery after the 5 us pulse (us) | 0.6 (0.5 to 0.6) | 0.32 (0.21 to 0.32) |" in text

    # the rows keep the section's order
    names = [line.split(" | ")[0][2:] for line in text.splitlines() if line.startswith("| overload_")]
    assert names == list(datasheet.OVERLOAD_SECTION)


def test_overload_section_marks_a_missed_row():
    text = datasheet.overload_section(overload_run(statuses={"overload_hold_low": "fail"}))
    line = next(line for line in text.splitlines() if line.startswith("| overload_hold_low |"))
    assert line.endswith("| not met |")


def test_overload_rows_are_left_out_of_the_electrical_table(tmp_path, monkeypatch):
    run = overload_run()
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    values.update(run.values)
    specs = [{"name": "bw_high", "figure": "ac.bw_high", "min": 2.0, "unit": "MHz"},
             {"name": "overload_hold_high", "figure": "clip.hold_high", "min": 0.9, "unit": "V/V"}]
    config = dict(run.config, spec=specs, corner=[{"name": name} for name in CORNERS])
    report = {"checks": {"spec": {"items": [{"name": "bw_high", "status": "pass"}]}}}
    monkeypatch.setattr(datasheet, "ROWS", {name: datasheet.ROWS[name] for name in ("bw_high", "overload_hold_high")})
    text = datasheet.electrical_section(datasheet.Run(tmp_path, config, report, values, "2026-12-20"))
    assert "| bw_high |" in text
    assert "overload_hold_high" not in text


def test_overload_section_without_a_figure_fails(tmp_path):
    folder = overload_copy(tmp_path)
    log = folder / "spec" / "clip" / "ff_hot" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("recovery_low")))
    with pytest.raises(DatasheetError, match="ff_hot: recovery_low_us not printed"):
        datasheet.overload_section(overload_run(folder))


def test_overload_row_missing_a_corner_fails(tmp_path):
    folder = overload_copy(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("overload_vce_low,ff_hot")))
    with pytest.raises(DatasheetError, match="row overload_vce_low has no value at ff_hot"):
        datasheet.overload_section(overload_run(folder))


def test_sweep_is_read():
    current, output = datasheet.read_sweep(CASES / "datasheet_overload" / "spec" / "clip" / "tt" / "clip_low.txt")
    assert len(current) == 21
    assert current[-1] == pytest.approx(800e-6)
    assert output[2] == pytest.approx(0.4)
    assert output[-1] == pytest.approx(0.8)


def test_overload_plot(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "PLOTS", [plot for plot in datasheet.PLOTS if plot[0] == "overload.png"])
    images, text = datasheet.make_plots(overload_run(), "abc1234", False, "plots")
    assert list(images) == ["overload.png"]
    assert images["overload.png"].startswith(b"\x89PNG")
    assert text.startswith("![Differential output over a DC sweep of the input current in each range at tt, ff_hot, "
                           "the span from full scale to 8 times full scale shaded (clip bench)](plots/overload.png)")
    assert text.endswith("from the plevo run on commit abc1234.*")


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "clip_low.txt: no such file"),
    (lambda path: path.write_text(path.read_text().replace("4.000000e-05", "4.0e-05 x", 1)), "unreadable line"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[:1])), "fewer than two rows"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[1:])), "does not rise from zero"),
])
def test_spoilt_sweep_fails(tmp_path, spoil, message):
    folder = overload_copy(tmp_path)
    spoil(folder / "spec" / "clip" / "ff_hot" / "clip_low.txt")
    with pytest.raises(DatasheetError, match=message):
        datasheet.overload_plot(overload_run(folder), "test")


def test_supply_row_at_its_own_setting_has_a_typical_value():
    spec = {"name": "idd_quiescent", "figure": "supply.idd", "at": {"vdd": 1.8}, "max": 0.35, "unit": "mA"}
    values = {"idd_quiescent": [datasheet.Value(f"{corner} vdd=1.8", value, "mA", "extracted")
                                for corner, value in zip(CORNERS, (0.171, 0.173, 0.166, 0.178, 0.170))]}
    assert datasheet.summarise_row(spec, values, CORNERS) == (0.166, 0.171, 0.178)
    assert datasheet.corner_condition(spec) == "every corner at vdd 1.8 V"

    # two settings at tt give no single typical value
    spec["at"] = {"vdd": [1.62, 1.98]}
    values = {"idd_quiescent": [datasheet.Value(f"{corner} vdd={vdd}", 0.17, "mA", "extracted")
                                for corner in CORNERS for vdd in (1.62, 1.98)]}
    assert datasheet.summarise_row(spec, values, CORNERS)[1] is None


POWERDOWN_CORNERS = ["tt", "ff_hot"]

# the power-down rows as the case's values give them, each with its own bench
POWERDOWN_SPECS = [
    {"name": "pd_idd", "figure": "powerdown.pd_idd", "max": 1, "unit": "uA"},
    {"name": "pd_input_current", "figure": "powerdown.pd_input_current", "max": 20, "unit": "nA"},
    {"name": "pd_vcmref_current", "figure": "powerdown.pd_vcmref_current", "max": 20, "unit": "nA"},
    {"name": "wake_settle_high", "figure": "wake.err_high", "max": 1.0, "unit": "%"},
    {"name": "wake_settle_low", "figure": "wake.err_low", "max": 1.0, "unit": "%"},
    {"name": "wake_settle_toggled", "figure": "wake.err_toggled", "max": 1.0, "unit": "%"},
    {"name": "wake_vce", "figure": "wake.vce_max", "max": 1.5, "unit": "V"},
    {"name": "iq_wake_settle_i", "figure": "iq_wake.err_i", "max": 1.0, "unit": "%"},
    {"name": "iq_wake_settle_q", "figure": "iq_wake.err_q", "max": 1.0, "unit": "%"},
    {"name": "iq_wake_vce", "figure": "iq_wake.vce_max", "max": 1.5, "unit": "V"},
    {"name": "model_wake_high", "figure": "model_wake.wake_t1_delta_high", "min": -2, "max": 2, "unit": "us"},
    {"name": "model_wake_low", "figure": "model_wake.wake_t1_delta_low", "min": -2, "max": 2, "unit": "us"},
]


def powerdown_run(folder=CASES / "datasheet_powerdown", statuses=None,
                  benches=("powerdown", "wake", "iq_wake", "model_wake")):
    """Return a channel run of the power-down case, at tt and ff_hot, on the extracted leaves."""
    channel = datasheet.load_configuration(ROOT / "signoff" / "plevo.toml")
    corners = [corner for corner in channel["corner"] if corner["name"] in POWERDOWN_CORNERS]
    config = dict(channel, corner=corners, spec=POWERDOWN_SPECS, bench=[{"name": name} for name in benches])
    return section_run(folder, config, [spec["name"] for spec in POWERDOWN_SPECS], statuses)


def powerdown_copy(tmp_path):
    """Copy the power-down case into a run folder that a test may spoil."""
    folder = tmp_path / "plevo"
    shutil.copytree(CASES / "datasheet_powerdown", folder)
    return folder


def test_every_powerdown_row_is_in_the_powerdown_section():
    config = datasheet.load_configuration(ROOT / "signoff" / "plevo.toml")
    names = {spec["name"] for spec in config["spec"]}
    assert set(datasheet.POWERDOWN_SECTION) <= names
    assert set(datasheet.POWERDOWN_SECTION) <= set(datasheet.ROWS)
    assert {spec["name"] for spec in POWERDOWN_SPECS} == set(datasheet.POWERDOWN_SECTION)
    assert not set(datasheet.POWERDOWN_SECTION) & (set(datasheet.PAIR_SECTION) | set(datasheet.OVERLOAD_SECTION))


def test_powerdown_section():
    print("writing the power-down section of the case at tt and ff_hot", flush=True)
    text = datasheet.powerdown_section(powerdown_run())

    # currents asleep and wake-up figures at each corner
    assert "| Corner | Supply current (nA) | Larger input-pin current (nA) | vcmref current (nA) |" in text
    assert "| tt | 0.0195 | 0.0054 | 0.0108 |" in text
    assert "| ff_hot | 4.2 | 1.2 | 2.4 |" in text
    assert "These are pd_idd, pd_input_current and pd_vcmref_current of the powerdown bench at tt and ff_hot." in text
    assert "| tt | 0.26 | 0.35 | 1.18 | 4.00e-8 | 8.00e-9 | 4.00e-8 |" in text
    assert "| ff_hot | 0.23 | 0.31 | 1.12 | 1.00e-8 | 2.00e-9 | 1.00e-8 |" in text
    assert ("These are t_settle_high, t_settle_low, t_settle_toggled, err_high, err_low and err_toggled of the wake "
            "bench at tt and ff_hot.") in text

    # the rows in the section's order, the model's against the transistors
    lines = {line.split(" | ")[0][2:]: line for line in text.splitlines()
             if line.startswith("| ") and line.split(" | ")[0][2:] in datasheet.POWERDOWN_SECTION}
    assert list(lines) == list(datasheet.POWERDOWN_SECTION)
    assert lines["pd_idd"] == ("| pd_idd | Supply current with en low | settled, the reference's current source "
                               "included | 1.95e-5 | 1.95e-5 | 0.0042 | uA | at most 1 | extracted leaves | met |")
    assert lines["model_wake_low"].endswith(
        "| -0.005 | -0.005 | 0.01 | us | -2 to 2 | model less extracted leaves | met |")


def test_powerdown_section_marks_a_missed_row():
    text = datasheet.powerdown_section(powerdown_run(statuses={"wake_vce": "fail"}))
    line = next(line for line in text.splitlines() if line.startswith("| wake_vce |"))
    assert line.endswith("| not met |")


def test_powerdown_rows_are_left_out_of_the_electrical_table(tmp_path, monkeypatch):
    run = powerdown_run()
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    values.update(run.values)
    specs = [{"name": "bw_high", "figure": "ac.bw_high", "min": 2.0, "unit": "MHz"}, POWERDOWN_SPECS[0]]
    config = dict(run.config, spec=specs, corner=[{"name": name} for name in CORNERS])
    report = {"checks": {"spec": {"items": [{"name": "bw_high", "status": "pass"}]}}}
    monkeypatch.setattr(datasheet, "ROWS", {name: datasheet.ROWS[name] for name in ("bw_high", "pd_idd")})
    text = datasheet.electrical_section(datasheet.Run(tmp_path, config, report, values, "2026-12-20"))
    assert "| bw_high |" in text
    assert "pd_idd" not in text


@pytest.mark.parametrize("benches, message", [
    (("wake", "iq_wake", "model_wake"), "no bench named powerdown, so the power-down section"),
    (("powerdown", "wake", "model_wake"), "no bench named iq_wake, so row iq_wake_settle_i"),
])
def test_powerdown_section_without_a_bench_fails(benches, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.powerdown_section(powerdown_run(benches=benches))


def test_powerdown_section_without_a_figure_fails(tmp_path):
    folder = powerdown_copy(tmp_path)
    log = folder / "spec" / "wake" / "ff_hot" / "post.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("t_settle_low")))
    with pytest.raises(DatasheetError, match="ff_hot: t_settle_low not printed"):
        datasheet.powerdown_section(powerdown_run(folder))


def test_powerdown_section_without_a_corner_folder_fails(tmp_path):
    folder = powerdown_copy(tmp_path)
    shutil.rmtree(folder / "spec" / "powerdown" / "tt")
    with pytest.raises(DatasheetError, match="powerdown: no tt folder"):
        datasheet.powerdown_section(powerdown_run(folder))


def test_powerdown_row_missing_a_corner_fails(tmp_path):
    folder = powerdown_copy(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("model_wake_high,ff_hot")))
    with pytest.raises(DatasheetError, match="row model_wake_high has no value at ff_hot"):
        datasheet.powerdown_section(powerdown_run(folder))


def test_wake_plot(monkeypatch):
    # The captions name the clip bench's corners, and this case holds no clip run, so give it one corner.
    monkeypatch.setattr(datasheet, "PLOTS", [plot for plot in datasheet.PLOTS if plot[0] == "wake.png"])
    monkeypatch.setattr(datasheet, "corner_folders", lambda folder, config: [folder / "tt"])
    print("plotting the wake-up of the case at tt", flush=True)
    images, text = datasheet.make_plots(powerdown_run(), "abc1234", False, "plots")
    assert list(images) == ["wake.png"]
    assert images["wake.png"].startswith(b"\x89PNG")
    assert text.startswith("![Wake-up with a 4 uA DC input at tt, in each range and once with rsel raised 1 us after "
                           "en rises (wake bench)](plots/wake.png)")


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "wake.txt: no such file"),
    (lambda path: path.write_text("\n".join(line.rsplit("  ", 1)[0] for line in path.read_text().splitlines())),
     "14 columns, expected 15"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[:3])), "no time from -0.5 to 3"),
])
def test_spoilt_wake_run_fails(tmp_path, spoil, message):
    folder = powerdown_copy(tmp_path)
    spoil(folder / "spec" / "wake" / "tt" / "wake.txt")
    with pytest.raises(DatasheetError, match=message):
        datasheet.wake_plot(powerdown_run(folder), "test")
