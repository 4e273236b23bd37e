"""Figures of the LEEF filter testbenches, printed as `name = number` lines."""

import argparse
import cmath
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from leef.netlist import NetlistError, compare, device_name, read_control_lines, read_listing
from leef.oppoint import largest_difference, read_op_raw
from leef.wrdata import DataError, read_wrdata

KINDS = ("lp", "bp", "hp", "notch", "ap")

# fit bands as multiples of f0
RESPONSE_BAND = (0.1, 3.0)
QUALITY_BAND = (0.5, 2.0)
Q_RANGE = (0.1, 100.0)

# Dynamic-range floor for dB figures of an exact zero.
FLOOR_DB = -300.0


class FitError(RuntimeError):
    """A fit or measurement that does not give a trustworthy figure."""


# biquad model

def biquad(frequency, f0, q, kind):
    """Unit-gain response of one biquad output; the band-pass output is inverted."""
    s = 1j * np.asarray(frequency) / f0
    denominator = s * s + s / q + 1
    numerator = {
        "lp": 1.0,
        "bp": -s / q,
        "hp": s * s,
        "notch": s * s + 1,
        "ap": s * s - s / q + 1,
    }[kind]
    return numerator / denominator


def _stack(responses, frequency, f0, q):
    return np.concatenate([biquad(frequency, f0, q, kind) for kind in responses])


def _real_gain(model, data):
    # Least-squares real gain of a complex model against complex data.
    return np.real(np.vdot(model, data)) / np.real(np.vdot(model, model))


def _grid_guess(frequency, responses, f0_range):
    # Coarse search over f0 and Q on a thinned sweep, with the gain solved in
    # closed form, so the local fit starts in the right valley.
    pick = np.unique(np.linspace(0, len(frequency) - 1, min(len(frequency), 200)).astype(int))
    f = frequency[pick]
    f0_grid = np.geomspace(*f0_range, 60)[:, None, None]
    q_grid = np.geomspace(0.3, 30.0, 40)[None, :, None]
    cross = np.zeros((60, 40))
    power = np.zeros((60, 40))
    for kind, values in responses.items():
        model = biquad(f[None, None, :], f0_grid, q_grid, kind)
        cross += np.real(np.sum(np.conj(model) * values[pick], axis=2))
        power += np.sum(np.abs(model) ** 2, axis=2)
    row, column = np.unravel_index(np.argmax(cross ** 2 / power), cross.shape)
    return float(f0_grid[row, 0, 0]), float(q_grid[0, column, 0])


def _fit(frequency, responses, f0, q, f0_range):
    data = np.concatenate(list(responses.values()))
    scale = math.sqrt(np.mean(np.abs(data) ** 2))
    if not scale > 0:
        raise FitError("the responses are zero in the fit band")
    data = data / scale

    def residual(parameters):
        f0_fit, q_fit = np.exp(parameters)
        model = _stack(responses, frequency, f0_fit, q_fit)
        error = data - _real_gain(model, data) * model
        return np.concatenate([error.real, error.imag])

    # f0 is held where its band fits in the sweep, so a badly wrong response
    # still gives a fit, and a large shape error, instead of a runaway.
    lower = np.log([f0_range[0], Q_RANGE[0]])
    upper = np.log([f0_range[1], Q_RANGE[1]])
    start = np.clip(np.log([f0, q]), lower, upper)
    result = least_squares(residual, start, bounds=(lower, upper), max_nfev=400)
    f0_fit, q_fit = np.exp(result.x)
    if result.status <= 0 or not (np.isfinite(f0_fit) and np.isfinite(q_fit)):
        raise FitError(f"biquad fit did not converge ({result.message})")
    gain = _real_gain(_stack(responses, frequency, f0_fit, q_fit), data) * scale
    if not gain != 0:
        raise FitError("biquad fit gives zero gain")
    return float(f0_fit), float(q_fit), float(gain)


