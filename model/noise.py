# ------------------------------------------------------------------------------------------------
# noise.py
# Impulse sensitivity, device noise and integrated jitter
# ------------------------------------------------------------------------------------------------
"""Spectra are one-sided phase PSDs in rad^2/Hz of the DCO output. L(f) is therefore S(f) / 2. The
impulse sensitivity is kept as Gamma(x) / q_max in rad per coulomb, which is what a charge kick of
known size measures. The node charge never has to be estimated. For a noise current on a node with
one-sided PSD S_i(x, f) at cycle position x, the free-running DCO gives

    S(f) = nodes * [ mean_x(Gamma^2 S_white) + mean_x(Gamma sqrt(S_flicker(f)))^2 ] / (2 pi f)^2

because white noise reaches the phase through Gamma's rms and slow noise through its mean.
"""

import numpy as np

TWO_PI = 2 * np.pi


class NoiseError(ValueError):
    """Edges, kicks or spectra that cannot give the figure asked for."""


# ================================================================================================
# Impulse sensitivity from charge kicks
# ================================================================================================

def kick_response(edges, kick_times, charge, fit_edges=3, settle_edges=2):
    """Cycle position and Gamma / q_max (rad/C) of each kick in one transient.

    edges are the rising crossings of the kicked node, and kick_times the centres of the
    kicks, each carrying charge (C) into the node. The line through the fit_edges edges
    before a kick predicts the edges after it, and those settle_edges past the kick are left
    out while the amplitude recovers. An edge that comes early is a phase advance.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or not np.all(np.isfinite(edges)) \
            or not np.all(np.isfinite(kicks)):
        raise NoiseError("edges and kick times must be lists of finite times")
    if not charge or not np.isfinite(charge):
        raise NoiseError(f"kick charge {charge!r} is not a finite non-zero charge")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edges or kicks are not in time order")

    positions, sensitivities = [], []
    for index, kick in enumerate(kicks):
        before = edges[edges < kick][-fit_edges:]
        after = edges[edges > kick][settle_edges:settle_edges + fit_edges]
        later = kicks[index + 1] if index + 1 < kicks.size else np.inf
        if before.size < max(fit_edges, 2) or after.size < fit_edges or after[-1] >= later:
            raise NoiseError(f"kick {index} at {kick:.4e} s lacks clean edges around it")
        if index and before[0] <= kicks[index - 1]:
            raise NoiseError(f"kick {index} follows the previous one too closely")
        counts = np.arange(before.size)
        period, start = np.polyfit(counts, before, 1)
        first = int(np.rint((after[0] - start) / period))
        predicted = start + period * (first + np.arange(after.size))
        shift = float(np.mean(after - predicted))
        if abs(shift) > period / 4:
            raise NoiseError(f"kick {index} moved the phase by {shift / period:.2f} periods")
        positions.append(((kick - before[-1]) / period) % 1.0)
        sensitivities.append(-TWO_PI * shift / period / charge)
    return np.array(positions), np.array(sensitivities)


def isf_fit(positions, sensitivities, harmonics=4):
    """Fourier coefficients (cos, sin) of Gamma / q_max over the cycle, least squares."""
    positions = np.asarray(positions, dtype=float)
    sensitivities = np.asarray(sensitivities, dtype=float)
    if positions.shape != sensitivities.shape or positions.ndim != 1:
        raise NoiseError("positions and sensitivities differ in shape")
    if positions.size < 2 * harmonics + 3:
        raise NoiseError(f"{positions.size} kicks cannot fit {harmonics} harmonics")
    ordered = np.sort(positions % 1.0)
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 1]]))
    if gaps.max() > 0.2:
        raise NoiseError(f"kicks leave {gaps.max():.2f} of the cycle uncovered")
    matrix = _basis(positions, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, sensitivities, rcond=None)
    return coefficients


def isf_value(coefficients, positions):
    harmonics = (len(coefficients) - 1) // 2
    return _basis(np.asarray(positions, dtype=float), harmonics) @ np.asarray(coefficients)


def _basis(positions, harmonics):
    columns = [np.ones_like(positions)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(TWO_PI * order * positions), np.sin(TWO_PI * order * positions)]
    return np.stack(columns, axis=-1)


# ================================================================================================
# Spectra
# ================================================================================================

def dco_phase_noise(offsets_hz, isf, bias_positions, device_hz, device_psd, nodes=8):
    """Free-running DCO phase PSD at offsets_hz.

    device_psd[b, k] is the current noise PSD (A^2/Hz) of every device on one node at bias point
    b (cycle position bias_positions[b]) and frequency device_hz[k]. Its value at the highest
    frequency is taken as the white part, and the excess below it as flicker.
    """
    device_hz = np.asarray(device_hz, dtype=float)
    psd = np.asarray(device_psd, dtype=float)
    positions = np.asarray(bias_positions, dtype=float)
    offsets = np.asarray(offsets_hz, dtype=float)
    if psd.shape != (positions.size, device_hz.size) or positions.size < 4:
        raise NoiseError("device PSD must be bias points by frequencies, at least four points")
    if not np.all(np.isfinite(psd)) or psd.min() < 0 or np.any(np.diff(device_hz) <= 0):
        raise NoiseError("device PSD is not finite, positive and on a rising frequency grid")
    if offsets.min() < device_hz[0] or offsets.max() > device_hz[-1]:
        raise NoiseError("offsets reach outside the simulated device noise")

    gamma = isf(positions)
    white = psd[:, -1]
    flicker = np.clip(psd - white[:, None], 0, None)
    flicker_at = np.array([np.exp(np.interp(np.log(offsets), np.log(device_hz),
                                            np.log(row + 1e-300))) for row in flicker])
    white_term = np.mean(gamma ** 2 * white)
    flicker_term = np.mean(gamma[:, None] * np.sqrt(flicker_at), axis=0) ** 2
    return nodes * (white_term + flicker_term) / (TWO_PI * offsets) ** 2


def white_phase_psd(rms_periods, rate_hz):
    """One-sided PSD (rad^2/Hz) of white phase samples of rms_periods taken at rate_hz."""
    if rms_periods < 0 or rate_hz <= 0:
        raise NoiseError("rms and rate must be positive")
    return (TWO_PI * rms_periods) ** 2 * 2 / rate_hz


def quantisation_rms(step_periods):
    """rms of a uniform quantiser of step_periods, made white by dither."""
    return step_periods / np.sqrt(12)


def threshold_rms(thresholds):
    """rms in periods of TDC code starts against k/8, over every set given.

    thresholds holds one row of eight code starts (periods) a mismatch seed. With the dither and
    the fractional word spreading the phase over the period, each error is taken as white.
    """
    array = np.asarray(thresholds, dtype=float)
    if array.ndim != 2 or array.shape[1] != 8 or array.shape[0] == 0 \
            or not np.all(np.isfinite(array)):
        raise NoiseError("thresholds must be rows of eight finite code starts")
    return float(np.sqrt(np.mean((array - np.arange(8) / 8) ** 2)))


def dither_residual_rms(delays_s, period_s):
    """rms in periods of the dither delays less the 64ths of the period that the logic subtracts.

    Every code is equally likely, and the delay of code 0 is common to all and left out.
    """
    delays = np.asarray(delays_s, dtype=float)
    if delays.shape != (8,) or not np.all(np.isfinite(delays)) or not period_s > 0:
        raise NoiseError("dither needs eight finite delays and a positive period")
    residual = delays - delays[0] - np.arange(8) * period_s / 64
    return float(np.sqrt(np.mean((residual - residual.mean()) ** 2))) / period_s


# ================================================================================================
# Integration
# ================================================================================================

def integrate(offsets_hz, psd, low_hz, high_hz):
    """Integral of a phase PSD from low_hz to high_hz (rad^2), trapezoids in log frequency."""
    offsets = np.asarray(offsets_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if offsets.shape != psd.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise NoiseError("PSD and its frequencies differ or are not rising")
    if not np.all(np.isfinite(psd)) or psd.min() < 0:
        raise NoiseError("PSD is not finite and positive")
    if low_hz < offsets[0] or high_hz > offsets[-1] or low_hz >= high_hz:
        raise NoiseError("integration band lies outside the spectrum")
    inside = (offsets > low_hz) & (offsets < high_hz)
    grid = np.concatenate([[low_hz], offsets[inside], [high_hz]])
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(psd + 1e-300)))
    log_grid = np.log(grid)
    return float(np.sum(np.diff(log_grid) * (values[1:] * grid[1:] + values[:-1] * grid[:-1]) / 2))


def jitter_s(offsets_hz, psd, carrier_hz, low_hz, high_hz):
    """rms jitter in seconds of a phase PSD integrated over low_hz to high_hz."""
    return np.sqrt(integrate(offsets_hz, psd, low_hz, high_hz)) / (TWO_PI * carrier_hz)


# ================================================================================================
# Supply noise
# ================================================================================================

def supply_phase_noise(offsets_hz, density_v, sensitivity_hz_per_v):
    """Free-running DCO phase PSD (rad^2/Hz) from white supply noise of density_v (V/sqrt(Hz)).

    The supply moves the frequency by sensitivity_hz_per_v, and a frequency PSD S_f gives a
    phase PSD of S_f / f^2.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    if not np.isfinite(density_v) or density_v < 0:
        raise NoiseError(f"supply density {density_v!r} is not a finite positive density")
    if not np.isfinite(sensitivity_hz_per_v) or sensitivity_hz_per_v == 0:
        raise NoiseError(f"supply sensitivity {sensitivity_hz_per_v!r} is not finite and non-zero")
    if offsets.size == 0 or not np.all(offsets > 0):
        raise NoiseError("offsets must be positive frequencies")
    return (sensitivity_hz_per_v * density_v / offsets) ** 2


