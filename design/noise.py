# ----------------------------------------------------------------------------
# noise.py    phase noise and jitter budget arithmetic
# ----------------------------------------------------------------------------
"""Phase noise of the locked loop from simulated sensitivities and device
noise, and its integral as rms jitter.

The oscillator follows the linear time-variant model of Hajimiri and Lee (A
General Theory of Phase Noise in Electrical Oscillators, sections III and
IV). A charge dq injected at oscillation phase x shifts the phase by

    dphi = Gamma(x) dq / q_max,   Gamma(x) = c0/2 + sum c_n cos(n x + theta_n)

A white current noise of one-sided density S_w and a flicker current noise
of density S_f(f) then give

    L(f) = Gamma_rms^2 S_w / (2 q_max^2 w^2)      w = 2 pi f
    L(f) = c0^2 S_f(f) / (8 q_max^2 w^2)

A source whose density follows the cycle (S(x)) is folded into Gamma
before these are taken: Gamma_rms^2 S_w becomes the cycle mean of
Gamma(x)^2 S_w(x), and c0 sqrt(S_f) becomes twice the cycle mean of
Gamma(x) a(x) sqrt(S_f(x)), where a(x) = +1 or -1 is the sign with which the
source reaches the tank.

A switching node of capacitance C that crosses its mid level at slew s
integrates the white noise current S_i(t) of its own stage from the start
of the edge to the crossing, so

    sigma_v^2 = int S_i(t) / 2 dt / C^2,   sigma_t = sigma_v / s

and a flicker current, the same all along the edge, moves every edge alike
by int sqrt(S_f(t)) dt / (C s) per root hertz. A white error of sigma_t on
edges at rate f_e is a phase noise S_phi = (2 pi f0)^2 2 sigma_t^2 / f_e,
one-sided, so that the detector's and divider's edges (f_e = f_ref) reach
the output like the reference and the buffer's output edges (f_e = f0) reach
it unshaped.

The loop is G(s) = I_cp Z(s) K_vco / (s N), with Z the filter's
transimpedance from pump to control node. Phase noise of the reference side
reaches the output through N H(s) with H = G / (1 + G), and that of the
oscillator and its control node through 1 - H. The rms jitter at f0 is

    sigma_t = sqrt(2 int L(f) df) / (2 pi f0)

over the band of the row.
"""
import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23     # J/K
F_LOW     = 10e3             # Hz, integration band of the jitter row
F_HIGH    = 50e6             # Hz


class NoiseError(RuntimeError):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} is empty or not finite")
    return values


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------
def isf_from_kicks(phase_shifts, charge, q_max):
    """Gamma of each kick: the phase shift (rad) per injected charge (C),
    scaled by the tank's largest charge swing q_max (C)."""
    if charge == 0 or q_max <= 0:
        raise NoiseError("kick charge must be non-zero and q_max positive")
    return _finite("phase shifts", phase_shifts) * q_max / charge


def q_max(frequency, inductance, amplitude):
    """Largest charge swing of a tank of inductance L (H) at f0 (Hz) with a
    peak amplitude (V) across it: C_tank v_peak, C_tank = 1 / (w0^2 L)."""
    if min(frequency, inductance, amplitude) <= 0:
        raise NoiseError("tank frequency, inductance and amplitude must be positive")
    return amplitude / ((2 * math.pi * frequency) ** 2 * inductance)


def cycle_mean(phases, values):
    """Mean over one cycle of samples at phases (rad, any order, not
    necessarily evenly spaced), by the trapezoid rule around the circle."""
    phases = np.mod(_finite("phases", phases), 2 * math.pi)
    values = _finite("values", values)
    if phases.size != values.size or phases.size < 3:
        raise NoiseError("need at least three phases, one value each")
    order = np.argsort(phases)
    x = np.append(phases[order], phases[order][0] + 2 * math.pi)
    y = np.append(values[order], values[order][0])
    if np.any(np.diff(x) <= 0):
        raise NoiseError("two samples at the same phase")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)) / (2 * math.pi))