def fit_band(frequency, responses, band, min_points):
    """Fit one f0, Q and real gain to complex responses over band[0] f0 to band[1] f0.

    The band moves with f0, so the fit is repeated until the set of points in
    the band no longer changes. f0 is bounded so that its band stays inside
    the sweep, and a fit that ends on that bound is an error.
    """
    f0_range = (frequency[0] / band[0], frequency[-1] / band[1])
    if not f0_range[0] < f0_range[1]:
        raise DataError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz is narrower than the fit band "
                        f"{band[0]:g} f0 to {band[1]:g} f0")
    f0, q = _grid_guess(frequency, responses, f0_range)
    inside = None
    for _ in range(6):
        previous = inside
        inside = (frequency >= band[0] * f0) & (frequency <= band[1] * f0)
        if np.array_equal(inside, previous):
            break
        if np.count_nonzero(inside) < min_points:
            raise DataError(f"{np.count_nonzero(inside)} points between {band[0]:g} f0 and "
                            f"{band[1]:g} f0 (f0 near {f0 / 1e6:.4g} MHz), at least {min_points} needed")
        selected = {kind: values[inside] for kind, values in responses.items()}
        f0, q, gain = _fit(frequency[inside], selected, f0, q, f0_range)
    else:
        raise FitError("fit band does not settle")

    # A fit that stops on an f0 limit wants a band beyond the sweep.
    if min(abs(math.log(f0 / limit)) for limit in f0_range) < 1e-6:
        raise DataError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover the fit band "
                        f"{band[0]:g} f0 to {band[1]:g} f0 (the fit runs into the sweep edge at "
                        f"f0 = {f0 / 1e6:.4g} MHz)")
    return f0, q, gain, inside


def _log_interp(frequency, values, at):
    # Real and imaginary parts separately, so a notch zero is not smeared.
    x = np.log(frequency)
    return complex(np.interp(math.log(at), x, values.real) + 1j * np.interp(math.log(at), x, values.imag))


def _db(ratio):
    return max(20 * math.log10(ratio), FLOOR_DB) if ratio > 0 else FLOOR_DB


# measurements

def response(table):
    """Fit one biquad to LP, BP, HP, notch and all-pass at once.

    shape_error_pct is the largest |H - H_fit| / |G| of the five outputs over
    f0/10 to 3 f0. notch_depth_db is |notch| / |G| at the fitted f0.
    """
    frequency = table.scale
    responses = {kind: table.complex(kind) for kind in KINDS}
    f0, q, gain, inside = fit_band(frequency, responses, RESPONSE_BAND, min_points=10)

    shape_error = 0.0
    for kind, values in responses.items():
        error = values[inside] - gain * biquad(frequency[inside], f0, q, kind)
        shape_error = max(shape_error, float(np.max(np.abs(error))) / abs(gain))
    notch = _log_interp(frequency, responses["notch"], f0)
    return {
        "f0_mhz": f0 / 1e6,
        "q": q,
        "gain": gain,
        "shape_error_pct": 100 * shape_error,
        "notch_depth_db": _db(abs(notch) / abs(gain)),
    }


def peak_frequency(frequency, values, name="response"):
    """Frequency of the |values| peak, from a parabola in dB against log frequency.

    A band-pass magnitude is symmetric about f0 on these axes, so the vertex
    of three points around the largest sample lands close to f0.
    """
    magnitude = np.abs(values)
    if not np.any(magnitude > 0):
        raise DataError(f"{name} is zero over the whole sweep")
    index = int(np.argmax(magnitude))
    if index == 0 or index == len(values) - 1:
        raise DataError(f"{name} peaks at the edge of the sweep ({frequency[index]:.4g} Hz)")
    x = np.log(frequency[index - 1:index + 2] / frequency[index])
    y = 20 * np.log10(np.maximum(magnitude[index - 1:index + 2], 1e-300))
    curvature, slope, _ = np.polyfit(x, y, 2)
    if not curvature < 0:
        raise FitError(f"{name} has a flat peak")
    return float(frequency[index] * math.exp(-slope / (2 * curvature)))