def supply_allowance(offsets_hz, error_transfer, sensitivity_hz_per_v, carrier_hz,
                     device_jitter_s, limit_s, low_hz, high_hz):
    """White supply density (V/sqrt(Hz)) that brings the jitter from device_jitter_s to limit_s.

    error_transfer holds the loop's E(f) at offsets_hz, which takes the free-running DCO phase
    to the output. The two jitters add as squares.
    """
    transfer = np.abs(np.asarray(error_transfer))
    if transfer.shape != np.shape(offsets_hz) or not np.all(np.isfinite(transfer)):
        raise NoiseError("error transfer must be finite and given at every offset")
    if not 0 <= device_jitter_s < limit_s:
        raise NoiseError(f"device jitter {device_jitter_s!r} leaves no room under {limit_s!r}")
    offsets = np.asarray(offsets_hz, dtype=float)
    if not np.any(transfer[(offsets >= low_hz) & (offsets <= high_hz)] > 0):
        raise NoiseError("the loop passes no supply noise in the band")
    room = np.sqrt(limit_s ** 2 - device_jitter_s ** 2)
    psd = supply_phase_noise(offsets, 1.0, sensitivity_hz_per_v) * transfer ** 2
    return room / jitter_s(offsets, psd, carrier_hz, low_hz, high_hz)


def supply_tone(frequency_hz, error_transfer, sensitivity_hz_per_v, spur_dbc):
    """Amplitude (V) of a supply tone at frequency_hz whose two sidebands each reach spur_dbc.

    A tone of amplitude A gives a peak frequency deviation of K A |E|, and while the phase
    deviation beta stays small each sideband is beta / 2 of the carrier.
    """
    gain = abs(complex(error_transfer))
    if not frequency_hz > 0 or not np.isfinite(gain) or gain == 0:
        raise NoiseError("a tone needs a positive frequency and a finite non-zero transfer")
    if not np.isfinite(sensitivity_hz_per_v) or sensitivity_hz_per_v == 0:
        raise NoiseError(f"supply sensitivity {sensitivity_hz_per_v!r} is not finite and non-zero")
    return 2 * 10 ** (spur_dbc / 20) * frequency_hz / (abs(sensitivity_hz_per_v) * gain)
