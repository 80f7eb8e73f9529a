"""Tests of the flat channel's loop break."""

import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from plevo_meas.loop_macro import (BROKEN, break_loops, broken_subcircuit, channel_cells, flat_channel, loop_deck,
                                   read_subcircuits)
from plevo_meas.wrdata import MeasurementError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "loop_macro"
CHANNEL_TEXT = (ROOT / "spice" / "plevo.spice").read_text()
LEAVES = ["plevo_bias", "plevo_input_stage", "plevo_second_stage", "plevo_cmfb", "plevo_feedback"]

# the second stage's terminals on each output, as (device, terminal) of the flat case
MOVED = {
    "drivep": {("x9", 0), ("x10", 2), ("x13", 0), ("x16", 0), ("x35", 0)},
    "driven": {("x11", 0), ("x12", 2), ("x14", 2), ("x18", 1), ("x36", 2)},
}

# devices that keep a terminal on an output: sense resistors and capacitors, Rf, Cf and parasitics
KEPT = {
    "outp": {"x19", "x20", "x28", "x30", "cw0", "cw1", "cw2"},
    "outn": {"x21", "x22", "x31", "x33", "cw2", "cw3"},
}


def broken(name):
    """Return the ports and devices of a case after the loop break."""
    ports, devices = flat_channel(channel_cells((CASES / name).read_text(), CHANNEL_TEXT))
    break_loops(devices)
    return ports, devices


def test_flat_case_moves_known_terminals():
    print("loop_macro test: breaking the flat case")
    _, devices = broken("flat.spice")
    on = {drive: {(device.name, index) for device in devices for index, node in enumerate(device.nodes) if node == drive}
          for drive in MOVED}
    assert on == MOVED


def test_flat_case_keeps_other_devices_on_the_outputs():
    _, devices = broken("flat.spice")
    for output, names in KEPT.items():
        assert {device.name for device in devices if output in device.nodes} == names


def test_hierarchy_flattens_to_the_flat_answer():
    print("loop_macro test: flattening the leaves through the channel's plevo")
    flat_ports, flat_devices = broken("flat.spice")
    ports, devices = broken("hierarchy.spice")
    assert ports == flat_ports
    assert Counter((device.model, tuple(device.nodes)) for device in devices) == \
        Counter((device.model, tuple(device.nodes)) for device in flat_devices)


def test_missing_miller_capacitor_fails():
    with pytest.raises(MeasurementError, match="Miller capacitor plate found on outp but not on outn"):
        broken("no_miller_outn.spice")


def test_missing_class_on_both_sides_fails():
    text = "\n".join(line for line in (CASES / "flat.spice").read_text().splitlines()
                     if not line.startswith(("X13 ", "X14 ", "X35 ", "X36 ")))
    _, devices = flat_channel(channel_cells(text, CHANNEL_TEXT))
    with pytest.raises(MeasurementError, match="no sink drain on outp or outn"):
        break_loops(devices)


def test_missing_leaf_fails():
    text = (CASES / "hierarchy.spice").read_text().replace(".subckt plevo_cmfb", ".subckt other_cmfb")
    with pytest.raises(MeasurementError, match="no subcircuit plevo_cmfb"):
        flat_channel(channel_cells(text, CHANNEL_TEXT))


def is_leaf_instance(line):
    tokens = line.split()
    return bool(tokens) and tokens[-1] in LEAVES


def test_deck_keeps_the_loop_bench_around_one_channel():
    print("loop_macro test: writing the deck from the loop bench")
    ports, devices = broken("flat.spice")
    bench = (ROOT / "benches" / "loop.sp").read_text()
    deck = loop_deck(bench, LEAVES, "/tmp/header.spice", broken_subcircuit(ports, devices), ports)
    lines = deck.splitlines()
    assert lines[1] == ".include /tmp/header.spice"
    instance = f"xchannel inp inn outp outn rsel en iref vcmref vdd 0 drivep driven {BROKEN}"
    assert lines.count(instance) == 1
    assert not any(is_leaf_instance(line) for line in lines)

    # the bench follows the subcircuit unchanged but for the one instance, which comes before the probes
    body = lines[lines.index(f".ends {BROKEN}") + 1 :]
    assert [line for line in body if line != instance] == \
        [line for line in bench.splitlines()[1:] if not is_leaf_instance(line)]
    assert body.index(instance) < next(index for index, line in enumerate(body) if line.startswith("vprobep"))


def test_broken_subcircuit_reads_back():
    ports, devices = broken("flat.spice")
    cells = read_subcircuits(broken_subcircuit(ports, devices))
    assert cells[BROKEN][0] == ports + ["drivep", "driven"]
    assert len(cells[BROKEN][1]) == len(devices)


def run_command(tmp_path, case, header):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(CASES / case))
    return subprocess.run([sys.executable, "-m", "plevo_meas.loop_macro"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_fails_on_a_missing_class(tmp_path):
    print("loop_macro test: running the command on the case with no Miller capacitor on outn")
    result = run_command(tmp_path, "no_miller_outn.spice", tmp_path / "header.spice")
    assert result.returncode != 0
    assert "loop_macro: Miller capacitor plate found on outp but not on outn" in result.stderr
    assert not (tmp_path / "loop_macro.sp").exists()


def test_command_fails_when_the_simulation_fails(tmp_path):
    print("loop_macro test: running the command with no device models")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.8 vcmref=1.1 rsrc=20k csrc=1p cload=2p rpin=1k\n")
    result = run_command(tmp_path, "flat.spice", header)
    assert result.returncode != 0
    assert "loop_macro:" in result.stderr
    assert (tmp_path / "loop_macro.sp").exists()
