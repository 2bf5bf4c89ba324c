"""Records for the design review, written into doc/records/ by make targets.

Each record runs signoff's bench command, keeps the figures that it printed,
and writes a short Markdown page that names the command, the date and whether
the figures come from the schematic.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
SUMMARY = re.compile(r"^(\w+) (\w+)(?: mismatch)?: (.*)$")


class RecordError(Exception):
    """A run that gave no figure to record."""


def simulate(config, benches, corners, out):
    """Run signoff sim into build/records/OUT and return ({(bench, corner): {figure: value}}, command, output)."""
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--out", f"build/records/{out}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    figures = {}
    for line in output.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match[1] in benches and match[2] in corners:
            pairs = dict(re.findall(r"(\w+)=([-+0-9.eE]+)(?=,|$)", match[3]))
            if pairs:
                figures[(match[1], match[2])] = {name: float(value) for name, value in pairs.items()}
    missing = [(bench, corner) for bench in benches for corner in corners if (bench, corner) not in figures]
    if missing:
        raise RecordError(f"no figures for {missing} from '{' '.join(command)}':\n{output[-2000:]}")
    return figures, " ".join(command), output


def write(name, title, lines, target=None):
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / f"{name}.md"
    stamp = datetime.date.today().isoformat()
    path.write_text(f"# {title}\n\nWritten by `make record-{target or name}` on {stamp}. Generated file: rerun the target to renew it.\n\n"
                    + "\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


# RECORDS

def record_cost(figures, command):
    """Cost per time point of the first whole-chain deck, from ngspice's own resource report."""
    log = ROOT / "build" / "records" / "step" / "spec" / "rf_ch1" / "tt" / "run.log"
    text = log.read_text(errors="replace")
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.]+)", text)
    iterations = re.search(r"Transient iterations\s*=\s*(\d+)", text)
    if not (points and seconds and iterations):
        raise RecordError(f"{log} has no resource report")
    count, time = int(points[1]), float(seconds[1])
    write("cost", "Cost per time point", [
        f"Command: `{command}` (schematic netlists, tt). The first transient of the deck, 1 us at a 2 ps maximum step, was timed by ngspice's `rusage`.",
        "",
        "| Time points | Newton iterations | Analysis time (s) | Per point (ms) |",
        "|---|---|---|---|",
        f"| {count} | {int(iterations[1])} | {time:.1f} | {1e3 * time / count:.3f} |",
        "",
        f"Gain in that run: {figures[('rf_ch1', 'tt')].get('gain_db', float('nan')):.2f} dB.",
        f"Load average of the machine when the record was written: {os.getloadavg()[0]:.1f} on {os.cpu_count()} cores;"
        " other runs sharing the cores lengthen the time per point.",
    ], target="step")


def record_step():
    """rf_ch1 at its 2 ps step against 1 ps, and the cost per point of the 2 ps run."""
    figures, command, _ = simulate("signoff/subtank.toml", ["rf_ch1", "rf_ch1_fine"], ["tt"], "step")
    record_cost(figures, command)
    coarse, fine = figures[("rf_ch1", "tt")], figures[("rf_ch1_fine", "tt")]
    rows = [f"| {name} | {coarse[name]:.3f} | {fine[name]:.3f} | {coarse[name] - fine[name]:+.3f} |"
            for name in ("gain_db", "gain_other_db", "rejection_db") if name in coarse and name in fine]
    verdict = abs(coarse["gain_db"] - fine["gain_db"]) <= 0.2
    write("step", "Step halving on rf_ch1", [
        f"Command: `{command}` (schematic netlists, tt).",
        "",
        "| Figure | 2 ps | 1 ps | Difference |",
        "|---|---|---|---|",
        *rows,
        "",
        f"The gains agree within 0.2 dB: {'yes' if verdict else 'no'}.",
    ])
    return verdict


def record_tank():
    """Capacitance that the LNA puts on its tank at the two extreme corners."""
    figures, command, _ = simulate("signoff/subtank.toml", ["tank_ac"], ["ss_cold", "ff_hot"], "tank")
    slow, fast = figures[("tank_ac", "ss_cold")]["tank_cap_ff"], figures[("tank_ac", "ff_hot")]["tank_cap_ff"]
    write("tank", "Corner-dependent tank capacitance", [
        f"Command: `{command}` (schematic netlists).",
        "",
        "| Corner | Capacitance on TANK (fF) |",
        "|---|---|",
        f"| ss_cold | {slow:.2f} |",
        f"| ff_hot | {fast:.2f} |",
        "",
        f"Difference: {abs(slow - fast):.2f} fF against a budget of 10 fF ({'within' if abs(slow - fast) <= 10 else 'over'}).",
    ])
    return abs(slow - fast) <= 10


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=["step", "tank"])
    args = parser.parse_args(argv)
    try:
        held = {"step": record_step, "tank": record_tank}[args.record]()
    except (RecordError, OSError, KeyError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0 if held is not False else 1


if __name__ == "__main__":
    sys.exit(main())
