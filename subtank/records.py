"""Records for the design review, written into doc/records/ by make targets.

Each record runs signoff's bench command, keeps the figures that it printed,
and writes a short Markdown page that names the command, the date and whether
the figures come from the schematic.
"""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
SUMMARY = re.compile(r"^(\w+) (\w+)(?: mismatch)?: (.*)$")


class RecordError(Exception):
    """A run that gave no figure to record."""


def number(text):
    """A printed figure: a float, or (lowest, highest) where a run printed it more than once."""
    if ".." in text:
        low, high = text.split("..")
        return float(low), float(high)
    return float(text)


def simulate(config, benches, corners, out, folder="build/records", options=(), complete=True):
    """Run signoff sim into FOLDER/OUT and return ({(bench, corner): {figure: value}}, command, output).

    A bench and corner that printed no figure is an error, unless complete is false.
    """
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--out", f"{folder}/{out}", *options]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    figures = {}
    for line in output.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match[1] in benches and match[2] in corners:
            pairs = dict(re.findall(r"(\w+)=([-+0-9.eE]+)(?:\(sigma [^)]*\))?(?=,|$)", match[3]))
            if pairs:
                figures[(match[1], match[2])] = {name: number(value) for name, value in pairs.items()}
    missing = [(bench, corner) for bench in benches for corner in corners if (bench, corner) not in figures]
    if missing and complete:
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
        f"Command: `{command}` (schematic with the extracted IF chain, tt). The first transient of the deck, 0.7 us at a 2 ps maximum step, was timed by ngspice's `rusage`.",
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
        f"Command: `{command}` (schematic with the extracted IF chain, tt).",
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


# CORNER CROSSINGS

class Limit:
    """A bound on one figure, from a row of the specification or from a design aim."""

    def __init__(self, source, low=None, high=None, strict=False):
        self.source, self.low, self.high, self.strict = source, low, high, strict

    def text(self):
        if self.low is not None and self.high is not None:
            bound = f"{self.low:g} to {self.high:g}"
        elif self.low is not None:
            bound = f"{'above' if self.strict else 'at least'} {self.low:g}"
        else:
            bound = f"{'below' if self.strict else 'at most'} {self.high:g}"
        return f"{bound} ({self.source})"

    def judge(self, value):
        """Return (held, worst value). A figure printed more than once is judged on its worst end."""
        if value is None:
            return False, None
        values = list(value) if isinstance(value, tuple) else [value]
        if any(math.isnan(each) for each in values):
            return False, math.nan
        low, high = min(values), max(values)
        above = self.low is None or (low > self.low if self.strict else low >= self.low)
        below = self.high is None or (high < self.high if self.strict else high <= self.high)
        if not above:
            return False, low
        if not below:
            return False, high
        if self.low is None:
            return True, high
        if self.high is None:
            return True, low
        return True, low if low - self.low < self.high - high else high


def mark_unread(figures, output):
    """Enter a figure that a run printed but that could not be read (nan, inf) as nan."""
    for line in output.splitlines():
        match = SUMMARY.match(line.strip())
        if match and (match[1], match[2]) in figures:
            for name in re.findall(r"(\w+)=", match[3]):
                figures[(match[1], match[2])].setdefault(name, math.nan)


def show(value):
    if value is None:
        return "not printed"
    if isinstance(value, float) and math.isnan(value):
        return "unreadable"
    if isinstance(value, tuple):
        return f"{min(value):.4g}..{max(value):.4g}"
    return f"{value:.4g}"


def crossing_table(bench, figures, crossings, limits):
    """Markdown table of one bench at every crossing, and a line for each figure that missed or is absent."""
    names = []
    for crossing in crossings:
        names += [name for name in figures.get((bench, crossing), {}) if name not in names]
    names += [key.split(".", 1)[1] for key in limits if key.startswith(f"{bench}.") and key.split(".", 1)[1] not in names]

    lines = ["| Figure | Limit | " + " | ".join(crossings) + " |", "|---" * (len(crossings) + 2) + "|"]
    misses = []
    for name in names:
        limit = limits.get(f"{bench}.{name}")
        cells = []
        for crossing in crossings:
            value = figures.get((bench, crossing), {}).get(name)
            if limit is None:
                cells.append(show(value))
                if value is None or show(value) == "unreadable":
                    misses.append(f"{bench}.{name} at {crossing}: {show(value)}")
                continue
            held, worst = limit.judge(value)
            cells.append(f"{show(value)} ({'held' if held else 'missed'})")
            if not held:
                found = show(value) if worst is None or math.isnan(worst) else f"{worst:.4g}"
                misses.append(f"{bench}.{name} at {crossing}: {found}, limit {limit.text()}")
        lines.append(f"| {name} | {limit.text() if limit else ''} | " + " | ".join(cells) + " |")
    return lines, misses