def isf_coefficients(phases, gamma, harmonics=3):
    """c0, c1 .. c_harmonics and Gamma_rms of sampled Gamma(x), in the form
    Gamma(x) = c0/2 + sum c_n cos(n x + theta_n)."""
    phases = _finite("phases", phases)
    gamma = _finite("gamma", gamma)
    c = [2 * cycle_mean(phases, gamma)]
    for n in range(1, harmonics + 1):
        real = cycle_mean(phases, gamma * np.cos(n * phases))
        imag = cycle_mean(phases, gamma * np.sin(n * phases))
        c.append(2 * math.hypot(real, imag))
    rms = math.sqrt(cycle_mean(phases, gamma ** 2))
    return c, rms


def isf_series(phases, gamma, harmonics=5):
    """Gamma at any phase from its Fourier series to harmonics, as a function."""
    phases = _finite("phases", phases)
    gamma = _finite("gamma", gamma)
    terms = [(n, cycle_mean(phases, gamma * np.cos(n * phases)),
              cycle_mean(phases, gamma * np.sin(n * phases))) for n in range(harmonics + 1)]

    def at(x):
        x = np.asarray(x, dtype=float)
        value = np.full_like(x, terms[0][1])
        for n, real, imag in terms[1:]:
            value = value + 2 * (real * np.cos(n * x) + imag * np.sin(n * x))
        return value
    return at


# ----------------------------------------------------------------------------
# Oscillator phase noise
# ----------------------------------------------------------------------------
def white_weight(gamma, density):
    """Cycle mean of Gamma(x)^2 S_w(x), the Gamma_rms^2 S_w of a
    cyclostationary white source (A^2/Hz); gamma and density at the same
    evenly spaced phases."""
    gamma, density = _finite("gamma", gamma), _finite("density", density)
    if gamma.shape != density.shape or np.any(density < 0):
        raise NoiseError("white density must be non-negative, one a phase")
    return float(np.mean(gamma ** 2 * density))


def flicker_weight(gamma, density, sign=None):
    """(c0 sqrt(S_f))^2 of a cyclostationary flicker source, with c0 the
    effective coefficient 2 mean(Gamma(x) a(x) sqrt(S_f(x)) / sqrt(S_f))."""
    gamma, density = _finite("gamma", gamma), _finite("density", density)
    if gamma.shape != density.shape or np.any(density < 0):
        raise NoiseError("flicker density must be non-negative, one a phase")
    sign = np.ones_like(gamma) if sign is None else _finite("sign", sign)
    return float((2 * np.mean(gamma * sign * np.sqrt(density))) ** 2)


def oscillator_white(offset, weight, charge_max):
    """L(f) = Gamma_rms^2 S_w / (2 q_max^2 w^2) with weight = Gamma_rms^2 S_w."""
    omega = 2 * math.pi * np.asarray(offset, dtype=float)
    return weight / (2 * charge_max ** 2 * omega ** 2)


def oscillator_flicker(offset, weight, charge_max):
    """L(f) = c0^2 S_f(f) / (8 q_max^2 w^2), with weight = c0^2 S_f(f) on
    the offsets."""
    omega = 2 * math.pi * np.asarray(offset, dtype=float)
    return np.asarray(weight, dtype=float) / (8 * charge_max ** 2 * omega ** 2)


def power_law(offset, points):
    """A density through two points (f1, y1), (f2, y2) as y1 (f / f1)^slope,
    zero where either point is zero."""
    (f1, y1), (f2, y2) = points
    offset = np.asarray(offset, dtype=float)
    if min(f1, f2) <= 0 or f1 == f2 or min(y1, y2) < 0:
        raise NoiseError("power law needs two distinct positive frequencies and densities >= 0")
    if y1 == 0 or y2 == 0:
        return np.zeros_like(offset)
    slope = math.log(y2 / y1) / math.log(f2 / f1)
    return y1 * (offset / f1) ** slope


def frequency_noise(offset, density):
    """L(f) of a frequency noise of density S_f0 (Hz^2/Hz): S_f0 / (2 f^2)."""
    return np.asarray(density, dtype=float) / (2 * np.asarray(offset, dtype=float) ** 2)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
def filter_impedance(offset, r1, c1, c2, r3, c3):
    """Z(s) from pump current to the control node of the third-order filter."""
    s = 2j * math.pi * np.asarray(offset, dtype=float)
    z_in = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)))
    return z_in / (1 + s * r3 * c3)


