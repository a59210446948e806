# ----------------------------------------------------------------------------
# test_tx.py  Bench transmitter pattern, levels and swing checks
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "board"))

import tx  # noqa: E402

WRONG_TAPS = (0.801, -0.199)


# ---- PWL readback ------------------------------------------------------------

def read_pwl(path, source):
    """Corner times and volts of one PWL source in a written tx_src file."""
    lines = Path(path).read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:1] == [source])
    times, volts = [], []
    for line in lines[start + 1:]:
        fields = line.lstrip("+").split()
        if fields == [")"]:
            break
        times.append(tx.spice_number(fields[0]))
        volts.append(float(fields[1]))
    return np.array(times), np.array(volts)


def differential(path):
    times, plus = read_pwl(path, "Vp")
    other, minus = read_pwl(path, "Vn")
    assert np.array_equal(times, other)
    return times, plus - minus


def plateaus(path):
    """Distinct non-zero differential levels that the PWL holds."""
    _, diff = differential(path)
    return sorted({round(abs(value), 6) for value in diff if abs(value) > 1e-9})


def de_emphasis_db(path):
    levels = plateaus(path)
    return 20 * math.log10(levels[-1] / levels[0])


def transition_ratio(path, count, seed):
    """Mean level at bits after a transition over that at repeated bits."""
    bits, centres = tx.sent(count, seed)
    times, diff = differential(path)
    sampled = np.abs(np.interp(centres, times, diff))
    changed = [sampled[k] for k in range(1, count) if bits[k] != bits[k - 1]]
    repeated = [sampled[k] for k in range(1, count) if bits[k] == bits[k - 1]]
    return np.mean(changed) / np.mean(repeated)


@pytest.fixture
def written(tmp_path):
    def make(taps=tx.TAPS, count=127, seed=1):
        return tx.write(tmp_path / f"tx_{count}_{seed}_{taps[1]}.spice", count, seed, taps)
    return make


# ---- Pattern -----------------------------------------------------------------

def test_prbs7_period_and_weight():
    bits = tx.prbs7(254, seed=0x5A)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))


def test_prbs7_polynomial():
    bits = tx.prbs7(300, seed=3)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 300))


def test_every_seed_gives_prbs7():
    for seed in range(1, 128):
        assert sum(tx.prbs7(127, seed)) == 64


def test_sent_matches_prbs7_and_centres():
    bits, centres = tx.sent(40, seed=9, delay=1e-9)
    assert bits == tx.prbs7(40, 9)
    assert centres[0] == pytest.approx(1e-9 + tx.UI / 2)
    assert np.allclose(np.diff(centres), tx.UI)


@pytest.mark.parametrize("seed", [0, 128, -1, "7", 2.0, True])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        tx.prbs7(10, seed)


# ---- Levels ------------------------------------------------------------------

def test_de_emphasis_3p5_db(written):
    assert de_emphasis_db(written()) == pytest.approx(3.50, abs=0.05)


def test_wrong_taps_read_4p41_db(written):
    assert de_emphasis_db(written(WRONG_TAPS)) == pytest.approx(4.41, abs=0.05)


def test_transitions_carry_full_swing(written):
    assert transition_ratio(written(), 127, 1) == pytest.approx(1 / 0.668, rel=0.01)


def test_swapped_tap_sign_is_seen(written):
    swapped = (tx.TAPS[0], -tx.TAPS[1])
    assert transition_ratio(written(swapped), 127, 1) == pytest.approx(0.668, rel=0.01)


def test_bit_polarity_at_centres(written):
    bits, centres = tx.sent(127, 1)
    times, diff = differential(written())
    sampled = np.interp(centres, times, diff)
    assert all((value > 0) == bool(bit) for value, bit in zip(sampled, bits))


def test_open_circuit_swing_and_common_mode(written):
    path = written()
    times, plus = read_pwl(path, "Vp")
    _, minus = read_pwl(path, "Vn")
    assert np.allclose(plus + minus, 2 * tx.COMMON_MODE)
    assert plus.max() - plus.min() == pytest.approx(0.8, rel=1e-3)


