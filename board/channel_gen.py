#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# channel_gen.py  Backplane channel netlist and loss plot generator
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parent.parent

# ---- Line and target ---------------------------------------------------------

Z0             = 50.0
SECTION_DELAY  = 25e-12
SEGMENTS       = (8, 24, 8)      # line card, backplane, line card
BULK_DELAY     = 3.6e-9

# The ladder carries all of the loss in 1 ns and the bulk delay follows it, so
# echoes between the connectors arrive sooner than on a real backplane.
F_NYQUIST      = 1.5e9
TARGET_DB      = 16.25
SKIN_SHARE     = 0.45            # conductor share of line loss at F_NYQUIST
R_DC_TOTAL     = 4.0

# ---- Connector ---------------------------------------------------------------

CONN_C         = 0.25e-12        # pad and via, each side
CONN_L         = 0.7e-9          # pin

# ---- Fit bands ---------------------------------------------------------------

SKIN_CORNERS   = (12.5e6, 50e6, 200e6, 800e6, 3.2e9, 12.8e9)
DIEL_CORNERS   = (25e6, 100e6, 400e6, 1.6e9, 6.4e9, 25.6e9)
FIT_BAND       = (10e6, 10e9)


# ---- Branch fits -------------------------------------------------------------

def fit_branches(corners, exponent, band=FIT_BAND):
    """Weights of first-order branches whose summed real part follows (f/1 GHz)^exponent.

    A branch with corner fc contributes w * Re(jf/fc / (1 + jf/fc)), which is
    R || L with R = w for the skin and R + C with 1/R = w for the dielectric.
    """
    freq = np.geomspace(*band, 200)
    ratio = 1j * freq[:, None] / np.asarray(corners)[None, :]
    matrix = (ratio / (1 + ratio)).real
    target = (freq / 1e9) ** exponent
    weights, _ = nnls(matrix / target[:, None], np.ones_like(target))
    return weights


def fit_skin(corners=SKIN_CORNERS):
    weights = fit_branches(corners, 0.5)
    return [(r, r / (2 * np.pi * c)) for r, c in zip(weights, corners) if r > 0]


def fit_dielectric(corners=DIEL_CORNERS):
    weights = fit_branches(corners, 1.0)
    return [(1 / g, g / (2 * np.pi * c)) for g, c in zip(weights, corners) if g > 0]


# ---- Section values ----------------------------------------------------------

def section_values(skin_scale, diel_scale):
    """Element values of one ladder section for the given loss scales."""
    count = sum(SEGMENTS)
    skin = [(r * skin_scale, l * skin_scale) for r, l in fit_skin()]
    diel = [(r / diel_scale, c * diel_scale) for r, c in fit_dielectric()]

    # Trim the main L and C so the section is exactly 50 ohm and 25 ps at F_NYQUIST
    omega = 2 * np.pi * F_NYQUIST
    l_target = Z0 * SECTION_DELAY
    c_target = SECTION_DELAY / Z0
    z_skin = sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in skin)
    y_diel = sum(1j * omega * c / (1 + 1j * omega * r * c) for r, c in diel)
    return {
        "r_dc":  R_DC_TOTAL / count,
        "l":     l_target - z_skin.imag / omega,
        "skin":  skin,
        "c":     c_target - y_diel.imag / omega,
        "diel":  diel,
    }


def rounded(values, digits=4):
    def r(x):
        return float(f"{x:.{digits}g}")
    return {
        "r_dc":  r(values["r_dc"]),
        "l":     r(values["l"]),
        "skin":  [(r(a), r(b)) for a, b in values["skin"]],
        "c":     r(values["c"]),
        "diel":  [(r(a), r(b)) for a, b in values["diel"]],
    }


# ---- Frequency response ------------------------------------------------------

def series_z(values, omega):
    z = values["r_dc"] + 1j * omega * values["l"]
    for r, l in values["skin"]:
        z = z + r * 1j * omega * l / (r + 1j * omega * l)
    return z


