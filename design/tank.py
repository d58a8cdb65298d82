# ----------------------------------------------------------------------------
# tank.py    Hopf point and averaging of the nonlinear tank
# ----------------------------------------------------------------------------
"""Two-dimensional tank model (L_t, R_t, -R_NL, C_t(v_t)) of the LC oscillator.

The differential tank voltage v obeys

    C_t(v) dv/dt + i_L + G_t v + i_NL(v) = 0,    L_t di_L/dt = v

with G_t = 1/R_t. Near the origin the eigenvalues have real part
-(G_t + i_NL'(0)) / (2 C_t(0)), so the Andronov-Hopf point is where the
small-signal conductance of the pair, -i_NL'(0), equals G_t. First-order
Krylov-Bogoliubov-Mitropolsky averaging with v = A cos(theta) gives

    dA/dt = -(G_t A + I_1(A)) / (2 C_eff(A)),   dtheta/dt = 1 / sqrt(L_t C_eff(A))

where I_1 is the first cosine harmonic of i_NL(A cos theta) and C_eff is
the sin^2-weighted average of C_t(A cos theta), which is the first harmonic
of the tank charge divided by A. The model follows section 1.3 of the
dissertation on a systematic design concept for varactor-tuned LC-tank VCOs
(Institute of Theoretical Electrical Engineering, Leibniz University
Hannover), title in translation.
"""
import numpy as np
from scipy.optimize import brentq

