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