def open_loop(offset, icp, kvco, ndiv, filter_values):
    """G(s) = I_cp Z(s) K_vco / (s N), with K_vco in Hz/V."""
    s = 2j * math.pi * np.asarray(offset, dtype=float)
    return icp * filter_impedance(offset, *filter_values) * kvco / (s * ndiv)


def low_pass(offset, icp, kvco, ndiv, filter_values):
    """H = G / (1 + G): reference-side sources, before the factor N."""
    gain = open_loop(offset, icp, kvco, ndiv, filter_values)
    return gain / (1 + gain)


def high_pass(offset, icp, kvco, ndiv, filter_values):
    """1 - H = 1 / (1 + G): the oscillator and its control node."""
    return 1 / (1 + open_loop(offset, icp, kvco, ndiv, filter_values))


def pump_phase_noise(offset, current_density, icp, kvco, ndiv, filter_values):
    """Output L(f) of a pump current noise (A^2/Hz, one-sided):
    S_phi = S_i (2 pi N / I_cp)^2 |H|^2, L = S_phi / 2."""
    gain = np.abs(low_pass(offset, icp, kvco, ndiv, filter_values)) ** 2
    return 0.5 * np.asarray(current_density) * (2 * math.pi * ndiv / icp) ** 2 * gain


def control_phase_noise(offset, voltage_density, icp, kvco, ndiv, filter_values):
    """Output L(f) of an open-loop voltage noise on the control node (V^2/Hz):
    frequency noise K_vco^2 S_v shaped by |1 - H|^2."""
    gain = np.abs(high_pass(offset, icp, kvco, ndiv, filter_values)) ** 2
    return frequency_noise(offset, kvco ** 2 * np.asarray(voltage_density)) * gain


def pump_duty_density(white, flicker, on_time, period):
    """Pump output noise averaged over a reference period in which both
    sources conduct for on_time: d S_w for white noise, d^2 S_f for flicker,
    because a slow noise is sampled coherently by the on window."""
    if not 0 < on_time < period:
        raise NoiseError("pump on time must lie inside the reference period")
    duty = on_time / period
    return duty * np.asarray(white) + duty ** 2 * np.asarray(flicker)


# ----------------------------------------------------------------------------
# Switching edges
# ----------------------------------------------------------------------------
def edge_crossing(time, signal, level, edge, after=None, before=None):
    """Time (s) and slew (V/s, positive) of one crossing of level in the
    direction edge: the first after `after`, or the last before `before`."""
    time, signal = _finite("time", time), _finite("signal", signal)
    if time.shape != signal.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise NoiseError("time must rise, one signal value each")
    if edge not in ("rise", "fall"):
        raise NoiseError(f"edge must be rise or fall, not {edge!r}")
    if (after is None) == (before is None):
        raise NoiseError("give exactly one of after and before")
    above = signal >= level
    index = np.nonzero((~above[:-1] & above[1:]) if edge == "rise" else (above[:-1] & ~above[1:]))[0]
    if after is not None:
        index = index[time[index + 1] > after][:1]
    else:
        index = index[time[index] < before][-1:]
    if index.size == 0:
        where = f"after {after:.4g}" if after is not None else f"before {before:.4g}"
        raise NoiseError(f"no {edge} through {level:.4g} V {where} s")
    k = int(index[0])
    slew = (signal[k + 1] - signal[k]) / (time[k + 1] - time[k])
    return float(time[k] + (level - signal[k]) / slew), float(abs(slew))


def edge_sigma(times, density, capacitance, slew):
    """Timing error (s rms) of one edge from a white current noise of
    one-sided density S_i(t) (A^2/Hz) into a node of capacitance C (F), at
    times from the start of the edge to its crossing, where it moves at slew
    (V/s): sigma_v^2 = int S_i / 2 dt / C^2 and sigma_t = sigma_v / slew."""
    times, density = _finite("edge times", times), _finite("edge density", density)
    if times.shape != density.shape or times.size < 2 or np.any(np.diff(times) <= 0):
        raise NoiseError("edge times must rise, one density each")
    if np.any(density < 0) or capacitance <= 0 or slew <= 0:
        raise NoiseError("edge density must be non-negative, capacitance and slew positive")
    charge = float(np.sum(0.25 * (density[1:] + density[:-1]) * np.diff(times)))
    return math.sqrt(charge) / capacitance / slew