def test_edges_are_60_ps(written):
    times, diff = differential(written())
    ramps = [times[k + 1] - times[k] for k in range(len(diff) - 1) if diff[k + 1] != diff[k]]
    assert np.allclose(ramps, 60e-12, atol=1e-15)


# ---- Lead-in and idle --------------------------------------------------------

def test_starts_and_ends_at_differential_zero(written):
    times, diff = differential(written())
    lead_in = tx.LEAD_IN_UI * tx.UI - tx.EDGE / 2
    assert times[0] == 0.0
    assert np.all(diff[times <= lead_in + 1e-15] == 0.0)
    assert diff[-1] == 0.0
    assert times[np.nonzero(diff)[0][0]] > lead_in


def test_first_bit_has_no_history():
    levels = tx.levels([1, 1, 0])
    assert levels[0] == pytest.approx(0.834)
    assert levels[1] == pytest.approx(0.668)
    assert levels[2] == pytest.approx(-1.0)


# ---- Swing into 100 ohm ------------------------------------------------------

def test_swing_into_100_ohm(tmp_path):
    include = tx.write(tmp_path / "tx.spice", 64, seed=5)
    deck = tmp_path / "swing.sp"
    data = tmp_path / "swing.txt"
    deck.write_text(f"""transmitter swing check
.include {include}
Xtx   outp  outn  tx_src
Rload outp  outn  100
.tran 1p 25n
.control
set num_threads=1
set noaskquit
run
let vd = v(outp) - v(outn)
let vs = v(outp) + v(outn)
meas tran high max vd from=1.5n to=23n
meas tran low  min vd from=1.5n to=23n
meas tran mid  avg vs from=1.5n to=23n
let swing = high - low
let cm    = mid / 2
echo "swing = $&swing" > {data}
echo "cm = $&cm" >> {data}
quit
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert data.exists(), result.stdout
    figures = dict(line.split(" = ") for line in data.read_text().splitlines())
    assert float(figures["swing"]) == pytest.approx(0.800, rel=0.02)
    assert float(figures["cm"]) == pytest.approx(0.9, abs=0.005)


# ---- Arguments ---------------------------------------------------------------

def test_command_line_writes_the_same_file(tmp_path):
    path = tmp_path / "cli.spice"
    assert tx.main(["--bits", "50", "--seed", "17", "--ui", "333.333p",
                    "--delay", "1.2n", "--output", str(path)]) == 0
    assert path.read_text() == tx.subckt_text(50, 17, tx.TAPS, 333.333e-12, 1.2e-9)


def test_output_is_deterministic():
    assert tx.subckt_text(200, 33) == tx.subckt_text(200, 33)


@pytest.mark.parametrize("arguments", [
    ["--bits", "abc"],
    ["--bits", "0"],
    ["--bits", "-5"],
    ["--seed", "0"],
    ["--seed", "200"],
    ["--taps", "0.1", "0.9"],
    ["--taps", "0.834"],
    ["--ui", "-333p"],
    ["--ui", "fast"],
    ["--delay", "10p"],
])
def test_garbled_arguments_raise(tmp_path, arguments):
    base = {"--bits": "20", "--output": str(tmp_path / "x.spice")}
    argv = arguments[:]
    for key, value in base.items():
        if key not in argv:
            argv += [key, value]
    with pytest.raises(SystemExit) as stop:
        tx.main(argv)
    assert stop.value.code != 0
    assert not (tmp_path / "x.spice").exists()


def test_missing_output_raises():
    with pytest.raises(SystemExit):
        tx.main(["--bits", "20"])


def test_write_bits_sends_the_pattern(tmp_path):
    path = tx.write_bits(tmp_path / "pulse.spice", [0, 0, 1, 0])
    text = path.read_text()
    assert "pattern of 4 bits" in text and ".subckt tx_src outp outn" in text
    with pytest.raises(ValueError):
        tx.write_bits(tmp_path / "bad.spice", [0, 2])
    with pytest.raises(ValueError):
        tx.write_bits(tmp_path / "empty.spice", [])
