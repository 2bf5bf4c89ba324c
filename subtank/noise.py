"""Noise figure estimate of the receiver from the 50 ohm source.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the figure is cascaded from three runs at the signoff corner:

* .ac and .noise at the mixer input with the LO frozen (LOP high), giving the
  pin-to-mixer-input gain G1 and the noise density there in the signal band
  and in the image band (which the mixer folds onto the same IF);
* .noise at the detector input at the IF with the LO frozen and both LNAs
  idle, giving the density Spost that the mixer and IF chain add (the frozen
  LO passes the transconductor's baseband noise, which the switching LO would
  not, so this part is pessimistic);
* a transient of the mixer, IF chain and detector alone, with the LO running
  and a tone fed to the mixer input through the two coupling capacitors,
  giving the conversion gain Gc from the mixer input to the detector input.
  No resonator is in it, so it runs at the 5 ps step that the LO edges and
  the tone need rather than the 2 ps that a tank needs.

    F = 1 + (Gc^2 (Ssig + Simg) + Spost - Gc^2 G1^2 4kT Rs) / (Gc^2 G1^2 4k T0 Rs)

Run by signoff as a command bench with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from subtank.measure import MeasureError, amplitude, last_window, read_columns

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0
CHANNELS = {1: (2.41e9, 2.47e9), 2: (2.47e9, 2.41e9)}
IF_HZ = 30e6
WINDOW = 300e-9

ROOT = Path(__file__).resolve().parent.parent


class NoiseError(Exception):
    """A run that gave no usable figure."""


# FIXTURE

def fixture(lo, enables):
    """The receiver with its resonators, RF source and control pins, as deck lines."""
    en1, en2, fast = enables
    return f"""
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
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


FROZEN_LO = """vlop lops 0 {vdd}
vlon lons 0 0
rlop lops lop 50
rlon lons lon 50"""

RUNNING_LO = """.param tlo=409.8360656p
vlop lops 0 pwl(0 {vdd/2} 20p {vdd} {tlo/2-20p} {vdd} {tlo/2+20p} 0 {tlo-20p} 0 {tlo+20p} {vdd}) r=20p
vlon lons 0 pwl(0 {vdd/2} 20p 0 {tlo/2-20p} 0 {tlo/2+20p} {vdd} {tlo-20p} {vdd} {tlo+20p} 0) r=20p
rlop lops lop 50
rlon lons lon 50"""


def enables(channel, lna_on=True):
    on = ("{vdd}", "0") if channel == 1 else ("0", "{vdd}")
    return (*(on if lna_on else ("0", "0")), "0")


# RUNS

def run(name, body, folder):
    """Run one deck in the run folder; return {name: value} of its 'name = number' lines."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* noise estimate: {name}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small", text):
        raise NoiseError(f"ngspice failed in {log}")
    values = {}
    for key, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        values[key.lower()] = float(value)
    return values


def frozen_gain_and_noise(channel, folder):
    signal, image = CHANNELS[channel]
    control = f"""
.control
ac lin 1 {signal} {signal}
let g1 = mag(v(xdut.mixin))
print g1
noise v(xdut.mixin) vrf lin 1 {signal} {signal}
let s_sig = onoise_spectrum^2
print s_sig
noise v(xdut.mixin) vrf lin 1 {image} {image}
let s_img = onoise_spectrum^2
print s_img
.endc"""
    body = fixture(FROZEN_LO, enables(channel)) + "vrf rfsrc 0 dc 0 ac 1\n" + control
    values = run("lna_noise", body, folder)
    return need(values, "g1", "s_sig", "s_img")


def post_mixer_noise(channel, folder):
    control = f"""
.control
noise v(xdut.ifop, xdut.ifon) vrf lin 1 {IF_HZ} {IF_HZ}
let s_post = onoise_spectrum^2
print s_post
.endc"""
    body = fixture(FROZEN_LO, enables(channel, lna_on=False)) + "vrf rfsrc 0 dc 0 ac 1\n" + control
    return need(run("if_noise", body, folder), "s_post")["s_post"]


def conversion_gain(channel, folder):
    signal, _ = CHANNELS[channel]
    body = f"""
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
vvdd vdd 0 {{vdd}}
{RUNNING_LO}
vfast fast_src 0 pwl(0 {{vdd}} 0.3u {{vdd}} 0.3001u 0)
rfast fast_src servo_fast 1k
xbias vdd 0 vdd vbn vg_lna vcasc vrep pre bias
xmixer vdd 0 mixin lop lon vdd ldp ldn ifp ifn mixer
xif vdd 0 ifp ifn ifop ifon ldp ldn vbn vdd servo_fast ifchain
xdet vdd 0 ifop ifon det_out det_ref vbn pre detector
cdet_out det_out 0 1p
cdet_ref det_ref 0 1p
* the two LNA coupling capacitors, fed by the tone in place of the tanks
vtone tone 0 dc 0 sin(0 0.5m {signal} 0 0)
ccpl tone mixin 100f
.option method=trap
.control
save v(mixin) v(ifop) v(ifon)
tran 5p 1u 0.69u 5p
let mixin = v(mixin)
let ifd = v(ifop)-v(ifon)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt mixin ifd
rusage all
shell sh {ROOT / 'bench' / 'cpu_time.sh'}
.endc"""
    run("conversion", body, folder)
    data = read_columns(folder / "conversion.txt", ["time", "mixin", "ifd"])
    time, mixin = last_window(data["time"], data["mixin"], WINDOW, "the mixer input")
    _, ifd = last_window(data["time"], data["ifd"], WINDOW, "the detector input")
    return amplitude(time, ifd, IF_HZ) / amplitude(time, mixin, signal)


def need(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise NoiseError(f"no value printed for {', '.join(missing)}")
    return values


# CASCADE

def noise_factor(g1, s_sig, s_img, s_post, gc, kelvin):
    source_out = gc ** 2 * g1 ** 2 * 4 * BOLTZMANN * kelvin * SOURCE_OHMS
    total_out = gc ** 2 * (s_sig + s_img) + s_post
    reference = gc ** 2 * g1 ** 2 * 4 * BOLTZMANN * T0 * SOURCE_OHMS
    return 1 + (total_out - source_out) / reference


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    channel = 1
    try:
        frozen = frozen_gain_and_noise(channel, folder)
        s_post = post_mixer_noise(channel, folder)
        gc = conversion_gain(channel, folder)
        factor = noise_factor(frozen["g1"], frozen["s_sig"], frozen["s_img"], s_post, gc, kelvin)
    except (NoiseError, MeasureError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"lna_gain_db = {20 * math.log10(frozen['g1']):.4f}")
    print(f"conversion_gain_db = {20 * math.log10(gc):.4f}")
    print(f"nf_db = {10 * math.log10(factor):.4f}")
    print("nf_db is an estimate: LNA and IF-chain .noise cascaded through the mixer's transient conversion gain")
    return 0


if __name__ == "__main__":
    sys.exit(main())