def drift(tables):
    """f0 at -40, 27 and 85 C from the band-pass peak of three pulse runs, and the largest shift from 27 C."""
    f0 = {}
    for label, table in zip(("m40", "27", "85"), tables):
        frequency, values = pulse_response(table, f"bp_{label}", f"src_{label}", per_decade=120)
        f0[label] = peak_frequency(frequency, values, f"bp_{label}")
    shift = max(abs(f0[label] - f0["27"]) for label in ("m40", "85"))
    return {
        "f0_m40_mhz": f0["m40"] / 1e6,
        "f0_27_mhz": f0["27"] / 1e6,
        "f0_85_mhz": f0["85"] / 1e6,
        "f0_drift_pct": 100 * shift / f0["27"],
    }


def pulse_response(table, output, source, per_decade=40):
    """Complex response of `output` to `source` from one current pulse, on a log grid.

    The source is zero but for one short pulse, and the record runs on until
    the output has rung down. The output is taken over the window from the
    pulse to the end, less the straight line through its means over the tenth
    of the window before the pulse and over the last tenth, which removes what
    is left of the settling before the pulse. The ratio of the Fourier
    integrals of output and source is the response at per_decade points a
    decade from 4/T to 60/T, where T is the window. Both integrals are taken
    on one uniform grid, the output from a cubic spline and the source
    linearly, as ngspice steps a PWL source.
    """
    time = table.scale
    drive, out = table.real(source), table.real(output)
    peak = float(np.max(np.abs(drive)))
    if not peak > 0:
        raise DataError(f"{table.path}: '{source}' holds no pulse")
    start = float(time[np.argmax(np.abs(drive) > 0.01 * peak)])
    window = float(time[-1]) - start
    if not window > 0 or start - 0.1 * window < time[0]:
        raise DataError(f"{table.path}: the record does not hold a tenth of its window before the pulse at "
                        f"{start:.4g} s")

    count = 16384
    tenth = count // 10
    spline = CubicSpline(time, out)
    grid = start + np.arange(-tenth, count) * (window / count)
    values = spline(grid)
    level_before, level_after = float(np.mean(values[:tenth])), float(np.mean(values[-tenth:]))
    slope = (level_after - level_before) / window
    values = values - (level_before + slope * (grid - start + 0.05 * window))
    before, settled, grid = values[:tenth], values[tenth:], grid[tenth:]
    swing = float(np.max(np.abs(settled)))
    if not swing > 0:
        raise FitError(f"{table.path}: '{output}' does not answer the pulse")
    for name, part in (("before the pulse", before), ("in the last tenth", settled[-tenth:])):
        wander = float(np.max(np.abs(part)))
        if not wander <= 0.01 * swing:
            raise FitError(f"{table.path}: '{output}' moves by {wander / swing:.3g} of its answer {name}, "
                           f"so it is not settled")

    applied = np.interp(grid, time, drive)
    frequency = np.geomspace(4 / window, 60 / window, int(round(per_decade * math.log10(15))) + 1)
    phase = np.exp(-2j * np.pi * np.outer(frequency, grid - start))
    source_spectrum = phase @ applied
    if not np.all(np.abs(source_spectrum) > 1e-3 * np.abs(source_spectrum[0])):
        raise DataError(f"{table.path}: the pulse in '{source}' is too long for the window")
    return frequency, (phase @ settled) / source_spectrum


def quality(tables):
    """Q of the band-pass output at the Q = 1 and Q = 4 settings.

    Each response comes from the band-pass pulse response of one run
    (pulse_response) and is fitted with a band-pass biquad (f0, Q, real
    gain) over f0/2 to 2 f0.
    """
    figures = {}
    for (name, target), table in zip((("q1", 1.0), ("q4", 4.0)), tables):
        frequency, values = pulse_response(table, f"bp_{name}", f"src_{name}")
        _, q, _, _ = fit_band(frequency, {"bp": values}, QUALITY_BAND, min_points=5)
        figures[name] = q
        figures[f"{name}_error_pct"] = 100 * abs(q - target) / target
    return figures


