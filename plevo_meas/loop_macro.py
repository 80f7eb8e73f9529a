"""Loop gain of a flat channel netlist."""

from dataclasses import dataclass
from pathlib import Path

from plevo_meas import loop
from plevo_meas.model import simulate
from plevo_meas.wrdata import MeasurementError, corner_files, run_folder, run_script

CHANNEL = "plevo"
BROKEN = "plevo_broken"
GROUND = "vss"

# each output with the gate that drives it and the node its driver moves to
SIDES = (("outp", "c1", "drivep"), ("outn", "c2", "driven"))

TWO_TERMINAL = {"c", "r", "l"}


@dataclass
class Device:
    """One element line: for a subcircuit call the model is its subcircuit, for R, C and L it is empty."""

    name: str
    nodes: list
    model: str
    rest: list

    def line(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), *self.rest])


def logical_lines(text):
    """Return the lines of a SPICE text in lower case, with continuations joined and comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation with no line to continue: {raw.strip()!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """Return the device of one element line."""
    tokens = line.split()
    name = tokens[0]
    if name[0] == "x":
        positional = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        if positional < 3:
            raise MeasurementError(f"{name}: a subcircuit call needs nodes and a model: {line!r}")
        return Device(name, tokens[1 : positional - 1], tokens[positional - 1], tokens[positional:])
    if name[0] in TWO_TERMINAL:
        if len(tokens) < 4:
            raise MeasurementError(f"{name}: two nodes and a value expected: {line!r}")
        return Device(name, tokens[1:3], "", tokens[3:])
    raise MeasurementError(f"{name}: element type '{name[0]}' is not handled: {line!r}")


def read_subcircuits(text):
    """Return the subcircuits of a netlist as {name: (ports, devices)}; lines outside them are ignored."""
    cells = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f".subckt {tokens[1]} starts inside {current}")
            if tokens[1] in cells:
                raise MeasurementError(f"subcircuit {tokens[1]} is defined twice")
            if any("=" in token for token in tokens[2:]):
                raise MeasurementError(f"subcircuit {tokens[1]} has parameters, which are not handled")
            current = tokens[1]
            cells[current] = (tokens[2:], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise MeasurementError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            if tokens[0].startswith("."):
                raise MeasurementError(f"{current}: '{line}' is not handled inside a subcircuit")
            cells[current][1].append(parse_device(line))
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return cells


def flatten(cells, name, nodes, path="", calls=()):
    """Return the kit devices of one instance of a subcircuit, with inner nets named path_net as Magic names them."""
    if name in calls:
        raise MeasurementError(f"subcircuit {name} calls itself")
    ports, devices = cells[name]
    if len(nodes) != len(ports):
        raise MeasurementError(f"{path or name}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
    outer = dict(zip(ports, nodes))

    def net(node):
        if node in outer:
            return outer[node]
        return f"{path}_{node}" if path and node != "0" else node

    flat = []
    for device in devices:
        connected = [net(node) for node in device.nodes]
        if device.name[0] == "x" and device.model in cells:
            inner = f"{path}_{device.name}" if path else device.name
            flat += flatten(cells, device.model, connected, inner, calls + (name,))
        elif device.name[0] == "x" and device.model.startswith(CHANNEL):
            raise MeasurementError(f"the netlist defines no subcircuit {device.model}")
        else:
            renamed = f"{device.name[0]}{path}_{device.name}" if path else device.name
            flat.append(Device(renamed, connected, device.model, list(device.rest)))
    return flat


def channel_cells(netlist_text, channel_text):
    """Return the netlist's subcircuits, taking the channel's definition from channel_text when the netlist has none."""
    cells = read_subcircuits(netlist_text)
    if CHANNEL not in cells:
        print(f"loop_macro: the netlist has no {CHANNEL}, so it is built from its leaves", flush=True)
        cells[CHANNEL] = read_subcircuits(channel_text)[CHANNEL]
    return cells


def flat_channel(cells):
    """Return the channel's ports and its devices, flattened down to the kit's."""
    ports, _ = cells[CHANNEL]
    devices = flatten(cells, CHANNEL, ports)
    taken = {node for device in devices for node in device.nodes} & {drive for _, _, drive in SIDES}
    if taken:
        raise MeasurementError(f"the channel already has a node {', '.join(sorted(taken))}")
    return ports, devices


def source_drain_on(devices, model, gate, output):
    """Return (device, terminal) for each source or drain on output of a MOS of this model whose gate is on gate."""
    return [(device, index) for device in devices if device.model == model and device.nodes[1] == gate
            for index in (0, 2) if device.nodes[index] == output]


def sink_drains(devices, output):
    """Return (device, terminal) for each NMOS drain on output whose source is on vss, whatever drives its gate."""
    return [(device, index) for device in devices if device.model == "sg13_hv_nmos"
            for index in (0, 2) if device.nodes[index] == output and device.nodes[2 - index] == GROUND]


def miller_plates(devices, output, gate):
    """Return (capacitor, terminal) for each MIM plate on output whose other plate reaches gate through an rppd."""
    behind_resistor = {node for device in devices if device.model == "rppd" and gate in device.nodes[:2]
                       for node in device.nodes[:2]} - {gate}
    return [(device, index) for device in devices if device.model == "cap_cmim"
            for index in (0, 1) if device.nodes[index] == output and device.nodes[1 - index] in behind_resistor]


def output_terminals(devices, output, gate):
    """Return the second stage's terminals on one output, by class."""
    return {
        "output PMOS drain": source_drain_on(devices, "sg13_hv_pmos", gate, output),
        "sink drain": sink_drains(devices, output),
        "Miller capacitor plate": miller_plates(devices, output, gate),
    }


