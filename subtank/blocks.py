"""Block simulations of the receiver at one signoff corner, for the noise estimate and the model.

Every run is a deck written into the run folder, with the corner's models from
$SIGNOFF_HEADER and the blocks from $SIGNOFF_NETLIST, so the IF chain is the
netlist that the configuration names (its extraction). Each .ac and .noise run
holds the mixer balanced, both LO pins high so that each switch carries half the
tail as it does on average under a running LO, and fails when the chain's
differential DC at the detector input exceeds 10 mV: with one switch hard on the
whole tail flows into one load and every IF stage limits.
"""

import math
import os
import re
import subprocess
import types
from pathlib import Path

import numpy as np

from subtank.measure import DC_LIMIT, MeasureError, amplitude, last_window, mean, read_columns, rf_run

SOURCE_OHMS = 50.0
LO_HZ = 2.44e9
IF_HZ = 30e6
CHANNELS = {1: (2.41e9, 2.47e9), 2: (2.47e9, 2.41e9)}
WINDOW = 300e-9

# Gain transients: SERVO_FAST for the first 0.2 us, and the window the last 300 ns of 0.7 us
FAST_MODE = "pwl(0 {vdd} 0.2u {vdd} 0.2001u 0)"
GAIN_END = 0.7e-6
GAIN_SAVE = 0.39e-6

# One grid for both sides of the LO, so each IF point has its two RF images on it
IF_STEP = 0.125e6
IF_POINTS = 2400
RF_POINTS = 2 * IF_POINTS + 1

ROOT = Path(__file__).resolve().parent.parent


class BlockError(Exception):
    """A run that gave no usable figure."""


# DECKS

def models():
    try:
        return f""".include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
"""
    except KeyError as missing:
        raise BlockError(f"{missing.args[0]} is not set: run this through signoff") from None


def receiver(lo, channel, lna_on=True, fast="0"):
    """The analog top with its resonators, RF source, control pins and detector loads."""
    enable = ("{vdd}", "0") if channel == 1 else ("0", "{vdd}")
    en1, en2 = enable if lna_on else ("0", "0")
    return models() + f"""
.include "{ROOT / 'bench' / 'fbar.spice'}"
.include "{ROOT / 'ip' / 'subtank.spice'}"
vvdd vdd 0 {{vdd}}
rrf rfsrc rfbond {SOURCE_OHMS}
lrf rfbond rfin 1n
cpad rfin 0 60f
xfbar1 tank1 0 fbar1
xfbar2 tank2 0 fbar2
{lo}
vbias bias_src 0 {{vdd}}
rbias bias_src bias_en 1k
ven1 en1_src 0 {en1}
ren1 en1_src lna_en1 1k
ven2 en2_src 0 {en2}
ren2 en2_src lna_en2 1k
vrx rx_src 0 {{vdd}}
rrx rx_src rx_en 1k
vfast fast_src 0 {fast}
rfast fast_src servo_fast 1k
xdut vdd 0 rfin tank1 tank2 lop lon det_out det_ref bias_en lna_en1 lna_en2 rx_en servo_fast subtank
cdet_out det_out 0 1p
cdet_ref det_ref 0 1p
"""


BALANCED_LO = """vlop lops 0 {vdd}
vlon lons 0 {vdd}
rlop lops lop 50
rlon lons lon 50"""

# The benches' LO, as the tank benches run it
TANK_LO = f'.include "{ROOT / "bench" / "lo.inc"}"'

# The same trapezoid from a PWL source, for the conversion transient without tanks. At its 10 ps step the
# breakpoints place the 40 ps edges exactly: the benches' source read the conversion gain 0.52 dB low there.
RUNNING_LO = """.param tlo=409.8360656p
vlop lops 0 pwl(0 {vdd/2} 20p {vdd} {tlo/2-20p} {vdd} {tlo/2+20p} 0 {tlo-20p} 0 {tlo+20p} {vdd}) r=20p
vlon lons 0 pwl(0 {vdd/2} 20p 0 {tlo/2-20p} 0 {tlo/2+20p} {vdd} {tlo-20p} {vdd} {tlo+20p} 0) r=20p
rlop lops lop 50
rlon lons lon 50"""

# Printed after the operating point of every .ac and .noise deck. Each noise command leaves a spectrum
# plot and a plot of its integrals after it, so a deck steps back to the spectrum before reading it.
BALANCE_CHECK = """op
let if_dc_mv = 1e3*(v(xdut.ifop)-v(xdut.ifon))
print if_dc_mv"""