POINTS = 512


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def check_curve(x, y, name, min_points=5):
    """Return x and y as float arrays sorted by x, or raise ModelError."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ModelError(f"{name}: axis and values differ in shape {x.shape} {y.shape}")
    if x.size < min_points:
        raise ModelError(f"{name}: {x.size} points, at least {min_points} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{name}: curve holds NaN or infinite values")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{name}: repeated sweep points")
    return x, y


def _reach(v, amplitude, name):
    if amplitude > min(-v[0], v[-1]) * (1 + 1e-9):
        raise ModelError(f"{name}: amplitude {amplitude:.4g} V is beyond the swept "
                         f"range {v[0]:.4g} to {v[-1]:.4g} V")


# ----------------------------------------------------------------------------
# Describing functions
# ----------------------------------------------------------------------------

def _angles():
    return (np.arange(POINTS) + 0.5) * 2 * np.pi / POINTS


def harmonic_current(v, i, amplitude, order=1):
    """Cosine harmonic of i(A cos theta), (1/pi) int i cos(n theta) dtheta."""
    _reach(v, amplitude, "current law")
    theta = _angles()
    current = np.interp(amplitude * np.cos(theta), v, i)
    return 2.0 * np.mean(current * np.cos(order * theta))


def effective_capacitance(v, c, amplitude):
    """First-harmonic capacitance (1/pi) int C(A cos theta) sin^2 theta dtheta."""
    if amplitude == 0:
        return float(np.interp(0.0, v, c))
    _reach(v, amplitude, "capacitance law")
    theta = _angles()
    cap = np.interp(amplitude * np.cos(theta), v, c)
    return 2.0 * np.mean(cap * np.sin(theta) ** 2)


def slope_at_origin(v, i):
    """di/dv at v = 0 from a straight-line fit to the points nearest zero."""
    near = np.argsort(np.abs(v))[:3]
    if np.max(np.abs(v[near])) == 0:
        raise ModelError("current law: no sweep points around zero")
    return float(np.polyfit(v[near], i[near], 1)[0])


# ----------------------------------------------------------------------------
# Hopf point
# ----------------------------------------------------------------------------

def hopf_current(tails, slopes, conductance):
    """Tail current at which -di/dv(0) of the pair equals the tank conductance.

    tails and slopes come from the pair's slope at the origin against tail
    current; slopes are negative where the pair gives gain.
    """
    tails, slopes = check_curve(tails, slopes, "pair slope against tail", min_points=3)
    margin = -slopes - conductance
    if margin[-1] <= 0:
        raise ModelError(f"no Hopf point up to {tails[-1] * 1e3:.3g} mA: the pair "
                         f"gives {-slopes[-1] * 1e3:.3g} mS against {conductance * 1e3:.3g} mS")
    if margin[0] > 0:
        raise ModelError(f"Hopf point below the lowest swept tail {tails[0] * 1e6:.3g} uA")
    k = int(np.nonzero(margin > 0)[0][0])
    fraction = -margin[k - 1] / (margin[k] - margin[k - 1])
    return float(tails[k - 1] + fraction * (tails[k] - tails[k - 1]))


# ----------------------------------------------------------------------------
# Averaging
# ----------------------------------------------------------------------------

def averaged_amplitude(v, i, conductance):
    """Stable amplitude of dA/dt = -(G A + I_1(A)) / (2 C), 0 below Hopf."""
    v, i = check_curve(v, i, "current law")
    reach = min(-v[0], v[-1])
    if -slope_at_origin(v, i) <= conductance:
        return 0.0
    amplitudes = np.linspace(reach / 400, reach, 400)
    balance = np.array([conductance * a + harmonic_current(v, i, a) for a in amplitudes])
    sign_change = np.nonzero((balance[:-1] < 0) & (balance[1:] >= 0))[0]
    if sign_change.size == 0:
        raise ModelError(f"current law: no amplitude balance inside +-{reach:.3g} V; "
                         "sweep the pair further")
    k = int(sign_change[0])
    return float(brentq(lambda a: conductance * a + harmonic_current(v, i, a),
                        amplitudes[k], amplitudes[k + 1], xtol=1e-9))


def groszkowski_shift(v, i, amplitude, omega, capacitance, orders=(3, 5, 7)):
    """Relative frequency shift from the current harmonics, a negative number.

    The memoryless pair takes no reactive power, so the harmonic currents that
    flow in the tank capacitance must be balanced by the fundamental, which
    pulls the oscillation below the tank resonance.
    """
    if amplitude == 0:
        return 0.0
    shift = 0.0
    for n in orders:
        ratio = harmonic_current(v, i, amplitude, n) / (amplitude * omega * capacitance)
        shift -= ratio ** 2 * n / (2.0 * (n * n - 1))
    return shift


def averaged_frequency(inductance, v, c, amplitude, fixed=0.0):
    """1 / (2 pi sqrt(L C_eff(A))) with fixed linear capacitance added."""
    v, c = check_curve(v, c, "capacitance law")
    capacitance = effective_capacitance(v, c, amplitude) + fixed
    if capacitance <= 0 or inductance <= 0:
        raise ModelError("tank has no positive L and C")
    return 1.0 / (2 * np.pi * np.sqrt(inductance * capacitance))


# ----------------------------------------------------------------------------
# Coil
# ----------------------------------------------------------------------------

def fit_coil(freq, admittance):
    """Fit Im Y = w C - 1/(w L) of a differential coil; return L, C.

    omega * Im Y = omega^2 C - 1/L is linear in C and 1/L, so an ordinary
    least-squares fit over the sweep gives both.
    """
    freq, admittance = np.asarray(freq, float), np.asarray(admittance, complex)
    if freq.size < 3 or not np.all(np.isfinite(admittance)) or not np.all(np.isfinite(freq)):
        raise ModelError("coil: too few or non-finite admittance points")
    omega = 2 * np.pi * freq
    scale = np.mean(omega)
    design = np.column_stack([(omega / scale) ** 2, -np.ones_like(omega)])
    (capacitance, inverse), *_ = np.linalg.lstsq(design, omega * admittance.imag, rcond=None)
    capacitance /= scale ** 2
    if inverse <= 0 or np.any(admittance.imag >= 0):
        raise ModelError("coil: admittance is not inductive across the sweep")
    return 1.0 / inverse, float(capacitance)


def interpolate(freq, values, at):
    freq = np.asarray(freq, float)
    if not freq[0] <= at <= freq[-1]:
        raise ModelError(f"{at / 1e9:.4g} GHz is outside the AC sweep "
                         f"{freq[0] / 1e9:.4g} to {freq[-1] / 1e9:.4g} GHz")
    return float(np.interp(at, freq, values))