def record_crossings():
    """Shortest bench of each block, and the gain benches, at the corner crossings that the three locked corners leave out."""
    benches = {
        "bias": ["bias_start"],
        "lna": ["lna_ac"],
        "mixer and detector": ["if_block"],
        "ifchain": ["servo", "offset"],
    }
    receiver = ["rf_ch1", "rf_ch2"]
    limits = {
        "bias_start.start_us": Limit("row bias_start", high=2),
        "lna_ac.rej1_db": Limit("row rejection_ch1", low=30),
        "lna_ac.rej2_db": Limit("row rejection_ch2", low=30),
        "if_block.lo_residue_diff_mv": Limit("aim", high=5, strict=True),
        "if_block.headroom_mv": Limit("aim", low=0, strict=True),
        "servo.hp_corner_khz": Limit("row servo_corner", low=200, high=1000),
        "servo.phase_margin_deg": Limit("row servo_stability", low=60),
        "offset.offset_mv": Limit("row if_offset", high=2),
        "rf_ch1.gain_db": Limit("design aim, 1.5 dB above row gain_ch1", low=46.5),
        "rf_ch2.gain_db": Limit("design aim, 1.5 dB above row gain_ch2", low=46.5),
        "rf_ch1.rejection_db": Limit("row rejection_ch1", low=30),
        "rf_ch2.rejection_db": Limit("row rejection_ch2", low=30),
    }

    config = "bench/crossings/subtank.toml"
    corners = tomllib.loads((ROOT / config).read_text())["corner"]
    crossings = [corner["name"] for corner in corners]
    names = [bench for group in benches.values() for bench in group]
    # The gain benches hold the extracted IF chain, as in the rows, and take about a quarter of an hour
    # of CPU each, so they run beside the block benches
    # lna_ac has rows with mismatch samples at tt and ss_cold, which the crossings leave out; offset keeps
    # its samples, as in its row
    nominal = [name for name in names if name == "lna_ac"]
    sampled = [name for name in names if name != "lna_ac"]
    with ThreadPoolExecutor(3) as pool:
        blocks = pool.submit(simulate, config, sampled, crossings, "record", folder="build/crossings",
                             options=["-j", "2", "--schematic"])
        ac = pool.submit(simulate, config, nominal, crossings, "ac", folder="build/crossings",
                         options=["-j", "1", "--schematic", "--samples", "0"])
        gains = pool.submit(simulate, config, receiver, crossings, "rf", folder="build/crossings",
                            options=["-j", "10"])
        figures, command, output = blocks.result()
        ac_figures, ac_command, ac_output = ac.result()
        gain_figures, gain_command, gain_output = gains.result()
    figures.update(ac_figures)
    figures.update(gain_figures)
    output += "\n" + ac_output + "\n" + gain_output

    mark_unread(figures, output)

    lines = [
        "We ran the shortest testbench of each block once at the crossings of the corner ranges that the "
        "three locked corners leave out, and then the gain and rejection benches of both channels. The "
        "block figures come from the schematic netlists, the gain figures from the schematic with the "
        "extracted IF chain, as in the rows. They are not a sign-off and were run outside CI.",
        "",
        f"Commands: `{command}`, `{ac_command}` and `{gain_command}`.",
        "",
        "| Crossing | Process | VDD (V) | Temperature (C) | Resistors | Capacitors | HBT |",
        "|---|---|---|---|---|---|---|",
        *(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
          f"{corner.get('res', '')} | {corner.get('cap', '')} | {corner.get('hbt', '')} |" for corner in corners),
        "",
        "A range (low..high) is a figure that a run printed more than once, such as the 30 mismatch "
        "samples of offset or the normal and fast modes of servo. Its worse end is judged against the limit.",
    ]
    misses = []
    for block, group in [*benches.items(), ("receiver", receiver)]:
        for bench in group:
            table, missed = crossing_table(bench, figures, crossings, limits)
            lines += ["", f"## {block}: {bench}", "", *table]
            misses += missed

    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["No figure missed its limit at any crossing."]
    write("crossings", "Corner crossings", lines)
    return not misses


# OPERATING RANGE MAP

REJECTION_ROW = 30
REJECTION_AIM = 31.5


