"""Pin order of the top cells' xschem symbols."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"no .subckt {name} in {path}")


@pytest.mark.parametrize("cell", ["plevo", "plevo_iq"])
def test_symbol_pins_follow_the_subcircuit(tmp_path, cell):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    assert rcfile.exists(), f"no xschemrc at {rcfile}"

    # netlist a schematic that places the symbol with each pin labelled by its port name
    shutil.copy(ROOT / f"xschem/{cell}.sym", tmp_path)
    shutil.copy(ROOT / f"tests/cases/{cell}_symbol.sch", tmp_path)
    (tmp_path / ".xschem").mkdir()
    environment = dict(os.environ, HOME=str(tmp_path), PDK="ihp-sg13g2")
    print(f"test_symbol: netlisting tests/cases/{cell}_symbol.sch", flush=True)
    # xschem's exit code counts warnings here, so the netlist itself is what is judged
    run = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
         "-o", str(tmp_path), "-N", "symbol.spice", f"{cell}_symbol.sch"],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120,
    )
    output = tmp_path / "symbol.spice"
    assert output.exists(), f"xschem wrote no netlist:\n{run.stdout}\n{run.stderr}"

    # the instance's nets, in the symbol's pin order, must be the subcircuit's ports
    instance = [line.split() for line in output.read_text().splitlines() if line.lower().startswith("x1 ")]
    assert len(instance) == 1, f"the netlist holds no instance x1 of the symbol:\n{run.stdout}\n{run.stderr}"
    assert instance[0][-1] == cell
    assert instance[0][1:-1] == subckt_ports(ROOT / f"spice/{cell}.spice", cell)