def edge_flicker(times, density, capacitance, slew):
    """One-sided density (s^2/Hz) of the slow timing error of an edge from a
    flicker current of density S_f(t) (A^2/Hz at one frequency), which is the
    same all along the edge: (int sqrt(S_f) dt / (C slew))^2."""
    times, density = _finite("edge times", times), _finite("edge density", density)
    if times.shape != density.shape or times.size < 2 or np.any(np.diff(times) <= 0):
        raise NoiseError("edge times must rise, one density each")
    if np.any(density < 0) or capacitance <= 0 or slew <= 0:
        raise NoiseError("edge density must be non-negative, capacitance and slew positive")
    root = np.sqrt(density)
    charge = float(np.sum(0.5 * (root[1:] + root[:-1]) * np.diff(times)))
    return (charge / capacitance / slew) ** 2


def edge_phase_noise(offset, sigma, rate, carrier, flicker=0.0):
    """L(f) (1/Hz) at the carrier of a white timing error of sigma (s rms)
    on edges at rate (Hz), plus a slow timing error of one-sided density
    flicker (s^2/Hz on the offsets): S_phi = (2 pi f0)^2 (2 sigma^2 / rate
    + S_tau) and L = S_phi / 2. The loop's transfer is the caller's."""
    if sigma < 0 or rate <= 0 or carrier <= 0:
        raise NoiseError("edge sigma must be non-negative, rate and carrier positive")
    flicker = np.asarray(flicker, dtype=float)
    if np.any(~np.isfinite(flicker)) or np.any(flicker < 0):
        raise NoiseError("edge flicker density must be finite and non-negative")
    offset = np.asarray(offset, dtype=float)
    return 0.5 * (2 * math.pi * carrier) ** 2 * (2 * sigma ** 2 / rate + flicker) \
        + np.zeros_like(offset)


