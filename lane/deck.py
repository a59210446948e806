# ----------------------------------------------------------------------------
# deck.py  Slice decks with the bench environment
# ----------------------------------------------------------------------------

import os
import resource
import subprocess
from pathlib import Path

from lane import codes as code_file
from lane import rawfile

ROOT = Path(__file__).resolve().parent.parent
UI = 1 / 3e9

# the kit's models parse only in HSPICE-compatible mode
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"


class DeckError(RuntimeError):
    pass


def environment():
    """Corner settings that signoff hands a command bench."""
    values = {}
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise DeckError(f"{name} is not set; run this bench through signoff")
        values[name] = value
    return values


def code_ports(entry):
    levels = []
    levels += code_file.bits(entry["tap1"], 5, signed=False)
    levels += code_file.bits(entry["tap2"], 5, signed=True)
    levels += code_file.bits(entry["tap3"], 5, signed=True)
    levels += code_file.bits(entry["trim_e"], 6, signed=True)
    levels += code_file.bits(entry["trim_o"], 6, signed=True)
    levels += code_file.bits(entry["trim_x"], 6, signed=True)
    levels += code_file.bits(entry["lvl"], 5, signed=False)
    return " ".join("vdd" if level else "vss" for level in levels)


def slice_deck(title, env, entry, tx_include, clock, stop, saves, raw, aggressor=True):
    """A deck of the whole slice behind the channel, package and clock.

    clock is the clk_src delay in ps, or None for a clock held with ckp low,
    which keeps the even EQ_Latch tracking.
    """
    words = " ".join(f"d_{index}" for index in range(15, -1, -1))
    errors = " ".join(f"e_{index}" for index in range(7, -1, -1))
    vdd = float(env["SIGNOFF_VDD"])
    if clock is None:
        clock_lines = ("Vckp    ckp_src  0  1.2\nVckn    ckn_src  0  1.8\n"
                       "Rckp    ckp_src  ckinp  50\nRckn    ckn_src  ckinn  50")
    else:
        clock_lines = f"Xck     ckinp  ckinn  clk_src  delay={clock:.3f}p"
    aggressor_line = "Xagg    wck  vdd_chip  vss  aggressor" if aggressor else "* aggressor left out"
    loads = "\n".join([f"Cd{index}  d_{index}  vss  5f" for index in range(16)]
                      + [f"Ce{index}  e_{index}  vss  5f" for index in range(8)])
    return f"""{title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/slice/eqlatch_pair.spice
.include {ROOT}/slice/rx_slice.spice
.include {ROOT}/board/channel.spice
.include {ROOT}/board/package.spice
.include {ROOT}/board/aggressor.spice
.include {ROOT}/board/clock.spice
.include {tx_include}
.option reltol=1e-3 klu

* ---- Supply, package, aggressor ----------------------------------------------
Vboard  vdd_board  0  {vdd}
Xpkg    vdd_board  0  vdd_chip  vss  package
Vmeas   vdd_chip  vdd  0
{aggressor_line}

* ---- Transmitter, channel, board coupling -------------------------------------
Xtx     txp  txn  tx_src
Xch     txp  txn  chp  chn  channel
Ccp     chp  padp  100n
Ccn     chn  padn  100n

* ---- Clock and power-on -------------------------------------------------------
{clock_lines}
Ven     en_src  vss  {vdd}
Ren     en_src  en  1k

* ---- Loads of the logic ------------------------------------------------------
Cwck    wck  vss  100f
{loads}

* ---- Slice -------------------------------------------------------------------
Xslice  padp  padn  ckinp  ckinn  en  bias_ok  {code_ports(entry)}
+ wck  {words}  {errors}  vdd  vss  rx_slice

.save {' '.join(saves)}
.control
set num_threads=1
set filetype=binary
tran 10p {stop:.6g}
write {raw} {' '.join(saves)}
.endc
.end
"""


def run(deck_text, workdir, name):
    """Run one deck in workdir; return its first plot and the CPU seconds."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    raw = workdir / f"{name}.raw"
    for stale in (log, raw):
        if stale.exists():
            stale.unlink()
    deck.write_text(deck_text)
    (workdir / ".spiceinit").write_text(SPICEINIT)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                             cwd=workdir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace") if log.exists() else ""
    failed = any(line.lower().startswith(("error", "fatal")) for line in text.splitlines())
    if process.returncode != 0 or failed or not raw.exists():
        tail = "\n".join(text.splitlines()[-25:])
        raise DeckError(f"ngspice failed on {deck} (exit {process.returncode}):\n{tail}\n{process.stderr}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return rawfile.read(raw)[0], cpu
