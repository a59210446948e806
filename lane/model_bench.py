# ----------------------------------------------------------------------------
# model_bench.py  Characterisation, in-situ taps and training on the model
# ----------------------------------------------------------------------------

import argparse
import fcntl
import os
import re
import subprocess
import sys
from pathlib import Path

from lane import characterise, insitu
from lane import codes as code_file
from lane import rawfile
from lane.characterise import ROOT, CharacteriseError

# the logic bench's own build, made before the runs by make build-all
LOGIC_BUILD = "build/logic"
LOGIC_BENCH = ROOT / LOGIC_BUILD / "etalon_tb"

# name in the training output: figure printed
TRAINED = {
    "eye_mv": "eye_mv", "heye_ui": "heye_ui", "log10_ber_19db": "log10_ber_19db",
    "phase_ps": "phase_ps", "tap1": "code_tap1", "tap2": "code_tap2", "tap3": "code_tap3",
    "trim_e": "code_trim_e", "trim_o": "code_trim_o", "trim_x": "code_trim_x", "lvl": "code_lvl",
}


class BenchError(RuntimeError):
    pass


def parse_training(text):
    """Figures of the logic bench's training output, every one required."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if not match:
            raise BenchError(f"training output line not understood: {line!r}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"training output {match.group(1)} is not a number") from None
    missing = [name for name in TRAINED if name not in found]
    if missing:
        raise BenchError(f"training output lacks {', '.join(missing)}")
    return {figure: found[name] for name, figure in TRAINED.items()}


def build_logic():
    """Build the Verilator bench once, whichever corner gets here first."""
    (ROOT / LOGIC_BUILD).mkdir(parents=True, exist_ok=True)
    with open(ROOT / LOGIC_BUILD / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return subprocess.run(["make", "--no-print-directory", f"LOGIC_BUILD={LOGIC_BUILD}",
                               f"{LOGIC_BUILD}/etalon_tb"], cwd=ROOT, capture_output=True, text=True)


def train(params, workdir):
    build = build_logic()
    if build.returncode != 0 or not LOGIC_BENCH.is_file():
        raise BenchError(f"the logic bench did not build:\n{build.stdout[-2000:]}{build.stderr[-2000:]}")
    out = Path(workdir) / "train.txt"
    if out.exists():
        out.unlink()
    run = subprocess.run([str(LOGIC_BENCH), "+case=train", f"+params={params}", f"+out={out}",
                          f"+trace={Path(workdir) / 'train_trace.txt'}"],
                         cwd=ROOT, capture_output=True, text=True)
    (Path(workdir) / "train.log").write_text(run.stdout + run.stderr)
    failures = re.findall(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not failures or not out.is_file():
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-20:])
        raise BenchError(f"training on the model stopped (exit {run.returncode}):\n{tail}")
    # A bring-up that fails its checks is a result of the circuit, and its
    # eye is still printed, so a bad corner fails the eye row, not the run.
    figures = parse_training(out.read_text())
    figures["train_failures"] = int(failures[-1])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench of one corner.")
    parser.parse_args(argv)
    status = 0
    try:
        env = characterise.environment()
        workdir = Path(env["SIGNOFF_DIR"])
        source = (os.environ.get("ETALON_MODEL_RUN")
                  or f"bench model of signoff/etalon.toml through signoff, corner {env['SIGNOFF_CORNER']}")
        vdd = float(env["SIGNOFF_VDD"])
        values, results, _, followed = characterise.characterise_corner(
            env, source, follow=lambda tables: insitu.check(workdir, vdd, tables))
        params = workdir / f"model_{env['SIGNOFF_CORNER']}.params"
        characterise.write_parameters(params, values, env["SIGNOFF_NETLIST"])
    except (CharacteriseError, rawfile.RawError, code_file.CodeError, ValueError, OSError) as error:
        print(f"model: characterisation failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"sampler_delay_ps = {values['sampler_delay_ps']:.6g}")

    # in-situ taps, run beside the settle deck
    try:
        checks, cpu = followed.result()
        for tap, (code, weight, moves, error) in checks.items():
            print(f"{tap}_insitu_code = {code}")
            print(f"{tap}_insitu_block_mv = {1e3 * weight:.6g}")
            for pattern, (held, move) in enumerate(moves, start=1):
                print(f"{tap}_insitu_input{pattern} = {held}")
                print(f"{tap}_insitu_move{pattern}_mv = {1e3 * move:.6g}")
            print(f"{tap}_insitu_err_pct = {error:.6g}")
        print(f"insitu_cpu_s = {cpu:.6g}")
    except (CharacteriseError, rawfile.RawError, code_file.CodeError, ValueError, OSError) as error:
        # the in-situ rows then fail for want of a value, and the eye below still counts
        print(f"model: in-situ tap check failed: {error}", file=sys.stderr)

    # training on the model
    try:
        for name, value in train(params, workdir).items():
            print(f"{name} = {value:.6g}")
    except (BenchError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
