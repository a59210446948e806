# ----------------------------------------------------------------------------
# pads.py  Pad impedance and pin I-V runs of rx_term
# ----------------------------------------------------------------------------

import math
import resource
import subprocess
from pathlib import Path

import numpy as np

from lane import rawfile
from lane.deck import SPICEINIT

LOW_HZ     = 10e6
HIGH_HZ    = 1.5e9
AC_POINTS  = 150
PORT_OHM   = 50
SWEEP_STEP = 0.01

# The pin is swept 1 V past each rail, where the ESD diodes already carry
# amperes. The kit's diodes have no series resistance once rs_int is 0, so
# the current grows by decades for every further 100 mV.
OVERDRIVE = 1.0

# Leakage allowed at the rest voltage, where the pin carries no current
REST_LEAKAGE = 1e-6


class PadError(RuntimeError):
    pass


# ---- Decks -------------------------------------------------------------------

def _title(name):
    return f"{name}: rx_term pads for the IBIS view"


def _includes(header, netlists):
    return [f".include {Path(path).resolve()}" for path in [header, *netlists]]


def _front_end():
    return [
        "Xterm padp  padn  vcm   vdd   0     rx_term",
        "Xctle padp  padn  outp  outn  igm   vdd   0     ctle",
        "",
        "* three eqlatch data inputs and their wire",
        "Cldp  outp  0     90f",
        "Cldn  outn  0     90f",
    ]


def ac_deck(header, netlists):
    """Rest voltage and differential impedance, driven as the term bench drives the pads."""
    return "\n".join([
        _title("ac"),
        *_includes(header, netlists),
        "",
        "Vdd   vdd   0     {vdd}",
        "Iigm  vdd   igm   dc 50u",
        "",
        "* 100 ohm differential port, coupled on the board",
        "Vsp   srcp  0     dc 0 ac 0.5",
        "Vsn   srcn  0     dc 0 ac -0.5",
        f"Rsp   srcp  brdp  {PORT_OHM}",
        f"Rsn   srcn  brdn  {PORT_OHM}",
        "Cacp  brdp  padp  100n",
        "Cacn  brdn  padn  100n",
        "",
        *_front_end(),
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "write ac.raw v(padp) v(padn) v(vcm)",
        "set appendwrite",
        f"ac lin {AC_POINTS} {LOW_HZ:g} {HIGH_HZ:g}",
        "write ac.raw v(padp) v(padn) v(srcp) v(brdp)",
        ".endc",
        "",
        ".end",
        "",
    ])


def dc_deck(header, netlists, rest, start, stop):
    """Pin current of padp against its voltage, with vcm held at its rest voltage."""
    if not start < rest < stop:
        raise PadError(f"rest voltage {rest:g} V lies outside the sweep {start:g} to {stop:g} V")
    count = round((stop - start) / SWEEP_STEP)
    return "\n".join([
        _title("dc"),
        *_includes(header, netlists),
        "",
        "Vdd   vdd   0     {vdd}",
        "Iigm  vdd   igm   dc 50u",
        "",
        "* The pin is forced as a curve tracer forces it, and vcm is held where the",
        "* other pad's antiphase drive holds it, so padp sees the differential half circuit.",
        f"Vpin  padp  0     dc {rest:.6f}",
        f"Vcm   vcm   0     dc {rest:.6f}",
        "",
        *_front_end(),
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"dc vpin {start:.4f} {start + count * SWEEP_STEP:.4f} {SWEEP_STEP:g}",
        "write dc.raw v(padp) i(vpin)",
        ".endc",
        "",
        ".end",
        "",
    ])


# ---- ngspice -----------------------------------------------------------------