def rank_points(figures, points, bench="lna_ac", figure="rej1_db"):
    """(value, point) pairs by FIGURE, lowest first, and the points that gave no single readable value."""
    ranked, silent = [], []
    for point in points:
        value = figures.get((bench, point), {}).get(figure)
        if isinstance(value, float) and math.isfinite(value):
            ranked.append((value, point))
        else:
            silent.append(point)
    ranked.sort(key=lambda pair: pair[0])
    return ranked, silent


def count_below(ranked, bound):
    return sum(value < bound for value, _ in ranked)


def point_text(corner):
    passives = corner.get("res", "typical")
    return f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, {passives} passives"


def record_map(config="bench/map/subtank.toml"):
    """Channel 1 rejection of lna_ac at every combination of process, supply, temperature and passives."""
    corners = tomllib.loads((ROOT / config).read_text())["corner"]
    names = [corner["name"] for corner in corners]
    figures, command, output = simulate(config, ["lna_ac"], names, "record", folder="build/map",
                                        options=["--schematic", "-j", "6", "--samples", "0"], complete=False)
    mark_unread(figures, output)
    ranked, silent = rank_points(figures, names)
    if not ranked:
        raise RecordError(f"no point printed rej1_db from '{command}':\n{output[-2000:]}")

    def cell(name, figure, digits):
        value = figures.get(("lna_ac", name), {}).get(figure)
        return f"{value:.{digits}f}" if isinstance(value, float) and math.isfinite(value) else show(value)

    rows = [f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {corner.get('res', 'typical')}"
            f" | {cell(corner['name'], 'rej1_db', 2)} | {cell(corner['name'], 'rej1_loss_db', 2)}"
            f" | {cell(corner['name'], 'g1_db', 2)} | {cell(corner['name'], 'tank1_offset_khz', 0)} |" for corner in corners]
    by_name = {corner["name"]: corner for corner in corners}
    worst = [f"| {rank} | {point_text(by_name[name])} | {value:.2f} | {cell(name, 'g1_db', 2)} | {cell(name, 'tank1_offset_khz', 0)} |"
             for rank, (value, name) in enumerate(ranked[:5], 1)]

    lines = [
        "We ran the .ac testbench lna_ac (the bias, both LNA channels with their FBARs, and the mixer) on the"
        " schematic netlists at every combination of process (ss, tt, ff), supply (1.08 and 1.32 V), temperature"
        " (0 and 70 C) and the kit's resistor, capacitor and HBT corners, taken together (wcs, typical, bcs)."
        f" Each of the {len(names)} points is a corner of `{config}`. rej1_db is the gain from the RF pin to"
        " the mixer gate at 2.41 GHz less that at 2.47 GHz with channel 1 selected, rej1_loss_db what of the"
        " rejection at TANK1 is lost on the way to the mixer gate, g1_db the gain at 2.41 GHz and"
        " tank1_offset_khz the tank's loaded peak less 2.41 GHz. The map is not a sign-off and was run outside CI.",
        "",
        f"Command: `{command}`.",
        "",
        "| Point | Process | VDD (V) | Temperature (C) | Passives | rej1_db (dB) | rej1_loss_db (dB) | g1_db (dB) | tank1_offset_khz (kHz) |",
        "|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"{count_below(ranked, REJECTION_ROW)} of {len(names)} points are under {REJECTION_ROW} dB (row rejection_ch1),"
        f" and {count_below(ranked, REJECTION_AIM)} are under the design aim of {REJECTION_AIM} dB.",
        "",
        "## Worst points",
        "",
        "| Rank | Point | rej1_db (dB) | g1_db (dB) | tank1_offset_khz (kHz) |",
        "|---|---|---|---|---|",
        *worst,
        "",
        "## Points without a figure",
        "",
    ]
    lines += ([f"- {name} ({point_text(by_name[name])}): rej1_db {show(figures.get(('lna_ac', name), {}).get('rej1_db'))}"
               for name in silent] if silent else ["Every point printed rej1_db."])
    write("map", "Channel 1 rejection over the operating range", lines)
    if silent:
        raise RecordError(f"no rej1_db at {', '.join(silent)} from '{command}'")
    return True