def shunt_y(values, omega):
    y = 1j * omega * values["c"]
    for r, c in values["diel"]:
        y = y + 1j * omega * c / (1 + 1j * omega * r * c)
    return y


def abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def cascade(first, second):
    return np.einsum("ijf,jkf->ikf", first, second)


def line_abcd(values, freq):
    """ABCD of one single-ended line: ladder, connectors, then the T line."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    z = series_z(values, omega)
    y = shunt_y(values, omega)
    total = abcd_series(0 * omega)
    for number, sections in enumerate(SEGMENTS):
        if number > 0:
            total = cascade(total, abcd_shunt(1j * omega * CONN_C))
            total = cascade(total, abcd_series(1j * omega * CONN_L))
            total = cascade(total, abcd_shunt(1j * omega * CONN_C))
        total = cascade(total, abcd_shunt(y / 2))
        for index in range(sections):
            total = cascade(total, abcd_series(z))
            total = cascade(total, abcd_shunt(y if index < sections - 1 else y / 2))
    phase = omega * BULK_DELAY
    bulk = np.array([[np.cos(phase), 1j * Z0 * np.sin(phase)],
                     [1j * np.sin(phase) / Z0, np.cos(phase)]])
    return cascade(total, bulk)


def s21(values, freq, reference=Z0):
    """S21 of one line between its reference terminations, equal to SDD21."""
    (a, b), (c, d) = line_abcd(values, freq)
    return 2 / (a + b / reference + c * reference + d)


def loss_db(values, freq=F_NYQUIST):
    return float(-20 * np.log10(np.abs(s21(values, freq))[0]))


# ---- Loss scaling ------------------------------------------------------------

def design():
    """Section values scaled to TARGET_DB at F_NYQUIST with the SKIN_SHARE split."""
    omega = 2 * np.pi * F_NYQUIST
    count = sum(SEGMENTS)
    unit = section_values(1.0, 1.0)
    skin_np = (series_z(unit, omega).real - unit["r_dc"]) * count / (2 * Z0)
    diel_np = shunt_y(unit, omega).real * count * Z0 / 2

    def trial(scale):
        skin_scale = scale * SKIN_SHARE / skin_np
        diel_scale = scale * (1 - SKIN_SHARE) / diel_np
        return section_values(skin_scale, diel_scale)

    # scale is the line loss in nepers before connectors and ladder ripple
    start = TARGET_DB / 8.686
    scale = brentq(lambda s: loss_db(rounded(trial(s))) - TARGET_DB, 0.5 * start, 1.5 * start,
                   xtol=1e-6)
    return rounded(trial(scale))


# ---- Netlist -----------------------------------------------------------------

PREFIXES = ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""),
            (1e3, "k"), (1e6, "meg"))


def eng(value):
    """Four significant digits with a SPICE suffix, such as 236.4f."""
    for scale, suffix in reversed(PREFIXES):
        if abs(value) >= scale:
            return f"{value / scale:.4g}{suffix}"
    return f"{value:.4g}"


def row(*fields):
    *names, value = fields
    return "".join(f"{name:<7s}" for name in names) + value


def netlist(values):
    lines = [
        "* ----------------------------------------------------------------------------",
        "* channel.spice  Generated by board/channel_gen.py, do not edit",
        "* ----------------------------------------------------------------------------",
        f"* {loss_db(values):.2f} dB at {F_NYQUIST / 1e9:g} GHz between 50 ohm terminations,"
        f" ladder {sum(SEGMENTS)} x {SECTION_DELAY * 1e12:g} ps,"
        f" bulk delay {BULK_DELAY * 1e9:g} ns",
        "",
        "* ---- Series branch, conductor and skin loss ----------------------------------",
        "",
        ".subckt channel_series a b",
        row("Rdc", "a", "s0", eng(values["r_dc"])),
        row("L0", "s0", "s1", eng(values["l"])),
    ]
    for index, (r, l) in enumerate(values["skin"], start=1):
        right = "b" if index == len(values["skin"]) else f"s{index + 1}"
        lines.append(row(f"Rs{index}", f"s{index}", right, eng(r)))
        lines.append(row(f"Ls{index}", f"s{index}", right, eng(l)))
    lines += [".ends channel_series", ""]

    lines += ["* ---- Shunt branch, capacitance and dielectric loss ---------------------------", ""]
    for name, share in (("channel_shunt", 1.0), ("channel_half", 0.5)):
        lines.append(f".subckt {name} a")
        lines.append(row("C0", "a", "0", eng(values["c"] * share)))
        for index, (r, c) in enumerate(values["diel"], start=1):
            lines.append(row(f"Rg{index}", "a", f"g{index}", eng(r / share)))
            lines.append(row(f"Cg{index}", f"g{index}", "0", eng(c * share)))
        lines += [f".ends {name}", ""]

    lines += [
        "* ---- Connector ----------------------------------------------------------------",
        "",
        ".subckt channel_connector a b",
        row("Ca", "a", "0", eng(CONN_C)),
        row("Lpin", "a", "b", eng(CONN_L)),
        row("Cb", "b", "0", eng(CONN_C)),
        ".ends channel_connector",
        "",
        "* ---- One line, odd mode, ground referenced ------------------------------------",
        "",
        ".subckt channel_line in out",
    ]
    node = 0
    for number, sections in enumerate(SEGMENTS):
        if number > 0:
            lines.append(row(f"Xc{number}", f"n{node}", f"n{node + 1}", "channel_connector"))
            node += 1
        lines.append(row(f"Xh{number}a", "in" if node == 0 else f"n{node}", "", "channel_half"))
        for index in range(sections):
            left = "in" if node == 0 else f"n{node}"
            lines.append(row(f"Xs{node}", left, f"n{node + 1}", "channel_series"))
            if index < sections - 1:
                lines.append(row(f"Xp{node}", f"n{node + 1}", "", "channel_shunt"))
            node += 1
        lines.append(row(f"Xh{number}b", f"n{node}", "", "channel_half"))
    lines += [
        "",
        "* Bulk delay in one lossless line, rel=10 to thin its breakpoints",
        f"Tbulk  n{node}    0      out    0      z0={Z0:g} td={eng(BULK_DELAY)} rel=10",
        ".ends channel_line",
        "",
        "* ---- Differential channel -----------------------------------------------------",
        "",
        ".subckt channel inp inn outp outn",
        row("Xp", "inp", "outp", "channel_line"),
        row("Xn", "inn", "outn", "channel_line"),
        ".ends channel",
        "",
    ]
    return "\n".join(lines)


# ---- Plot --------------------------------------------------------------------

def plot(values, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.linspace(10e6, 6e9, 600)
    loss = -20 * np.log10(np.abs(s21(values, freq)))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(freq / 1e9, loss, color="tab:blue")
    axes.axvline(F_NYQUIST / 1e9, color="grey", linewidth=0.8, linestyle="--")
    axes.annotate(f"{loss_db(values):.2f} dB at {F_NYQUIST / 1e9:g} GHz",
                  (F_NYQUIST / 1e9, loss_db(values)), xytext=(2.2, loss_db(values) - 6),
                  arrowprops={"arrowstyle": "->", "color": "grey"})
    axes.set_xlim(0, 6)
    axes.invert_yaxis()
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_title("Bench backplane channel, pads excluded")
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ---- Command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bench channel netlist and its loss plot.")
    parser.add_argument("--output", default=str(ROOT / "board" / "channel.spice"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "channel_loss.png"))
    args = parser.parse_args(argv)

    values = design()
    Path(args.output).write_text(netlist(values))
    if args.plot:
        plot(values, args.plot)
    omega = 2 * np.pi * F_NYQUIST
    count = sum(SEGMENTS)
    skin_db = 8.686 * (series_z(values, omega).real - values["r_dc"]) * count / (2 * Z0)
    diel_db = 8.686 * shunt_y(values, omega).real * count * Z0 / 2
    print(f"loss {loss_db(values):.3f} dB at {F_NYQUIST / 1e9:g} GHz "
          f"(skin {skin_db:.2f} dB, dielectric {diel_db:.2f} dB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
