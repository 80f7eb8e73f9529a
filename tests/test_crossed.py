"""Tests of the crossed-corner record's reading of signoff's output."""

import tomllib
from pathlib import Path

from plevo_meas.crossed import CORNERS, PARTS, parse

ROOT = Path(__file__).resolve().parent.parent

OUTPUT = """\
supply x_ss_cold_hv: supply_amps=-0.00035325, idd=0.35325
toggle x_ff_hot_sp: ngspice: Error: Transient op failed, timestep too small; see run.log
startup x_ss_cold_hv: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.02401e-05, timestep = 1.25e-18
ac x_ss_cold_hv vdd=1.98: zt_high_err=0.75765, bw_high=3.1745
ac tt: zt_high_err=0.0
row idd, met on the schematic: 0.3532496 mA (at most 1.2) at x_ss_cold_hv
row settle_up, not measured: 1 of 6 runs gave no value: at x_ff_hot_sp
Not a sign-off. Schematic of plevo_bias, plevo_cmfb, plevo_feedback; runs in build/crossed/spec
"""


def test_parse_splits_figures_rows_and_failed_runs():
    figures, rows, failed = parse(OUTPUT, ["supply", "toggle", "ac"], ["x_ss_cold_hv", "x_ff_hot_sp"])
    assert figures == [OUTPUT.splitlines()[index] for index in (0, 1, 3)]
    assert failed == [OUTPUT.splitlines()[1]]
    assert [row.split(",")[0] for row in rows] == ["row idd", "row settle_up"]


def test_parse_takes_an_error_with_equals_signs_as_a_failed_run():
    figures, rows, failed = parse(OUTPUT, ["startup"], ["x_ss_cold_hv"])
    assert failed == [OUTPUT.splitlines()[2]]


def test_parse_ignores_other_corners_and_benches():
    figures, rows, failed = parse(OUTPUT, ["supply"], ["x_ff_hot_sp"])
    assert figures == [] and failed == []
    assert len(rows) == 2


def test_each_part_includes_the_crossed_corners_and_names_benches_of_its_configuration():
    for part in PARTS:
        with open(ROOT / part.configuration, "rb") as handle:
            included = tomllib.load(handle)["include"]
        assert CORNERS in included
        benches = set()
        for name in included:
            with open(ROOT / name, "rb") as handle:
                benches |= {bench["name"] for bench in tomllib.load(handle).get("bench", [])}
        assert set(part.benches) <= benches, part.name