def record_bias():
    """gm and current of each transconductor that a constant-gm loop biases, at the three corners."""
    corners = ["tt", "ss_cold", "ff_hot"]
    figures, command, _ = simulate("signoff/subtank.toml", ["lna_ac"], corners, "bias", options=["--samples", "0"])
    devices = [("LNA input device (XM1)", "gm_lna_ms", "id_lna_ua"), ("LNA cascode (XM2)", "gm_casc_ms", "id_lna_ua"),
               ("mixer transconductor (xgm)", "gm_mix_ms", "id_mix_ua")]
    typical = figures[("lna_ac", "tt")]
    rows, spreads = [], []
    for label, gm, current in devices:
        cells = []
        for corner in corners:
            row = figures[("lna_ac", corner)]
            spread = 100 * (row[gm] / typical[gm] - 1)
            spreads.append(abs(spread))
            cells.append(f"{row[gm]:.3f} ({spread:+.1f} %), {row[current]:.1f} uA")
        rows.append(f"| {label} | " + " | ".join(cells) + " |")
    held = max(spreads) <= 10
    write("bias", "Transconductance of the RF devices over corners", [
        f"Command: `{command}`. The figures come from the schematic netlists, at the operating point of lna_ac"
        " (channel 1 selected, the mixer at the on state of LOP).",
        "",
        "| Device | tt: gm (mS), current | ss_cold | ff_hot |",
        "|---|---|---|---|",
        *rows,
        "",
        f"The largest gm spread from tt is {max(spreads):.1f} %, against the aim of 10 %: {'within' if held else 'over'}.",
    ])
    return held


def record_mixer():
    """Mixer and IF chain with the LO running: conversion gain, LO residue, switch headroom and transconductor bias."""
    corners = ["tt", "ss_cold", "ff_hot"]
    figures, command, _ = simulate("signoff/subtank.toml", ["if_block"], corners, "record", folder="build/mixer")
    typical = figures[("if_block", "tt")]
    rows = []
    for corner in corners:
        row = figures[("if_block", corner)]
        spread = 100 * (row["gm_mix_ms"] / typical["gm_mix_ms"] - 1)
        rows.append(f"| {corner} | {row['conv_gain_db']:.2f} | {row['lo_residue_diff_mv']:.2f} | {row['headroom_mv']:.0f}"
                    f" | {row['gm_mix_ms']:.3f} ({spread:+.1f} %) | {row['id_mix_ua']:.1f} |")
    held = all(figures[("if_block", corner)]["headroom_mv"] > 0 and figures[("if_block", corner)]["lo_residue_diff_mv"] < 5
               for corner in corners)
    write("mixer", "Mixer conversion gain, LO residue and headroom", [
        f"Command: `{command}`. The figures come from the schematic netlists with estimated wire loads, and from the"
        " IF chain's extraction, which the configuration names.",
        "",
        "| Corner | Conversion gain, MIXIN to detector input (dB) | LO residue across the first IF pair (mV) | Headroom (mV) | gm of xgm (mS) | Current of xgm (uA) |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        "Headroom is VGS less the saturation voltage of the bias loop's replica switch, which sits at an on switch's"
        " current density, less the larger average load drop over the last 300 ns. gm and current of xgm are read at"
        " an operating point with both LO pins high.",
        f"Every corner has positive headroom and an LO residue under 5 mV: {'yes' if held else 'no'}.",
    ])
    return held


# CI RECORD

CPU_LINE = re.compile(r"ngspice CPU time: ([0-9.]+) s")
POINTS_LINE = re.compile(r"Transient timepoints\s*=\s*(\d+)")
ELAPSED_LINE = re.compile(r"Total elapsed time \(seconds\)\s*=\s*([0-9.]+)")


def run_cost(folder):
    """CPU seconds, time points and wall seconds of one run folder, summed over its ngspice logs.

    Each deck reports its CPU time last (bench/cpu_time.sh) and ngspice's rusage counts are
    cumulative, so the last report of each log holds the whole run. Returns None for a folder
    whose logs report no CPU time.
    """
    cpu = points = wall = 0.0
    found = False
    for log in sorted(folder.glob("*.log")):
        text = log.read_text(errors="replace")
        times = CPU_LINE.findall(text)
        if not times:
            continue
        found = True
        cpu += float(times[-1])
        counts = POINTS_LINE.findall(text)
        points += int(counts[-1]) if counts else 0
        elapsed = ELAPSED_LINE.findall(text)
        wall += float(elapsed[-1]) if elapsed else 0.0
    return (cpu, int(points), wall) if found else None


def ci_costs(spec):
    """{(bench, run): (cpu_s, points, wall_s)} of every run under SPEC, and the runs without a CPU report."""
    costs, silent = {}, []
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        cost = run_cost(folder)
        if cost is None:
            silent.append(f"{folder.parent.name} {folder.name}")
        else:
            costs[(folder.parent.name, folder.name)] = cost
    if not costs:
        raise RecordError(f"no run under {spec} reports its CPU time")
    return costs, silent