def worst_chain(chains):
    """Name and root-sum-square sigma of the loudest of several chains
    ({name: [sigma of each edge]}) that time the same event."""
    if not chains:
        raise NoiseError("no edge chain to choose from")
    totals = {name: root_sum_square(values) for name, values in chains.items()}
    name = max(totals, key=totals.get)
    return name, totals[name]


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
def offsets(points_per_decade=40, low=F_LOW, high=F_HIGH):
    count = int(round(points_per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def rms_jitter(offset, phase_noise, carrier, low=F_LOW, high=F_HIGH):
    """sigma_t = sqrt(2 int L df) / (2 pi f0), with L (1/Hz, linear) on the
    offsets and the integral taken in log-log segments from low to high."""
    offset = _finite("offsets", offset)
    phase_noise = _finite("phase noise", phase_noise)
    if offset.shape != phase_noise.shape or offset.size < 2 or np.any(np.diff(offset) <= 0):
        raise NoiseError("offsets must rise, one phase noise value each")
    if offset[0] > low * (1 + 1e-9) or offset[-1] < high * (1 - 1e-9):
        raise NoiseError(f"offsets {offset[0]:g} to {offset[-1]:g} Hz do not cover the band")
    if np.any(phase_noise < 0):
        raise NoiseError("phase noise must be non-negative")
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    floor = np.maximum(phase_noise, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(offset), np.log(floor)))
    area = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    return math.sqrt(2 * area) / (2 * math.pi * carrier)


def root_sum_square(values):
    values = _finite("jitter values", values)
    return float(math.sqrt(np.sum(values ** 2)))


def dbc(phase_noise):
    return 10 * np.log10(np.maximum(np.asarray(phase_noise, dtype=float), 1e-300))


# ----------------------------------------------------------------------------
# Kicked transients
# ----------------------------------------------------------------------------
def rising_crossings(time, signal, level=0.0):
    """Times where signal rises through level, linearly interpolated."""
    time, signal = _finite("time", time), _finite("signal", signal)
    if time.shape != signal.shape or time.size < 2:
        raise NoiseError("time and signal must match, two points at least")
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def kick_shifts(reference, kicked, centres, read):
    """Phase (rad, from the reference run's last rising crossing) and phase
    shift (rad, positive for an advance) of each kick. The shift is the mean
    of the crossings read[0] to read[1] cycles after the kick, less that
    after the kick before."""
    reference, kicked = _finite("reference crossings", reference), _finite("kicked crossings", kicked)
    centres = _finite("kick times", centres)
    count = min(reference.size, kicked.size)
    if count < 8 or abs(reference.size - kicked.size) > 1:
        raise NoiseError(f"{reference.size} reference and {kicked.size} kicked crossings")
    reference, kicked = reference[:count], kicked[:count]
    period = np.gradient(reference)
    if np.any(np.abs(reference - kicked) > period / 4):
        raise NoiseError("a kicked crossing is more than a quarter cycle from its reference")
    theta = 2 * math.pi * (reference - kicked) / period
    typical = float(np.median(period))

    def window(start, stop):
        inside = (reference > start) & (reference < stop)
        if not np.any(inside):
            raise NoiseError(f"no crossing between {start:.4g} and {stop:.4g} s")
        return float(np.mean(theta[inside]))

    before = window(centres[0] - (read[1] - read[0]) * typical, centres[0])
    phases, shifts = [], []
    for centre in centres:
        previous = reference[reference <= centre]
        if previous.size == 0:
            raise NoiseError(f"kick at {centre:.4g} s comes before the first crossing")
        index = previous.size - 1
        phases.append(2 * math.pi * (centre - previous[-1]) / period[index])
        after = window(centre + read[0] * typical, centre + read[1] * typical)
        shifts.append(after - before)
        before = after
    return np.array(phases), np.array(shifts)


# ----------------------------------------------------------------------------
# ngspice noise output
# ----------------------------------------------------------------------------
def read_noise_raw(path, frequencies=None):
    """Vectors of an ASCII raw file of ngspice's noise spectral densities,
    checked for its plot, its shape, finite non-negative densities and,
    when given, its frequencies."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing noise output {path}")
    lines = path.read_text().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path.name}: no variable list")
    if header.get("Plotname") != "Noise Spectral Density Curves":
        raise NoiseError(f"{path.name}: plot {header.get('Plotname')!r} is not a noise spectrum")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        names = [lines[start + k].split()[1] for k in range(count)]
        if lines[start + count].strip() != "Values:":
            raise ValueError("no value list after the variables")
        words = " ".join(lines[start + count + 1:]).split()
        values = np.array(words, dtype=float).reshape(points, count + 1)
    except (KeyError, IndexError, ValueError) as exc:
        raise NoiseError(f"{path.name}: garbled noise output ({exc})") from exc
    if np.any(values[:, 0] != np.arange(points)):
        raise NoiseError(f"{path.name}: points out of order")
    data = {name: values[:, k + 1] for k, name in enumerate(names)}
    if names[0] != "frequency":
        raise NoiseError(f"{path.name}: first vector is {names[0]!r}, not frequency")
    densities = np.array([data[name] for name in names[1:]])
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise NoiseError(f"{path.name}: a density is negative or not finite")
    if frequencies is not None and not np.allclose(data["frequency"], frequencies, rtol=1e-6):
        raise NoiseError(f"{path.name}: frequencies {data['frequency']} are not {frequencies}")
    return data


def device_densities(data):
    """Squared output density (V^2/Hz) of each noise generator, as (total,
    flicker). ngspice names a MOS generator onoise.DEVICE with parts
    DEVICE.id, DEVICE.1overf, and a resistor onoise_DEVICE with parts
    DEVICE_thermal, DEVICE_1overf; a part is a vector whose name less its
    last word is another vector's name."""
    vectors = {}
    for name, values in data.items():
        for prefix in ("onoise.", "onoise_"):
            if name.startswith(prefix) and name != "onoise_spectrum":
                vectors[name[len(prefix):]] = np.asarray(values)
    if not vectors:
        raise NoiseError("noise output lists no generator")
    result = {}
    for name, values in vectors.items():
        if any(name.rsplit(mark, 1)[0] in vectors for mark in "._" if mark in name):
            continue
        total = values ** 2
        flicker = [vectors[name + mark + "1overf"] for mark in "._" if name + mark + "1overf" in vectors]
        flicker = flicker[0] ** 2 if flicker else np.zeros_like(total)
        if np.any(flicker > total * (1 + 1e-6)):
            raise NoiseError(f"{name}: flicker part above its total")
        result[name] = (total, flicker)
    return result