def run(text, workdir, name):
    """Run one deck in workdir; return the plots of name.raw and the CPU seconds."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    raw = workdir / f"{name}.raw"
    for stale in (log, raw):
        if stale.exists():
            stale.unlink()
    deck.write_text(text)
    (workdir / ".spiceinit").write_text(SPICEINIT)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                             cwd=workdir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    output = log.read_text(errors="replace") if log.exists() else ""
    failed = [line for line in output.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
    if process.returncode != 0 or failed or not raw.is_file():
        tail = "\n".join(output.splitlines()[-20:])
        raise PadError(f"ngspice failed on {deck} (exit {process.returncode}):\n{tail}\n{process.stderr}")
    try:
        return rawfile.read(raw), cpu
    except (rawfile.RawError, KeyError, ValueError) as error:
        raise PadError(f"{raw}: {error}") from None


# ---- Measurements ------------------------------------------------------------

def _vector(plot, name):
    if name not in plot:
        raise PadError(f"the run holds no {name}")
    values = np.asarray(plot[name])
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PadError(f"{name} is empty or not finite")
    return values


def rest_voltage(op):
    """Voltage of both pads at rest, which must agree with vcm."""
    padp = float(np.real(_vector(op, "v(padp)"))[0])
    padn = float(np.real(_vector(op, "v(padn)"))[0])
    vcm = float(np.real(_vector(op, "v(vcm)"))[0])
    if abs(padp - padn) > 1e-3 or abs(padp - vcm) > 1e-3:
        raise PadError(f"pads rest at {padp:.4f} and {padn:.4f} V against vcm {vcm:.4f} V")
    return padp


def pad_impedance(ac, low=LOW_HZ, high=HIGH_HZ):
    """Termination resistance of one pad at low and its capacitance at high.

    Returns (ohm, farad), each the single-ended share of the differential
    impedance, so the 100 ohm pair gives 50 ohm.
    """
    frequency = np.real(_vector(ac, "frequency"))
    if not math.isclose(frequency[0], low, rel_tol=1e-6) or not math.isclose(frequency[-1], high, rel_tol=1e-6):
        raise PadError(f"AC run spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    differential = _vector(ac, "v(padp)") - _vector(ac, "v(padn)")
    current = (_vector(ac, "v(srcp)") - _vector(ac, "v(brdp)")) / PORT_OHM
    if current[0] == 0 or current[-1] == 0:
        raise PadError("no current enters the pads")
    impedance = differential / current
    ohm = float(np.real(impedance[0])) / 2
    farad = float(2 * np.imag(1 / impedance[-1]) / (2 * math.pi * high))
    if not ohm > 0 or not farad > 0:
        raise PadError(f"pad impedance is not a resistance with a capacitance ({ohm:g} ohm, {farad:g} F)")
    return ohm, farad


def pin_curve(dc):
    """Pad voltage and the current into the pin, from a forced sweep."""
    volts = np.real(_vector(dc, "v(padp)"))
    amps = -np.real(_vector(dc, "i(vpin)"))
    if len(volts) != len(amps) or len(volts) < 3:
        raise PadError("the sweep holds too few points")
    if np.any(np.diff(volts) <= 0):
        raise PadError("the sweep voltage does not rise at every step")
    return volts, amps


def check_curve(volts, amps, rest, vdd):
    """Refuse a sweep that cannot give the clamp tables."""
    if volts[0] > -OVERDRIVE + 1e-6 or volts[-1] < vdd + OVERDRIVE - 1e-6:
        raise PadError(f"sweep covers {volts[0]:g} to {volts[-1]:g} V, not {-OVERDRIVE:g} to "
                       f"{vdd + OVERDRIVE:g} V")
    if np.any(np.diff(amps) <= 0):
        raise PadError("pin current does not rise with pin voltage at every step")
    leakage = float(np.interp(rest, volts, amps))
    if abs(leakage) > REST_LEAKAGE:
        raise PadError(f"pin carries {leakage:g} A at its rest voltage {rest:g} V")


# ---- Runs of one corner ------------------------------------------------------

def measure_ac(header, netlists, workdir):
    """Returns rest voltage, termination ohms, pad farads and CPU seconds."""
    plots, cpu = run(ac_deck(header, netlists), workdir, "ac")
    if len(plots) != 2:
        raise PadError(f"ac.raw holds {len(plots)} plots, not the operating point and the AC run")
    rest = rest_voltage(plots[0])
    ohm, farad = pad_impedance(plots[1])
    return rest, ohm, farad, cpu


def measure_dc(header, netlists, workdir, rest, vdd):
    """Returns the checked pin curve (volts, amps) and CPU seconds."""
    start = -OVERDRIVE
    stop = math.ceil((vdd + OVERDRIVE) / SWEEP_STEP - 1e-9) * SWEEP_STEP
    plots, cpu = run(dc_deck(header, netlists, rest, start, stop), workdir, "dc")
    volts, amps = pin_curve(plots[0])
    check_curve(volts, amps, rest, vdd)
    return volts, amps, cpu
