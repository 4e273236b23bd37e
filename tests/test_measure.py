import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from leef import measure
from leef.wrdata import DataError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
F0, Q, GAIN = 10e6, 1.3, 0.8
KINDS = ("lp", "bp", "hp", "notch", "ap")


def biquad(frequency, f0, q, kind):
    # Written out apart from leef.measure so a sign slip there is caught.
    x = np.asarray(frequency) / f0
    denominator = 1 - x**2 + 1j * x / q
    numerator = {"lp": 1, "bp": -1j * x / q, "hp": -x**2, "notch": 1 - x**2, "ap": 1 - x**2 - 1j * x / q}[kind]
    return numerator / denominator


def write_wrdata(path, scale_name, scale, vectors):
    """Write a table the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(np.asarray(values, dtype=float))
    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(start=1e5, stop=1e8, per_decade=40):
    return np.geomspace(start, stop, int(round(per_decade * math.log10(stop / start))) + 1)


def biquad_file(path, frequency=None, gain=GAIN, f0=F0, q=Q):
    frequency = sweep() if frequency is None else frequency
    vectors = {kind: gain * biquad(frequency, f0, q, kind) for kind in KINDS}
    return write_wrdata(path, "frequency", frequency, vectors)


def figures(*argv, capsys):
    assert measure.main([str(arg) for arg in argv]) == 0
    out = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def fails(*argv, capsys):
    assert measure.main([str(arg) for arg in argv]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    return captured.err


# reader

def test_reads_ngspice_layout(tmp_path):
    # Rows as ngspice writes them, trailing blanks included.
    text = (" frequency       v(out)          v(out)          v(in)           v(in)          \n"
            " 1.00000000e+03  9.99960523e-01 -6.28293727e-03  1.00000000e+00  0.00000000e+00 \n"
            " 3.16227766e+03  9.99605372e-01 -1.98613356e-02  1.00000000e+00  0.00000000e+00 \n"
            " 1.00000000e+04  9.96067682e-01 -6.25847783e-02  1.00000000e+00  0.00000000e+00 \n")
    (tmp_path / "ac.txt").write_text(text)
    table = read_wrdata(tmp_path / "ac.txt")
    assert table.scale_name == "frequency"
    assert table.scale[2] == 1e4
    assert table.complex("v(out)")[1] == pytest.approx(0.999605372 - 0.0198613356j)
    assert table.complex("v(in)")[2] == 1.0


# response

@pytest.mark.parametrize("gain", [GAIN, -3e-6])
def test_response_recovers_biquad(tmp_path, capsys, gain):
    result = figures("response", biquad_file(tmp_path / "ac.txt", gain=gain), capsys=capsys)
    assert result["f0_mhz"] == pytest.approx(F0 / 1e6, rel=0.01)
    assert result["q"] == pytest.approx(Q, rel=0.01)
    assert result["gain"] == pytest.approx(gain, rel=0.01)
    assert result["shape_error_pct"] < 0.01
    assert result["notch_depth_db"] < -60


def test_response_catches_lp_hp_swap(tmp_path, capsys):
    frequency = sweep()
    vectors = {kind: GAIN * biquad(frequency, F0, Q, kind) for kind in KINDS}
    vectors["lp"], vectors["hp"] = vectors["hp"], vectors["lp"]
    write_wrdata(tmp_path / "ac.txt", "frequency", frequency, vectors)
    assert figures("response", tmp_path / "ac.txt", capsys=capsys)["shape_error_pct"] > 50


@pytest.mark.parametrize("kind, factor", [("bp", -1), ("lp", 2), ("bp", 2), ("hp", 2), ("notch", 2), ("ap", 2)])
def test_response_catches_one_bad_output(tmp_path, capsys, kind, factor):
    frequency = sweep()
    vectors = {name: GAIN * biquad(frequency, F0, Q, name) for name in KINDS}
    vectors[kind] = factor * vectors[kind]
    write_wrdata(tmp_path / "ac.txt", "frequency", frequency, vectors)
    assert figures("response", tmp_path / "ac.txt", capsys=capsys)["shape_error_pct"] > 20


@pytest.mark.parametrize("kind", ["lp", "ap"])
def test_shape_error_is_the_largest_deviation(tmp_path, capsys, kind):
    # One point off by 5% of G barely moves the fit.
    frequency = sweep()
    vectors = {name: GAIN * biquad(frequency, F0, Q, name) for name in KINDS}
    vectors[kind][80] += 0.05 * GAIN
    write_wrdata(tmp_path / "ac.txt", "frequency", frequency, vectors)
    assert figures("response", tmp_path / "ac.txt", capsys=capsys)["shape_error_pct"] == pytest.approx(5, abs=0.3)


def test_notch_depth_of_shallow_notch(tmp_path, capsys):
    # 1% of the band-pass left in the notch sum, -40 dB at f0
    frequency = sweep()
    vectors = {kind: GAIN * biquad(frequency, F0, Q, kind) for kind in KINDS}
    vectors["notch"] = vectors["notch"] + 0.01 * vectors["bp"]
    write_wrdata(tmp_path / "ac.txt", "frequency", frequency, vectors)
    assert figures("response", tmp_path / "ac.txt", capsys=capsys)["notch_depth_db"] == pytest.approx(-40, abs=0.3)


# drift

@pytest.mark.parametrize("cold, hot, worst", [(9.6e6, 10.2e6, 4.0), (9.9e6, 10.5e6, 5.0)])
def test_drift_takes_worst_end(tmp_path, capsys, cold, hot, worst):
    paths = [pulse_file(tmp_path / f"{label}.txt", label, f0, 2.0)
             for label, f0 in (("m40", cold), ("27", F0), ("85", hot))]
    result = figures("drift", *paths, capsys=capsys)
    assert result["f0_m40_mhz"] == pytest.approx(cold / 1e6, rel=1e-3)
    assert result["f0_27_mhz"] == pytest.approx(F0 / 1e6, rel=1e-3)
    assert result["f0_85_mhz"] == pytest.approx(hot / 1e6, rel=1e-3)
    assert result["f0_drift_pct"] == pytest.approx(worst, abs=0.05)


# quality

def pulse_file(path, name, f0, q, pulse_at=5e-6, stop=7e-6, drift=0.0, seed=1):
    """Band-pass answer of a biquad to a 20 ns current triangle, on uneven steps as ngspice writes them."""
    from scipy.signal import lsim
    fine = np.arange(0, stop, 0.05e-9)
    pulse = 1e-7 * np.clip(1 - np.abs(fine - pulse_at - 10e-9) / 10e-9, 0, None)
    w0 = 2 * math.pi * f0
    _, answer, _ = lsim(([2e-6 * w0 / q, 0], [1, w0 / q, w0**2]), pulse, fine)
    answer = answer / 1e-6 + 3e-8 + drift * fine
    steps = np.random.default_rng(seed).integers(4, 36, len(fine) // 4)
    pick = np.unique(np.concatenate([np.cumsum(steps), np.searchsorted(fine, pulse_at + np.array([0, 10e-9, 20e-9]))]))
    pick = np.append(pick[pick < len(fine) - 1], len(fine) - 1)
    return write_wrdata(path, "time", fine[pick], {f"bp_{name}": answer[pick], f"src_{name}": pulse[pick]})


@pytest.mark.parametrize("q1, q4", [(1.0, 4.0), (1.05, 3.6)])
def test_quality_from_pulses(tmp_path, capsys, q1, q4):
    one = pulse_file(tmp_path / "q1.txt", "q1", 9e6, q1)
    four = pulse_file(tmp_path / "q4.txt", "q4", 11e6, q4)
    result = figures("quality", one, four, capsys=capsys)
    assert result["q1"] == pytest.approx(q1, rel=0.005)
    assert result["q4"] == pytest.approx(q4, rel=0.005)
    assert result["q1_error_pct"] == pytest.approx(100 * abs(q1 - 1) / 1, abs=0.5)
    assert result["q4_error_pct"] == pytest.approx(100 * abs(q4 - 4) / 4, abs=0.5)


def test_quality_takes_out_a_slow_drift(tmp_path, capsys):
    one = pulse_file(tmp_path / "q1.txt", "q1", 9e6, 1.2, drift=2e-3)
    four = pulse_file(tmp_path / "q4.txt", "q4", 9e6, 4.4, drift=-2e-3)
    result = figures("quality", one, four, capsys=capsys)
    assert result["q1"] == pytest.approx(1.2, rel=0.005)
    assert result["q4"] == pytest.approx(4.4, rel=0.005)


def test_quality_runs_in_the_wrong_order_fail(tmp_path, capsys):
    one = pulse_file(tmp_path / "q1.txt", "q1", 9e6, 1.0)
    four = pulse_file(tmp_path / "q4.txt", "q4", 9e6, 4.0)
    assert "no vector 'src_q1'" in fails("quality", four, one, capsys=capsys)


def test_quality_record_cut_before_the_ring_down_fails(tmp_path, capsys):
    one = pulse_file(tmp_path / "q1.txt", "q1", 9e6, 1.0)
    four = pulse_file(tmp_path / "q4.txt", "q4", 3e6, 30.0, stop=5.6e-6)
    assert "not settled" in fails("quality", one, four, capsys=capsys)


def test_quality_without_a_pulse_fails(tmp_path, capsys):
    one = pulse_file(tmp_path / "q1.txt", "q1", 9e6, 1.0)
    time = np.linspace(0, 7e-6, 7001)
    four = write_wrdata(tmp_path / "q4.txt", "time", time, {"bp_q4": np.full_like(time, 1e-8),
                                                           "src_q4": np.zeros_like(time)})
    assert "no pulse" in fails("quality", one, four, capsys=capsys)


# thd

def jittered_time(stop, mean_step, seed=1):
    steps = mean_step * np.random.default_rng(seed).uniform(0.2, 1.8, int(1.2 * stop / mean_step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def test_thd_on_uneven_steps(tmp_path, capsys):
    frequency = 1e6
    time = jittered_time(12 / frequency, 1 / (80 * frequency))
    harmonic = 10 ** (-40 / 20) / math.sqrt(2)
    phase = 2 * math.pi * frequency * time + 0.7
    lp = 0.1 + 2e-6 * (np.sin(phase) + harmonic * np.sin(2 * phase + 0.3) + harmonic * np.cos(3 * phase))
    write_wrdata(tmp_path / "thd.txt", "time", time, {"lp": lp})
    result = figures("thd", tmp_path / "thd.txt", "--freq", frequency, "--periods", 10, capsys=capsys)
    assert result["thd_dbc"] == pytest.approx(-40, abs=0.3)
    assert result["fundamental"] == pytest.approx(2e-6, rel=0.01)
    assert result["offset"] == pytest.approx(0.1, abs=2e-8)


def test_thd_offset_keeps_its_sign(tmp_path, capsys):
    frequency = 1e6
    time = jittered_time(6 / frequency, 1 / (80 * frequency))
    lp = -0.8e-6 + 0.4e-6 * np.sin(2 * math.pi * frequency * time)
    write_wrdata(tmp_path / "thd.txt", "time", time, {"lp": lp})
    result = figures("thd", tmp_path / "thd.txt", "--freq", frequency, "--periods", 4, capsys=capsys)
    assert result["offset"] == pytest.approx(-0.8e-6, abs=2e-9)
    assert result["fundamental"] == pytest.approx(0.4e-6, rel=0.01)


# settle

@pytest.mark.parametrize("step", [1.0, -1.0])
def test_settle_on_exponential(tmp_path, capsys, step):
    # Steps of 30 and 130 ns in turn put the 2% crossing (735 ns) mid-step,
    # so it must be interpolated to land within 2%.
    edge, tau = 1e-6, 0.1879e-6
    time = edge + np.concatenate([[-1e-6, -0.5e-6], np.cumsum(np.tile([30e-9, 130e-9], 44)) - 30e-9])
    lp = 0.3 + step * np.where(time > edge, 1 - np.exp(-(time - edge) / tau), 0.0)
    write_wrdata(tmp_path / "wake.txt", "time", time, {"lp": lp})
    result = figures("settle", tmp_path / "wake.txt", "--edge", edge, "--tol", 0.02, "--vector", "lp",
                     capsys=capsys)
    assert result["settle_us"] == pytest.approx(tau * math.log(50) * 1e6, rel=0.02)


def test_settle_of_a_later_step_in_one_record(tmp_path, capsys):
    # A wake to +1 with tau, then a step to -1 at 3 us with 2 tau: each window
    # must give its own time, so a swapped or missing cut is caught.
    tau = 0.1e-6
    time = np.linspace(0, 6e-6, 6001)
    wake = np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / tau), 0.0)
    later = np.where(time > 3e-6, -2 * (1 - np.exp(-(time - 3e-6) / (2 * tau))), 0.0)
    write_wrdata(tmp_path / "wake.txt", "time", time, {"lp": wake + later})
    first = figures("settle", tmp_path / "wake.txt", "--edge", 1e-6, "--end", 3e-6, capsys=capsys)
    assert first == {"settle_us": pytest.approx(tau * math.log(50) * 1e6, rel=0.02)}
    second = figures("settle", tmp_path / "wake.txt", "--edge", 3e-6, "--name", "step_settle_us", capsys=capsys)
    # the band is 2 % of the whole 2 V step, reached after 2 tau ln 50
    assert second == {"step_settle_us": pytest.approx(2 * tau * math.log(50) * 1e6, rel=0.02)}


def test_settle_end_outside_the_record_fails(tmp_path, capsys):
    time = np.linspace(0, 2e-6, 201)
    write_wrdata(tmp_path / "wake.txt", "time", time, {"lp": np.tanh(time / 1e-7)})
    assert "outside the record" in fails("settle", tmp_path / "wake.txt", "--edge", 1e-7, "--end", 5e-6,
                                         capsys=capsys)


# failures

def test_missing_file_fails_from_the_shell(tmp_path):
    run = subprocess.run([sys.executable, "-m", "leef.measure", "response", str(tmp_path / "none.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1
    assert "no such file" in run.stderr


DAMAGE = {
    "text": (lambda lines: lines[:5] + [lines[5].replace("e-0", "x-0", 1)] + lines[6:], "not a number"),
    "columns": (lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:], "columns"),
    "nan": (lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1] + ["nan"])] + lines[6:], "NaN"),
    "vector": (lambda lines: [lines[0].replace("ap ", "xx ")] + lines[1:], "no vector 'ap'"),
    "short": (lambda lines: lines[:3], "data rows"),
    "band": (lambda lines: [lines[0]] + lines[50:], "does not cover"),
    "header": (lambda lines: [lines[0].replace("frequency", "v(out)   ")] + lines[1:], "expected frequency or time"),
    "empty": (lambda lines: [], "empty"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_garbled_response_file_fails(tmp_path, capsys, damage):
    change, reason = DAMAGE[damage]
    path = biquad_file(tmp_path / "ac.txt")
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    assert reason in fails("response", path, capsys=capsys)


def test_zero_response_fails(tmp_path, capsys):
    path = biquad_file(tmp_path / "ac.txt", gain=0.0)
    assert "zero" in fails("response", path, capsys=capsys)


def test_drift_peak_at_sweep_edge_fails(tmp_path, capsys):
    paths = [pulse_file(tmp_path / f"{label}.txt", label, f0, q)
             for label, f0, q in (("m40", 10e6, 2.0), ("27", 10e6, 2.0), ("85", 1.5e6, 0.5))]
    assert "edge of the sweep" in fails("drift", *paths, capsys=capsys)


def test_short_thd_record_fails(tmp_path, capsys):
    time = np.linspace(0, 5e-6, 1001)
    write_wrdata(tmp_path / "thd.txt", "time", time, {"lp": np.sin(2e6 * math.pi * time)})
    assert "shorter" in fails("thd", tmp_path / "thd.txt", "--freq", 1e6, "--periods", 10, capsys=capsys)


def test_unsettled_record_fails(tmp_path, capsys):
    time = np.linspace(0, 4e-6, 401)
    write_wrdata(tmp_path / "wake.txt", "time", time, {"lp": np.where(time > 1e-6, np.sin(1e7 * time), 0)})
    assert "settle" in fails("settle", tmp_path / "wake.txt", "--edge", 1e-6, capsys=capsys)


def test_wrong_scale_fails(tmp_path, capsys):
    path = biquad_file(tmp_path / "ac.txt")
    assert "expected time" in fails("settle", path, "--edge", 1e-6, capsys=capsys)


def test_reader_rejects_repeated_scale(tmp_path):
    (tmp_path / "x.txt").write_text(" time lp time hp\n 0 1 0 1\n 1 2 1 2\n 2 3 2 3\n")
    with pytest.raises(DataError, match="wr_singlescale"):
        read_wrdata(tmp_path / "x.txt")


# headroom

SHOW_LISTING = """ VBIC: Vertical Bipolar Inter-Company Model
     device     q.xa.xdut.xc1.q1     q.xa.xdut.xc1.q2
      model xa.xdut.xc1.q1:npn xa.xdut.xc1.q2:npn
        vbe              0.70               0.80
        vbc             -0.30              -0.05
     device     q.xla.xq1
      model xla.q1:npn
        vbe              0.70
        vbc             -1.50