def thd(table, frequency, periods, vector="lp", points_per_period=256, harmonics=10):
    """THD of harmonics 2 to `harmonics` over the last `periods` whole periods, and the mean.

    The record is resampled on a uniform grid with a cubic spline, because
    ngspice time steps are not uniform, and the grid spans exactly the
    window so every harmonic falls on one FFT bin.
    """
    time, signal = table.scale, table.real(vector)
    period = 1 / frequency
    start = time[-1] - periods * period
    if start < time[0]:
        raise DataError(f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    if len(time) - first < 2 * harmonics * periods:
        raise DataError(f"{len(time) - first} samples in the last {periods} periods, "
                        f"at least {2 * harmonics} per period needed")

    spline = CubicSpline(time[first:], signal[first:])
    count = periods * points_per_period
    grid = start + np.arange(count) * (period / points_per_period)
    window = spline(grid)
    amplitude = 2 * np.abs(np.fft.rfft(window)) / count
    fundamental = amplitude[periods]
    if not fundamental > 0:
        raise DataError(f"no fundamental at {frequency:g} Hz in '{vector}'")
    harmonic_power = sum(amplitude[k * periods] ** 2 for k in range(2, harmonics + 1))
    ratio = harmonic_power / fundamental ** 2
    return {
        "thd_dbc": max(10 * math.log10(ratio), FLOOR_DB) if ratio > 0 else FLOOR_DB,
        "fundamental": float(fundamental),
        "offset": float(np.mean(window)),
    }


def settle(table, edge, tolerance=0.02, vector="lp", end=None, name="settle_us"):
    """Settling time after `edge`, in microseconds, printed under `name`.

    With `end`, the record is cut there first, so that one record can hold a
    wake and a later input step.

    The final value is the time average over the last 2% of the record and
    the initial value is the last sample at or before the edge. The result
    is the last time the signal is outside final +- tolerance x
    |final - initial|, taken at the linearly interpolated crossing of that
    band, minus the edge. For an output that starts from zero this is the
    same as a band of tolerance x |final|.
    """
    time, signal = table.scale, table.real(vector)
    if end is not None:
        if not time[0] < end <= time[-1]:
            raise DataError(f"end at {end:.4g} s is outside the record")
        keep = time <= end
        time, signal = time[keep], signal[keep]
    window_start = time[-1] - 0.02 * (time[-1] - time[0])
    if not time[0] <= edge < window_start:
        raise DataError(f"edge at {edge:.4g} s is outside the record before its last 2%")

    # final value
    inside = time > window_start
    window_time = np.concatenate([[window_start], time[inside]])
    window_signal = np.concatenate([[np.interp(window_start, time, signal)], signal[inside]])
    final = np.trapezoid(window_signal, window_time) / (time[-1] - window_start)

    # Take the last sample at or before the edge, so that a step between
    # samples does not leak into the initial value.
    first = int(np.searchsorted(time, edge, side="right")) - 1
    initial = signal[first]
    band = tolerance * abs(final - initial)
    if not band > 0:
        raise DataError(f"'{vector}' does not change after the edge")

    times, values = time[first:], signal[first:]
    last = int(np.flatnonzero(np.abs(values - final) > band)[-1])
    if last == len(values) - 1:
        raise FitError(f"'{vector}' has not settled by the end of the record")

    level = final + math.copysign(band, values[last] - final)
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    if crossing > window_start:
        raise DataError(f"'{vector}' settles inside the last 2% of the record, which sets the final value")
    return {name: max(crossing - edge, 0.0) * 1e6}


# loop gain

# largest node difference between the operating points of the two injection runs, in V
SAME_OPERATING_POINT = 1e-3

def tian_loop_gain(volt_v, volt_i, curr_v, curr_i):
    """Loop gain at one break point from Tian's double injection, both injections of unit size.

    The break is a series voltage source between the driven side of the loop and its sense side.
    In the voltage run the source gives v(sense) - v(driven) = 1; in the current run it is 0 V and
    1 A is injected at the sense side. v is the sense-side voltage and i the current through the
    source from the sense side to the driven side, in each run. For a loop with no reverse
    transmission this is the return ratio, loading on both sides included.
    """
    cross = 2 * (volt_i * curr_v - volt_v * curr_i) + volt_v + curr_i
    return cross / (1 - cross)


def _crossing(x, y, level, k):
    # Linear crossing of y = level between samples k and k + 1.
    return x[k] + (level - y[k]) / (y[k + 1] - y[k]) * (x[k + 1] - x[k])


def stability(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain that is positive at low frequency.

    Every crossing of |T| = 1 is found, on dB against log frequency, and the one with the least
    margin is reported. The phase is unwrapped from the lowest frequency, where it must lie
    within 90 degrees of zero.
    """
    magnitude = np.abs(loop)
    if not np.all(magnitude > 0):
        raise DataError("loop gain is zero at some frequency")
    gain_db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not gain_db[0] > 0:
        raise DataError(f"loop gain is {gain_db[0]:.3g} dB at the lowest frequency, below unity")
    if not abs(phase[0]) < 90:
        raise DataError(f"loop gain phase is {phase[0]:.4g} deg at the lowest frequency "
                        "(positive feedback, or the break is reversed)")
    above = gain_db > 0
    steps = np.flatnonzero(above[:-1] != above[1:])
    if steps.size == 0:
        raise DataError(f"loop gain does not fall to unity by {frequency[-1]:.4g} Hz")

    log_frequency = np.log(frequency)
    margins = []
    for k in steps:
        at = _crossing(log_frequency, gain_db, 0.0, k)
        margins.append((180 + float(np.interp(at, log_frequency[k:k + 2], phase[k:k + 2])), math.exp(at)))
    margin, ugf = min(margins)
    return {"phase_margin_deg": margin, "ugf_mhz": ugf / 1e6}, len(margins)


def loop(table, frequency):
    """Phase margin and UGF of a loop by Tian's method, and Zg at `frequency`.

    The table holds the four responses of tian_loop_gain. The current of the second run is
    injected at the break with the loop closed, so its voltage per ampere is the loop's own
    output impedance.
    """
    scale = table.scale
    if not scale[0] <= frequency <= scale[-1]:
        raise DataError(f"{frequency:.4g} Hz is outside the sweep")
    gain = tian_loop_gain(*(table.complex(name) for name in ("volt_v", "volt_i", "curr_v", "curr_i")))
    figures, count = stability(scale, gain)
    impedance = _log_interp(scale, table.complex("curr_v"), frequency)
    figures["zg_ohm"] = abs(impedance)
    figures["zg_phase_deg"] = math.degrees(cmath.phase(impedance))
    return figures, count


# headroom

def read_show_table(path):
    """Devices and their vbe and vbc from an ngspice `show q : vbe vbc` listing."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    devices, vbe, vbc = [], [], []
    for words in lines:
        key = words[0]
        if key == "device":
            devices.extend(words[1:])
        elif key in ("vbe", "vbc"):
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise DataError(f"{path}: unreadable {key} row: {' '.join(words)}") from None
            (vbe if key == "vbe" else vbc).extend(values)
        elif key == "model" or (len(words) > 1 and words[1] == "Vertical"):
            continue
        else:
            raise DataError(f"{path}: unexpected line: {' '.join(words)}")
    if not devices:
        raise DataError(f"{path}: no devices listed")
    if not len(devices) == len(vbe) == len(vbc):
        raise DataError(f"{path}: {len(devices)} devices but {len(vbe)} vbe and {len(vbc)} vbc values")
    return devices, np.array(vbe), np.array(vbc)


def headroom(path, prefix):
    """Largest collector-emitter voltage (vbe - vbc) among the devices under a name prefix."""
    devices, vbe, vbc = read_show_table(path)
    chosen = [index for index, name in enumerate(devices) if name.startswith(prefix)]
    if not chosen:
        raise DataError(f"{path}: no device under {prefix}")
    vce = vbe[chosen] - vbc[chosen]
    worst = chosen[int(np.argmax(vce))]
    return {"vce_max_v": float(np.max(vce)), "npn_count": len(chosen)}, devices[worst]


def peak_vce(tables, devices):
    """Largest Vce of any device at any time over wrdata tables of one vector a device.

    Every table must hold exactly one vector for each name in `devices`. Returns the figures and,
    for each table, its peak with the device and the time.
    """
    peaks = []
    for table in tables:
        held = {device_name(name) for name in table.vectors}
        if held != set(devices):
            missing = sorted(set(devices) - held)
            extra = sorted(held - set(devices))
            raise DataError(f"{table.path}: {len(missing)} devices without a vector "
                            f"({', '.join(missing[:3]) or 'none'}), {len(extra)} vectors of no listed "
                            f"device ({', '.join(extra[:3]) or 'none'})")
        best = None
        for name in table.vectors:
            values = table.real(name)
            k = int(np.argmax(values))
            if best is None or values[k] > best[0]:
                best = (float(values[k]), name, float(table.scale[k]))
        peaks.append((table.path, *best))
    _, value, _, time = max(peaks, key=lambda peak: peak[1])
    return {"vce_peak_v": value, "vce_peak_us": time * 1e6}, peaks


# command line

class _Parser(argparse.ArgumentParser):
    # Usage errors are one line too, like every other failure.
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _number(text):
    # Plain floats and SPICE scale suffixes (1u, 10meg).
    lowered = text.strip().lower()
    for suffix in ("meg", *"fpnumkg"):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None


def _positive(text):
    value = _number(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def _count(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number of periods")
    return value


def _fraction(text):
    value = _number(text)
    if not 0 < value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not between 0 and 1")
    return value


def _parser():
    parser = _Parser(prog="python3 -m leef.measure", description="Figures of the LEEF testbenches.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="SUBCOMMAND")

    command = commands.add_parser("response", help="f0, Q, gain and shape error of the five outputs")
    command.add_argument("file")

    command = commands.add_parser("drift", help="f0 drift over temperature from pulse responses")
    command.add_argument("file", help="the -40 C run")
    command.add_argument("more", nargs=2, help="the 27 C and 85 C runs")

    command = commands.add_parser("quality", help="Q error at the Q = 1 and 4 settings from pulse responses")
    command.add_argument("file", help="the Q = 1 run")
    command.add_argument("other", help="the Q = 4 run")

    command = commands.add_parser("thd", help="THD of a transient output")
    command.add_argument("file")
    command.add_argument("--freq", type=_positive, required=True, help="fundamental in Hz")
    command.add_argument("--periods", type=_count, required=True, help="whole periods at the end of the record")
    command.add_argument("--vector", default="lp")

    command = commands.add_parser("loop", help="phase margin, UGF and Zg by Tian's double injection")
    command.add_argument("file")
    command.add_argument("--freq", type=_positive, required=True, help="frequency of Zg in Hz")
    command.add_argument("--ops", nargs=2, metavar="RAW", help="operating points of the two runs, which must agree")

    command = commands.add_parser("headroom", help="largest Vce from an ngspice show listing")
    command.add_argument("file")
    command.add_argument("--prefix", required=True, help="device name prefix, such as q.xa.xdut.")

    command = commands.add_parser("vce", help="largest Vce over wrdata tables of one vector a device")
    command.add_argument("file")
    command.add_argument("more", nargs="*", help="further tables, such as a second run")
    command.add_argument("--listing", required=True, help="`listing e` output of the run")
    command.add_argument("--list", required=True, help="the deck's Vce list, written by leef.netlist")

    command = commands.add_parser("start", help="largest node difference between two operating points")
    command.add_argument("file")
    command.add_argument("other")

    command = commands.add_parser("settle", help="settling time after an edge")
    command.add_argument("file")
    command.add_argument("--edge", type=_number, required=True, help="edge time in s")
    command.add_argument("--tol", type=_fraction, default=0.02, help="band as a fraction of the step")
    command.add_argument("--vector", default="lp")
    command.add_argument("--end", type=_number, help="cut the record here, in s")
    command.add_argument("--name", default="settle_us", help="name of the printed figure")
    return parser


def _run(arguments):
    if arguments.command == "headroom":
        figures, worst = headroom(arguments.file, arguments.prefix)
        print(f"worst device: {worst}", file=sys.stderr)
        return figures
    if arguments.command == "start":
        difference, node = largest_difference(read_op_raw(arguments.file), read_op_raw(arguments.other))
        print(f"largest difference at {node}", file=sys.stderr)
        return {"start_difference_mv": difference * 1e3}
    if arguments.command == "vce":
        expected = read_control_lines(arguments.list)
        problems = compare(read_listing(arguments.listing), expected)
        if problems:
            more = f" and {len(problems) - 3} more" if len(problems) > 3 else ""
            raise DataError(f"the Vce list {arguments.list} does not match the netlist that ran: "
                            f"{'; '.join(problems[:3])}{more} (python3 -m leef.netlist writes it anew)")
        tables = [read_wrdata(path) for path in [arguments.file, *arguments.more]]
        for table in tables:
            if table.scale_name != "time":
                raise DataError(f"{table.path}: scale is {table.scale_name}, expected time")
        figures, peaks = peak_vce(tables, expected)
        for path, value, vector, time in peaks:
            print(f"vce peak {value:.4g} V at {time * 1e6:.4g} us, {device_name(vector)}, in {path}", file=sys.stderr)
        return figures
    if arguments.command in ("quality", "drift"):
        paths = [arguments.file, arguments.other] if arguments.command == "quality" else [arguments.file, *arguments.more]
        tables = [read_wrdata(path) for path in paths]
        for table in tables:
            if table.scale_name != "time":
                raise DataError(f"{table.path}: scale is {table.scale_name}, expected time")
        return quality(tables) if arguments.command == "quality" else drift(tables)
    table = read_wrdata(arguments.file)
    expected = "time" if arguments.command in ("thd", "settle") else "frequency"
    if table.scale_name != expected:
        raise DataError(f"{arguments.file}: scale is {table.scale_name}, expected {expected}")
    if arguments.command == "response":
        return response(table)
    if arguments.command == "loop":
        if arguments.ops:
            difference, node = largest_difference(*(read_op_raw(path) for path in arguments.ops))
            if not difference <= SAME_OPERATING_POINT:
                raise DataError(f"the two injection runs solved operating points {difference * 1e3:.4g} mV "
                                f"apart at {node}, so they cannot be combined")
        figures, count = loop(table, arguments.freq)
        if count > 1:
            print(f"{count} unity-gain crossings, figures at the one with the least margin", file=sys.stderr)
        return figures
    if arguments.command == "thd":
        return thd(table, arguments.freq, arguments.periods, arguments.vector)
    if not arguments.name.isidentifier():
        raise DataError(f"'{arguments.name}' is not a figure name")
    return settle(table, arguments.edge, arguments.tol, arguments.vector, arguments.end, arguments.name)


def main(argv=None):
    """Print the figures and return 0, or print one line on stderr and return 1."""
    arguments = _parser().parse_args(argv)
    try:
        figures = _run(arguments)
    except (DataError, FitError, NetlistError) as error:
        message = str(error)
        inputs = [arguments.file, getattr(arguments, "other", None) or "", *(getattr(arguments, "more", None) or [])]
        if not any(path and message.startswith(path) for path in inputs):
            message = f"{arguments.file}: {message}"
        print(f"measure {arguments.command}: {message}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
