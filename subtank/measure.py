import argparse
import math
import os
import sys

import numpy as np

DC_LIMIT = 10e-3        # largest differential DC in a gain window, V
FINAL_WINDOW = 100e-9   # averaging time of the settled value, s


class MeasureError(Exception):
    """A waveform or an argument from which no figure can be taken."""


# READING

def read_columns(path, names, axis="time"):
    """Return the named columns of a wrdata file whose first line holds the vector names.

    The list of names must contain the axis ("time" or "frequency"), which has to
    increase from row to row.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} "
                           f"(its header is '{lines[0].strip()}')")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields "
                               f"where the header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric: "
                               f"'{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        number = int(np.argmax(~np.all(np.isfinite(data), axis=1))) + 2
        raise MeasureError(f"{path} line {number} holds NaN or infinity")

    step = np.diff(data[:, header.index(axis)])
    if np.any(step <= 0):
        number = int(np.argmax(step <= 0)) + 3
        raise MeasureError(f"{path}: {axis} does not increase at line {number}")

    return {name: data[:, header.index(name)] for name in names}


def last_window(time, values, window, what):
    """Cut the last `window` seconds, with a sample interpolated at its start."""
    if window <= 0:
        raise MeasureError(f"window of {window} s for {what} is not positive")
    start = time[-1] - window
    if start < time[0] - 1e-9 * window:
        raise MeasureError(f"window of {window * 1e9:.6g} ns is longer than the "
                           f"{(time[-1] - time[0]) * 1e9:.6g} ns of {what}")
    start = max(start, time[0])
    inside = time > start
    window_time = np.concatenate(([start], time[inside]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside]))
    return window_time, window_values


# EQUATIONS

def mean(time, values):
    """Time average over non-uniform samples."""
    return np.trapezoid(values, time) / (time[-1] - time[0])


def amplitude(time, values, frequency):
    """Fourier amplitude at one frequency: 2 |integral of x(t) exp(-j w t) dt| / T."""
    omega = 2 * math.pi * frequency
    integral = np.trapezoid(values * np.exp(-1j * omega * time), time)
    return 2 * abs(integral) / (time[-1] - time[0])


def settle_time(time, values, start, final, band):
    """Time from `start` to the last instant that `values` lies outside final +/- band |final|."""
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"enable time {start} s lies outside the data "
                           f"({time[0]} s to {time[-1]} s)")
    limit = band * abs(final)
    after = np.flatnonzero(time >= start)
    outside = after[np.abs(values[after] - final) > limit]
    if outside.size == 0:
        return 0.0

    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"the signal is still outside the band at the end of the data "
                           f"({time[-1]} s), so it has not settled")

    # The band edge is crossed between the last sample outside and the next one.
    edge = final + math.copysign(limit, values[last] - final)
    share = (edge - values[last]) / (values[last + 1] - values[last])
    return time[last] + share * (time[last + 1] - time[last]) - start


def fall_time(time, values, start, level, name):
    """Time from `start` to the last fall of a logic signal through `level`."""
    after = time >= start
    if not np.any(values[after] > level):
        raise MeasureError(f"{name} never rises above {level:.4g} V after the enable pin")
    if values[-1] > level:
        raise MeasureError(f"{name} is still high at the end of the data ({time[-1]} s)")

    last = np.flatnonzero(after & (values > level))[-1]
    share = (level - values[last]) / (values[last + 1] - values[last])
    return time[last] + share * (time[last + 1] - time[last]) - start


# MODES

def rf_run(path, tone, args):
    """Gain from the pin at `tone` to the IF, IF amplitude and DC of one run."""
    columns = read_columns(path, ("time", "pin", "ifd"))
    time, pin = last_window(columns["time"], columns["pin"], args.window, path)
    _, detector = last_window(columns["time"], columns["ifd"], args.window, path)

    offset = mean(time, detector)
    if abs(offset) > DC_LIMIT:
        raise MeasureError(f"{path}: differential DC of {offset * 1e3:.3f} mV in the "
                           f"window exceeds {DC_LIMIT * 1e3:g} mV, so the IF chain "
                           f"has not settled and the gain is not measured")

    rf_amplitude = amplitude(time, pin, tone)
    if_amplitude = amplitude(time, detector, args.intermediate)
    if rf_amplitude <= 0 or if_amplitude <= 0:
        raise MeasureError(f"{path}: zero amplitude at the pin or at the IF")
    return 20 * math.log10(if_amplitude / rf_amplitude), if_amplitude, offset


def measure_rf(args):
    gain, if_amplitude, offset = rf_run(os.path.join(args.dir, "rf_sel.txt"), args.tone, args)
    figures = {"gain_db": gain}
    if args.other is not None:
        gain_other, _, _ = rf_run(os.path.join(args.dir, "rf_oth.txt"), args.other, args)
        figures.update(gain_other_db=gain_other, rejection_db=gain - gain_other)
    figures.update(if_mv=if_amplitude * 1e3, dc_mv=offset * 1e3)
    return figures


def measure_settle(args):
    path = os.path.join(args.dir, args.file)
    columns = read_columns(path, ("time", "det", "pre", "fast", "vdd"))
    time, detector = columns["time"], columns["det"]

    final = mean(*last_window(time, detector, FINAL_WINDOW, path))
    settle = settle_time(time, detector, args.enable, final, args.band)

    # PRE ORDER
    # The step on the tanks and the detector outputs when PRE falls must come while the servo is still fast.
    level = 0.5 * np.max(columns["vdd"])
    pre_fall = fall_time(time, columns["pre"], args.enable, level, "PRE")
    fast_end = fall_time(time, columns["fast"], args.enable, level, "SERVO_FAST")
    if pre_fall > fast_end:
        raise MeasureError(f"{path}: PRE falls {pre_fall * 1e6:.4g} us after the enable pin, "
                           f"{(pre_fall - fast_end) * 1e9:.3g} ns after the servo's fast mode ends "
                           f"({fast_end * 1e6:.4g} us)")

    return {"settle_us": settle * 1e6, "final_mv": final * 1e3,
            "pre_fall_us": pre_fall * 1e6, "fast_end_us": fast_end * 1e6}


def parse_bits(text):
    bits = []
    for item in text.split(","):
        try:
            centre, value = item.split(":")
            centre, value = float(centre), int(value)
        except ValueError:
            raise MeasureError(f"bit '{item}' is not TIME:VALUE") from None
        if value not in (0, 1) or not math.isfinite(centre):
            raise MeasureError(f"bit '{item}' needs a finite time and a value of 0 or 1")
        bits.append((centre, value))
    return bits


def measure_eye(args):
    bits = parse_bits(args.bits)
    if not any(value == 1 for _, value in bits) or not any(value == 0 for _, value in bits):
        raise MeasureError(f"the bits '{args.bits}' need at least one one and one zero")

    path = os.path.join(args.dir, args.file)
    columns = read_columns(path, ("time", "det"))
    time, detector = columns["time"], columns["det"]

    for centre, _ in bits:
        if not time[0] <= centre <= time[-1]:
            raise MeasureError(f"bit centre {centre} s lies outside the data "
                               f"({time[0]} s to {time[-1]} s)")
    ones = [np.interp(centre, time, detector) for centre, value in bits if value == 1]
    zeros = [np.interp(centre, time, detector) for centre, value in bits if value == 0]

    lowest_one, highest_zero = min(ones), max(zeros)
    return {
        "eye_mv": (lowest_one - highest_zero) * 1e3,
        "one_mv": lowest_one * 1e3,
        "zero_mv": highest_zero * 1e3,
    }


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def parse(argv):
    parser = Parser(prog="python3 -m subtank.measure")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    modes = parser.add_subparsers(dest="mode", required=True, parser_class=Parser)

    rf = modes.add_parser("rf", help="gain and channel rejection")
    rf.add_argument("--tone", type=float, required=True, help="selected channel, Hz")
    rf.add_argument("--other", type=float, help="other channel, Hz; without it the gain alone")
    rf.add_argument("--if", dest="intermediate", type=float, default=30e6, help="IF, Hz")
    rf.add_argument("--window", type=float, default=300e-9, help="s")
    rf.add_argument("--dir", default=argparse.SUPPRESS)
    rf.set_defaults(measure=measure_rf)

    settle = modes.add_parser("settle", help="start-up settling time")
    settle.add_argument("--enable", type=float, required=True, help="enable time, s")
    settle.add_argument("--file", default="startup.txt")
    settle.add_argument("--band", type=float, default=0.01)
    settle.add_argument("--dir", default=argparse.SUPPRESS)
    settle.set_defaults(measure=measure_settle)

    eye = modes.add_parser("eye", help="eye opening at the bit centres")
    eye.add_argument("--bits", required=True, help="TIME:VALUE,...")
    eye.add_argument("--file", default="eye.txt")
    eye.add_argument("--dir", default=argparse.SUPPRESS)
    eye.set_defaults(measure=measure_eye)

    args = parser.parse_args(argv)
    if not args.dir:
        raise MeasureError("no run folder: SIGNOFF_DIR is not set and --dir is not given")
    return args


def main(argv=None):
    try:
        args = parse(sys.argv[1:] if argv is None else argv)
        figures = args.measure(args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        print(f"subtank.measure: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