TABLE = """set wr_singlescale
set wr_vecnames"""


def transient(save, tran, columns, data_file):
    """Control block of a transient that writes its columns for the measurement, then its CPU time."""
    lets = "\n".join(f"let {name} = {expression}" for name, expression in columns)
    names = " ".join(name for name, _ in columns)
    return f"""
.control
save {save}
{tran}
{lets}
{TABLE}
wrdata {data_file} {names}
rusage all
shell sh {ROOT / 'bench' / 'cpu_time.sh'}
.endc"""


def run(name, body, folder):
    """Run one deck in the run folder; return {name: value} of its 'name = number' lines."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* block simulation: {name}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small", text):
        raise BlockError(f"ngspice failed in {log}")
    values = {}
    for key, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        values[key.lower()] = float(value)
    return values


def need(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BlockError(f"no value printed for {', '.join(missing)}")
    return values


def balanced(values, deck):
    """The deck's operating point must have the chain balanced."""
    offset = need(values, "if_dc_mv")["if_dc_mv"]
    if abs(offset) > DC_LIMIT * 1e3:
        raise BlockError(f"{deck}: differential DC of {offset:.3f} mV at the detector input exceeds "
                         f"{DC_LIMIT * 1e3:g} mV, so the chain is not at its balanced operating point")
    return offset


def spectrum(folder, name, columns):
    try:
        return read_columns(Path(folder) / name, ["frequency", *columns], axis="frequency")
    except MeasureError as error:
        raise BlockError(str(error)) from None


# LNA

def rf_grid():
    return LO_HZ - IF_POINTS * IF_STEP, LO_HZ + IF_POINTS * IF_STEP


def lna_response(channel, folder):
    """Gain to the mixer gate from the pin and from the source EMF, and the noise density there.

    Both on one RF grid from LO - 300 MHz to LO + 300 MHz, with the selected channel's
    LNA enabled and the mixer balanced.
    """
    start, stop = rf_grid()
    control = f"""
.control
{BALANCE_CHECK}
ac lin {RF_POINTS} {start} {stop}
let from_pin = mag(v(xdut.mixin)/v(rfin))
let from_source = mag(v(xdut.mixin))
{TABLE}
wrdata lna_ac_ch{channel}.txt from_pin from_source
noise v(xdut.mixin) vrf lin {RF_POINTS} {start} {stop}
setplot previous
let density = onoise_spectrum^2
wrdata lna_noise_ch{channel}.txt density
.endc"""
    deck = f"lna_ch{channel}"
    body = receiver(BALANCED_LO, channel) + "vrf rfsrc 0 dc 0 ac 1\n" + control
    offset = balanced(run(deck, body, folder), deck)
    gain = spectrum(folder, f"lna_ac_ch{channel}.txt", ["from_pin", "from_source"])
    noise = spectrum(folder, f"lna_noise_ch{channel}.txt", ["density"])
    if len(gain["frequency"]) != RF_POINTS or not np.allclose(gain["frequency"], noise["frequency"]):
        raise BlockError(f"{deck}: the .ac and .noise grids differ")
    return {"frequency": gain["frequency"], "from_pin": gain["from_pin"], "from_source": gain["from_source"],
            "density": noise["density"], "if_dc_mv": offset}


# MIXER LOADS TO DETECTOR INPUT

