"""Record of the short benches at the crossed corners, outside CI."""

import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from plevo_meas.records import write_record
from plevo_meas.wrdata import MeasurementError

CORNERS = "benches/crossed_corners.toml"
CORES = 6


@dataclass
class Part:
    """One configuration at the crossings: what it holds, its benches and where its rows come from."""
    name: str
    configuration: str
    out: str
    benches: list
    sources: tuple
    about: str


# each block's shortest benches: the bias by its supply current and start-up, the input stage by its
# tail headroom and noise, the second stage and the CMFB by their loops, the feedback network and its
# switch by the transimpedance and the range toggle, the input clamp by the clip bench, the model, and
# the I/Q pair by its shared range pin and reference; then the drawn macro and the drawn pair, each
# extracted whole, by the benches of their own configurations
PARTS = [
    Part("channel", "benches/crossed.toml", "build/signoff/plevo.crossed",
         ["supply", "headroom", "noise", "ac", "loop", "toggle", "startup", "clip", "psrr", "model", "iq_toggle",
          "iq_isolation"],
         ("signoff/plevo.limits.toml", "signoff/plevo.toml"),
         "The channel's short benches, from the channel's configuration, on the five leaves extracted from "
         "their layouts."),
    Part("macro", "benches/crossed_macro.toml", "build/signoff/plevo_macro.crossed",
         ["supply", "noise", "ac", "loop", "toggle"],
         ("signoff/plevo_macro.limits.toml", "signoff/plevo_macro.toml"),
         "The drawn macro's benches, from the macro's configuration, on the macro extracted whole."),
    Part("pair", "benches/crossed_iq.toml", "build/signoff/plevo_iq.crossed", ["iq"],
         ("signoff/plevo_iq.toml",),
         "The drawn pair's bench, from the pair's configuration, on the pair extracted whole."),
]
NOT_RUN = ("Not run: the channel's func (the 20 kHz tone, which no block needs beyond the ac bench), and its "
           "mc, offset and iq (Monte Carlo, whose corners the specification and the pair's rows fix; without "
           "mismatch the pair's two channels are equal, and the drawn pair's iq bench below reads its wiring).")

FIGURES = re.compile(r"^(\w+) (\S+)( vdd=[\d.]+)?: (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")
VALUES = re.compile(r"^\w+=[^,\s]+(, \w+=[^,\s]+)*$")


def crossings(root):
    """Return the corners that the crossed configurations add, as dictionaries."""
    with open(root / CORNERS, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise MeasurementError(f"{CORNERS} names no crossed corner")
    return corners


def narrower_rows(root, sources):
    """Return the rows whose own corners or conditions are narrower than every corner, with those conditions."""
    rows = {}
    for name in sources:
        with open(root / name, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if "corners" in row or "at" in row:
                    where = ", ".join(row.get("corners", []))
                    at = ", ".join(f"{key}={value}" for key, value in row.get("at", {}).items())
                    rows[row["name"]] = " at ".join(part for part in (where, at) if part)
    return rows


def fallbacks(root, out):
    """Return the run logs in which ngspice fell back to a transient operating point."""
    found = []
    for log in sorted((root / out / "spec").glob("*/*/*.log")):
        if "Transient op started" in log.read_text(errors="replace"):
            found.append(str(log.relative_to(root)))
    return found


def parse(output, benches, corners):
    """Split signoff's output into figure lines, row lines and failed runs."""
    figures, rows, failed = [], [], []
    for line in output.splitlines():
        match = FIGURES.match(line)
        if match and match.group(1) in benches and match.group(2) in corners:
            figures.append(line)
            if not VALUES.match(match.group(4)):
                failed.append(line)
            continue
        if ROW.match(line):
            rows.append(line)
    return figures, rows, failed


def run_part(root, part, names):
    """Run one configuration's benches at the crossings; return its record lines and its problems."""
    print(f"crossed: {part.name}: running {' '.join(part.benches)} at {','.join(names)}", flush=True)
    result = subprocess.run(["signoff", "sim", part.configuration, *part.benches, "--corner", ",".join(names),
                             "--out", part.out, "-j", str(CORES)], cwd=root, capture_output=True, text=True)
    figures, rows, failed = parse(result.stdout, part.benches, names)
    lines = [f"{part.name.capitalize()} ({part.configuration})", "", part.about, "",
             f"Benches: {' '.join(part.benches)}.", ""]
    if not figures:
        problem = (f"{part.name}: signoff sim printed no figure (exit {result.returncode}): "
                   f"{result.stdout.strip()} {result.stderr.strip()}")
        return lines + [problem], [problem]
    narrower = narrower_rows(root, part.sources)
    unmet = [line for line in rows if not ROW.match(line).group(2).startswith("met")]
    missed = [line for line in unmet if ROW.match(line).group(1) not in narrower]
    lines += ["Figures as each bench printed them:"]
    lines += [f"  {line}" for line in figures]
    lines += ["", "Rows as signoff judged them at these corners:"]
    lines += [f"  {line}" for line in rows]
    judged = {ROW.match(line).group(1) for line in rows}
    lines += ["", "Rows above that the specification or the configuration holds only at narrower",
              "conditions; here they ran at every crossing for information, and a miss among them is no failure:"]
    lines += [f"  {name}: {where}" for name, where in sorted(narrower.items()) if name in judged] or ["  none"]
    found = fallbacks(root, part.out)
    lines += ["", "Runs whose operating point fell back to ngspice's transient one:"]
    lines += [f"  {log}" for log in found] or ["  none"]
    problems = [f"{part.name}: no figures from {line}" for line in failed]
    problems += [f"{part.name}: missed: {line}" for line in missed]
    if result.returncode != 0 and not unmet and not failed:
        problems.append(f"{part.name}: signoff sim exited with {result.returncode} and no row or run explains it")
    return lines, problems


def crossed_record(root):
    corners = crossings(root)
    names = [corner["name"] for corner in corners]
    lines = ["Every block's short benches at the crossings that the specification's ranges allow beyond the",
             "five locked corners, from three configurations that add these corners to the channel's, the",
             "macro's and the pair's.", "",
             "    corner  process   vdd  temp  res  cap  hbt"]
    for corner in corners:
        lines.append(f"{corner['name']:>14}  {corner['process']:>5}  {corner['vdd']:>4}  {corner['temp']:>4}"
                     f"  {corner['res']}  {corner['cap']}  {corner['hbt']}")
    lines += ["", NOT_RUN]
    problems = []
    for part in PARTS:
        part_lines, part_problems = run_part(root, part, names)
        lines += ["", ""] + part_lines
        problems += part_problems
    if problems:
        raise MeasurementError("; ".join(problems), lines)
    return lines


def main():
    root = Path.cwd()
    command = "python3 -m plevo_meas.crossed (make crossed)"
    try:
        lines = crossed_record(root)
    except MeasurementError as error:
        message, *rest = error.args
        write_record(root, "crossed", rest[0] if rest else [], message, command)
        print(f"crossed: {message}", file=sys.stderr)
        return 1
    write_record(root, "crossed", lines, None, command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