def read_ci_run(path):
    """The key = value lines that .ci/run writes at its end."""
    try:
        fields = dict(line.split("=", 1) for line in path.read_text().split() if "=" in line)
        return {"seconds": int(fields["seconds"]), "revision": fields["revision"], "date": fields["date"],
                "status": int(fields["status"])}
    except FileNotFoundError:
        raise RecordError(f"{path} does not exist: run .ci/run first") from None
    except (KeyError, ValueError) as error:
        raise RecordError(f"{path} is not a record of .ci/run: {error}") from None


BUDGET_S = 90 * 60


def record_ci():
    """Wall time of the last .ci/run in this tree, and its five costliest runs by CPU time."""
    run = read_ci_run(ROOT / "build" / "ci" / "run.txt")
    costs, silent = ci_costs(ROOT / "build" / "signoff" / "subtank" / "spec")
    longest = sorted(costs.items(), key=lambda item: item[1][0], reverse=True)[:5]
    total = sum(cost[0] for cost in costs.values())
    rows = [f"| {bench} | {name} | {cpu / 60:.1f} | {points:,} | {wall / 60:.1f} |"
            for (bench, name), (cpu, points, wall) in longest]
    write("ci", "CI time", [
        "`.ci/run` builds the control block for co-simulation, draws and extracts the IF chain, runs the unit tests and"
        " then `make signoff`: the IF chain's own configuration (DRC, LVS, extraction, its row and its layout fault,"
        " under a minute), then the receiver's configuration over every locked row at the three corners, and its"
        " planted faults. `make signoff` gives the receiver's configuration one job a core, and signoff starts the runs"
        " in the order of the rows, so the long tank benches of the locked rows start first.",
        "",
        "The benches with RF through a tank use trapezoidal integration at a 2 ps (gain and rejection) or 3 ps (eyes)"
        " maximum step, which is never coarsened, and their LO is a behavioural source, which sets no breakpoints"
        " (design note on the LO breakpoints). Their stimulus is cut instead:",
        "",
        "- burst runs the analog top from its receive operating point (bits from 0.7 us, 3.21 us in all) at every corner,"
        " and wakeup the whole circuit with its logic from the enable pin (bits after READY, 4.51 us in all) at tt alone."
        " Both end 10 ns after their last bit centre.",
        "- rf_ch1 and rf_ch2 run two 0.7 us transients each, one with each channel's tone, and the model bench one 0.7 us"
        " transient of channel 1 on the analog top. Each starts the selected resonator in its steady state for the tone"
        " and lets the LO swell over 100 ns, so the 300 ns gain window waits only for the servo (design note on the"
        " resonator start).",
        "- The start-up and channel-change benches with the logic (startup, change) carry no RF and run at a 1 ns step;"
        " the LNA start-up and channel-change benches (lna_start, lna_change) read only low-passed DC levels and run at"
        " 100 ps.",
        "- The noise, ber and model benches take the mixer's conversion gain from a transient of the mixer and IF chain"
        " alone, which needs no tank; their .ac and .noise runs take seconds.",
        "",
        f"From the `.ci/run` of revision {run['revision']} on {run['date']}, which exited with status {run['status']}"
        f" after {run['seconds'] / 60:.1f} minutes ({run['seconds']} s) on {os.cpu_count()} cores,"
        f" {'within' if run['seconds'] <= BUDGET_S else 'over'} the CI budget of {BUDGET_S // 60} minutes.",
        "The figures below are read from the run folders of its `signoff run`: each deck reports its own CPU time"
        " (bench/cpu_time.sh) and ngspice's time points and elapsed time.",
        "",
        "| Bench | Run | CPU (min) | Time points | Wall (min) |",
        "|---|---|---|---|---|",
        *rows,
        "",
        f"CPU time of all {len(costs)} runs that report it: {total / 60:.0f} minutes.",
        "Runs that report no CPU time (command benches, decks without the report, or runs stopped at their time-out): "
        + (", ".join(silent) if silent else "none") + ".",
    ])
    return run["status"] == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=["step", "tank", "crossings", "map", "mixer", "bias", "ci"])
    args = parser.parse_args(argv)
    try:
        held = {"step": record_step, "tank": record_tank, "crossings": record_crossings, "map": record_map,
                "mixer": record_mixer, "bias": record_bias, "ci": record_ci}[args.record]()
    except (RecordError, OSError, KeyError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0 if held is not False else 1


if __name__ == "__main__":
    sys.exit(main())