def post_mixer_response(channel, folder):
    """Shape and noise of everything after the mixer's switches, at the balanced operating point.

    A differential AC current into the mixer loads (ideal sources, so nothing is loaded)
    gives the transimpedance to the detector input, on the IF grid and on a wide
    logarithmic sweep for its band edges, and the IF chain's own gain from its input
    pins. .noise at the detector input gives the density that the loads,
    switches, IF chain and servo add, with both LNAs idle. The operating point gives
    the mixer transconductor's gm and drain noise density, which the balanced chain
    takes as common mode and so leaves out of that .noise. The detector's own output
    noise, with its replica, comes from .noise at DET_OUT less DET_REF.
    """
    control = f"""
.control
{BALANCE_CHECK}
let gm_mix = @n.xdut.xmixer.xgm.nsg13_lv_nmos[gm]
let sid_mix = @n.xdut.xmixer.xgm.nsg13_lv_nmos[sid]
print gm_mix
print sid_mix
ac lin {IF_POINTS} {IF_STEP} {IF_POINTS * IF_STEP}
let transimpedance = mag(v(xdut.ifop)-v(xdut.ifon))
let chain = mag((v(xdut.ifop)-v(xdut.ifon))/(v(xdut.ifp)-v(xdut.ifn)))
{TABLE}
wrdata if_ac.txt transimpedance chain
ac dec 40 1e3 1e9
let transimpedance = mag(v(xdut.ifop)-v(xdut.ifon))
wrdata if_band.txt transimpedance
noise v(xdut.ifop, xdut.ifon) vrf lin {IF_POINTS} {IF_STEP} {IF_POINTS * IF_STEP}
setplot previous
let density = onoise_spectrum^2
wrdata if_noise.txt density
noise v(det_out, det_ref) vrf dec 20 1e3 1e9
setplot previous
let density = onoise_spectrum^2
wrdata det_noise.txt density
.endc"""
    injection = "iinjp 0 xdut.ldp dc 0 ac 1\niinjn xdut.ldn 0 dc 0 ac 1\n"
    body = receiver(BALANCED_LO, channel, lna_on=False) + "vrf rfsrc 0 dc 0 ac 1\n" + injection + control
    values = run("post_mixer", body, folder)
    offset = balanced(values, "post_mixer")
    need(values, "gm_mix", "sid_mix")
    shape = spectrum(folder, "if_ac.txt", ["transimpedance", "chain"])
    band = spectrum(folder, "if_band.txt", ["transimpedance"])
    noise = spectrum(folder, "if_noise.txt", ["density"])
    detector = spectrum(folder, "det_noise.txt", ["density"])
    if len(shape["frequency"]) != IF_POINTS or not np.allclose(shape["frequency"], noise["frequency"]):
        raise BlockError("post_mixer: the .ac and .noise grids differ")
    return {"frequency": shape["frequency"], "transimpedance": shape["transimpedance"], "chain": shape["chain"],
            "band_frequency": band["frequency"], "band_transimpedance": band["transimpedance"],
            "density": noise["density"], "detector_variance": np.trapezoid(detector["density"], detector["frequency"]),
            "gm_mix": values["gm_mix"], "sid_mix": values["sid_mix"], "if_dc_mv": offset}


# MIXER AND IF CHAIN WITH THE LO RUNNING

def block_chain(lo, fast="0"):
    """Bias, mixer, IF chain and detector without the LNAs, for transients that need no tank."""
    return models() + f"""
vvdd vdd 0 {{vdd}}
{lo}
vfast fast_src 0 {fast}
rfast fast_src servo_fast 1k
xbias vdd 0 vdd vbn vg_lna vcasc vrep pre bias
xmixer vdd 0 mixin lop lon vdd ldp ldn ifp ifn mixer
xif vdd 0 ifp ifn ifop ifon ldp ldn vbn vdd servo_fast ifchain
xdet vdd 0 ifop ifon det_out det_ref vbn pre detector
cdet_out det_out 0 1p
cdet_ref det_ref 0 1p
"""


def conversion_gain(channel, folder):
    """Gain from the mixer gate at the channel centre to the IF at the detector input.

    The tone reaches MIXIN through a coupling capacitor in place of the tanks. No
    resonator is in the deck, so it runs at the 10 ps step that the 40 ps LO edges and
    the tone need rather than the 2 ps that a tank needs; against 5 ps it reads at most
    0.09 dB low (at tt).
    """
    signal, _ = CHANNELS[channel]
    body = block_chain(RUNNING_LO, fast=FAST_MODE) + f"""
vtone tone 0 dc 0 sin(0 0.5m {signal} 0 0)
ccpl tone mixin 100f
.option method=trap""" + transient("v(mixin) v(ifop) v(ifon)", f"tran 10p {GAIN_END} {GAIN_SAVE} 10p",
                                        [("mixin", "v(mixin)"), ("ifd", "v(ifop)-v(ifon)")], "conversion.txt")
    run("conversion", body, folder)
    try:
        data = read_columns(Path(folder) / "conversion.txt", ["time", "mixin", "ifd"])
        time, mixin = last_window(data["time"], data["mixin"], WINDOW, "the mixer input")
        _, ifd = last_window(data["time"], data["ifd"], WINDOW, "the detector input")
    except MeasureError as error:
        raise BlockError(str(error)) from None
    offset = mean(time, ifd)
    if abs(offset) > DC_LIMIT:
        raise BlockError(f"conversion: differential DC of {offset * 1e3:.3f} mV at the detector input exceeds "
                         f"{DC_LIMIT * 1e3:g} mV, so the IF chain has not settled")
    return amplitude(time, ifd, IF_HZ) / amplitude(time, mixin, signal)