"""


def test_headroom_takes_the_largest_vce_under_the_prefix(tmp_path):
    path = tmp_path / "show.txt"
    path.write_text(SHOW_LISTING)
    figures, worst = measure.headroom(str(path), "q.xa.xdut.")
    assert figures["vce_max_v"] == pytest.approx(1.0)
    assert figures["npn_count"] == 2
    assert worst == "q.xa.xdut.xc1.q1"


def test_headroom_worst_in_either_order(tmp_path):
    path = tmp_path / "show.txt"
    path.write_text(SHOW_LISTING.replace("-0.30", "-0.01").replace("-0.05", "-0.60"))
    figures, worst = measure.headroom(str(path), "q.xa.xdut.")
    assert figures["vce_max_v"] == pytest.approx(1.4)
    assert worst == "q.xa.xdut.xc1.q2"


def test_headroom_garbled_or_missing_fails(tmp_path, capsys):
    path = tmp_path / "show.txt"
    path.write_text(SHOW_LISTING.replace("0.80", "0.8x"))
    assert measure.main(["headroom", str(path), "--prefix", "q.xa."]) == 1
    assert "unreadable" in capsys.readouterr().err
    path.write_text(SHOW_LISTING.replace("        vbc             -0.30              -0.05\n", ""))
    assert measure.main(["headroom", str(path), "--prefix", "q.xa."]) == 1
    assert measure.main(["headroom", str(tmp_path / "none.txt"), "--prefix", "q.xa."]) == 1
    assert capsys.readouterr().out == ""
