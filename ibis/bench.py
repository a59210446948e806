# ----------------------------------------------------------------------------
# bench.py  Committed IBIS file against the rx_term transistors
# ----------------------------------------------------------------------------

import math
import os
import resource
import sys
from pathlib import Path

from ibis import pads, view

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
               "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class BenchError(RuntimeError):
    pass


def environment():
    values = {}
    for name in ENVIRONMENT:
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; run this bench through signoff")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    if values["SIGNOFF_CORNER"] not in view.CORNERS:
        raise BenchError(f"corner {values['SIGNOFF_CORNER']} has no column in the IBIS file")
    return values


def check_column(model, corner, vdd, temp):
    """The corner's column must carry the supply and temperature that signoff runs."""
    column_vdd = view.corner_vdd(model, corner)
    column_temp = view.corner_temp(model, corner)
    if not math.isclose(column_vdd, vdd, abs_tol=1e-6) or not math.isclose(column_temp, temp, abs_tol=1e-6):
        raise BenchError(f"the {view.TABLE_COLUMN[corner]} column holds {column_vdd:g} V and "
                         f"{column_temp:g} C, but corner {corner} runs at {vdd:g} V and {temp:g} C")


def figures(model, corner, rterm_ohm, cpad_f):
    """Figures of one corner, in print order."""
    rest_ibis, rterm_ibis = view.termination(model, corner)
    ccomp = view.ccomp_farad(model, corner)
    return [
        ("rterm_ohm", rterm_ohm),
        ("rterm_ibis_ohm", rterm_ibis),
        ("rterm_err_pct", view.error_pct(rterm_ibis, rterm_ohm)),
        ("cpad_ff", cpad_f * 1e15),
        ("ccomp_ff", ccomp * 1e15),
        ("ccomp_err_pct", view.error_pct(ccomp, cpad_f)),
        ("rest_ibis_v", rest_ibis),
    ]


def main():
    try:
        env = environment()
        corner = env["SIGNOFF_CORNER"]
        model = view.load(view.IBS_PATH)
        check_column(model, corner, float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
        rest, rterm, cpad, cpu = pads.measure_ac(env["SIGNOFF_HEADER"], [env["SIGNOFF_NETLIST"]],
                                                 env["SIGNOFF_DIR"])
        values = figures(model, corner, rterm, cpad)
    except (BenchError, pads.PadError, view.ViewError, ValueError) as error:
        print(f"ibis: {error}", file=sys.stderr)
        return 1

    print(f"rest_v = {rest:.6g}")
    for name, value in values:
        print(f"{name} = {value:.6g}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_ngspice_s = {cpu:.3g}")
    print(f"cpu_bench_s = {own.ru_utime + own.ru_stime:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