# DETECTOR

DETECTOR_ON = 0.5e-6
DETECTOR_END = 2.0e-6


def detector_response(folder):
    """Square-law coefficient and output time constant of the detector in its place.

    A 30 MHz differential current into the mixer loads, switched on at 0.5 us, gives a
    tone of about 40 mV at the detector input. The chain starts balanced from its
    operating point, so the servo stays in its normal mode: the end of a fast-mode
    pulse kicks the detector by about 1 mV, which is as large as the step measured. The coefficient is the step of DET_OUT
    less DET_REF over the mean square of that tone, and the time constant is the time
    to 63.2 % of the step.
    """
    on, end = DETECTOR_ON, DETECTOR_END
    body = block_chain(BALANCED_LO) + f"""
venv envelope 0 pwl(0 0 {on} 0 {on + 2e-9} 1)
binjp 0 ldp i = 50n * v(envelope) * sin(2 * pi * {IF_HZ} * time)
binjn ldn 0 i = 50n * v(envelope) * sin(2 * pi * {IF_HZ} * time)
.option method=trap""" + transient("v(ifop) v(ifon) v(det_out) v(det_ref)", f"tran 0.2n {end} 0 0.2n",
                                        [("ifd", "v(ifop)-v(ifon)"), ("det", "v(det_out)-v(det_ref)")], "detector.txt")
    run("detector", body, folder)
    try:
        data = read_columns(Path(folder) / "detector.txt", ["time", "ifd", "det"])
        time, ifd, det = data["time"], data["ifd"], data["det"]
        before = mean(*last_window(time[time <= on], det[time <= on], 100e-9, "the detector before the tone"))
        window_time, window_ifd = last_window(time, ifd, WINDOW, "the detector input")
        after = mean(*last_window(time, det, 100e-9, "the detector output"))
    except MeasureError as error:
        raise BlockError(str(error)) from None
    tone = amplitude(window_time, window_ifd, IF_HZ)
    step = after - before
    if tone <= 0 or step <= 0:
        raise BlockError(f"detector: no rise of DET_OUT less DET_REF ({step * 1e3:.4g} mV) for a "
                         f"{tone * 1e3:.4g} mV tone")
    crossing = np.flatnonzero((time > on) & (det >= before + (1 - math.exp(-1)) * step))
    if crossing.size == 0:
        raise BlockError("detector: the output never reaches 63 % of its step")
    return {"coefficient": step / (tone ** 2 / 2), "time_constant": time[crossing[0]] - on,
            "tone": tone, "step": step}


# ANALOG TOP

def top_gain(channel, folder):
    """Gain of the analog top from the pin to the detector input, as the gain rows measure it.

    One transient with the selected channel's tone alone, at the 2 ps step that the tanks
    need, started as the rf benches start it: the resonator in its steady state for the
    tone, the LO swelling over 100 ns and SERVO_FAST for the first 0.2 us.
    """
    signal, _ = CHANNELS[channel]
    resonator = f"xfbar{channel}"
    tone_start = f"""let tone = {signal}
set resonator = {resonator}
source {ROOT / 'bench' / 'tone_start.ngs'}
save v(rfin) v(xdut.ifop) v(xdut.ifon)
tran 2p {GAIN_END} {GAIN_SAVE} $&maxstep"""
    body = receiver(TANK_LO + "\n.param lo_swell=100n", channel, fast=FAST_MODE) + f"""vrf rfsrc 0 dc 0 ac 1 sin(0 100u {signal} 0 0)
.param maxstep=2p
.csparam maxstep={{maxstep}}
.option method=trap klu""" + transient("v(rfin) v(xdut.ifop) v(xdut.ifon)", tone_start,
                                            [("pin", "v(rfin)"), ("ifd", "v(xdut.ifop)-v(xdut.ifon)")], "top.txt")
    run("top", body, folder)
    try:
        gain, _, _ = rf_run(str(Path(folder) / "top.txt"), signal, types.SimpleNamespace(window=WINDOW, intermediate=IF_HZ))
    except MeasureError as error:
        raise BlockError(str(error)) from None
    return gain