def break_loops(devices):
    """Move the second stage's output terminals from outp and outn onto drivep and driven; fail if a class is missing."""
    found = {output: output_terminals(devices, output, gate) for output, gate, _ in SIDES}

    # check every class on both sides before moving any
    for terminal_class in found[SIDES[0][0]]:
        missing = [output for output, _, _ in SIDES if not found[output][terminal_class]]
        if len(missing) == len(SIDES):
            raise MeasurementError(f"no {terminal_class} on {' or '.join(output for output, _, _ in SIDES)}")
        if missing:
            present = [output for output, _, _ in SIDES if output not in missing]
            raise MeasurementError(f"{terminal_class} found on {present[0]} but not on {missing[0]}")

    # move them
    for output, _, drive in SIDES:
        for terminal_class, terminals in found[output].items():
            for device, index in terminals:
                device.nodes[index] = drive
            print(f"loop_macro: {len(terminals)} {terminal_class} terminals moved from {output} to {drive}", flush=True)
    return found


def broken_subcircuit(ports, devices):
    """Return the broken channel as one subcircuit, with the new driver nodes as extra ports."""
    drives = [drive for _, _, drive in SIDES]
    lines = [f".subckt {BROKEN} {' '.join(ports + drives)}"]
    lines += [device.line() for device in devices]
    lines.append(f".ends {BROKEN}")
    return "\n".join(lines) + "\n"


def loop_deck(bench_text, leaves, header, subcircuit, ports):
    """Return the loop bench with its leaf instances replaced by one instance of the broken channel."""
    nodes = ["0" if port == "vss" else port for port in ports] + [drive for _, _, drive in SIDES]
    instance = f"xchannel {' '.join(nodes)} {BROKEN}"

    # swap the leaf instances for one instance of the broken channel
    body = []
    replaced = []
    for line in bench_text.splitlines()[1:]:
        tokens = line.lower().split()
        if tokens and tokens[0].startswith("x") and tokens[-1] in leaves:
            if not replaced:
                body.append(instance)
            replaced.append(tokens[-1])
            continue
        body.append(line)
    if sorted(replaced) != sorted(leaves):
        raise MeasurementError(f"the loop bench instantiates {sorted(replaced)}, expected each of {sorted(leaves)} once")

    # put the title, the corner's header and the broken channel ahead of the bench
    head = ["Plevo loop gain of a flat channel", f".include {header}", "", subcircuit.rstrip("\n")]
    return "\n".join(head + body) + "\n"


def main():
    folder = run_folder()
    root = Path.cwd()
    header, netlist = corner_files()

    # flatten the channel and break both loops
    channel_text = (root / "spice" / "plevo.spice").read_text()
    leaves = [device.model for device in read_subcircuits(channel_text)[CHANNEL][1]]
    print(f"loop_macro: flattening {CHANNEL} from {netlist}", flush=True)
    ports, devices = flat_channel(channel_cells(Path(netlist).read_text(), channel_text))
    print(f"loop_macro: {len(devices)} devices", flush=True)
    break_loops(devices)

    # run the loop bench on it and measure as the bench's own post script does
    bench_text = (root / "benches" / "loop.sp").read_text()
    simulate(folder, "loop_macro", loop_deck(bench_text, leaves, header, broken_subcircuit(ports, devices), ports))
    loop.main()


if __name__ == "__main__":
    run_script("loop_macro", main)
