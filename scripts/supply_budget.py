#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# supply_budget.py
# Supply noise that the jitter budget leaves
# ------------------------------------------------------------------------------------------------
"""The DCO's supply sensitivity turns supply noise into frequency noise, which the loop high-passes
at its bandwidth. White supply noise of density v (V per root Hz) gives a phase PSD of
(K v / f)^2 |E(f)|^2, with K in Hz per volt and E the loop's error transfer. A ripple of amplitude
A at f gives sidebands of K A |E(f)| / 2 f in amplitude against the carrier, while that is small."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop, noise  # noqa: E402

CARRIER_HZ     = 4.15625e9
BAND_HZ        = (10e3, 100e6)
JITTER_LIMIT_S = 5e-12
SPUR_LIMIT_DBC = -30
RIPPLE_HZ      = (100e3, 1e6, 8e6, 30e6, 100e6)
GRID           = np.logspace(3, np.log10(190e6), 2000)


def error_gain(frequency_hz):
    """|E(f)| of the normalised loop with the logic's filter gains."""
    kp, ki = loop.rtl_gains()
    return np.abs(loop.error_transfer(frequency_hz, kp, ki))


def jitter_per_density(sensitivity_hz_per_v):
    """rms jitter in seconds for white supply noise of 1 V per root Hz."""
    psd = (sensitivity_hz_per_v / GRID) ** 2 * error_gain(GRID) ** 2
    return noise.jitter_s(GRID, psd, CARRIER_HZ, *BAND_HZ)


def allowed_density(sensitivity_hz_per_v, device_jitter_s):
    """White supply noise density that brings the total jitter to the limit."""
    if not 0 <= device_jitter_s < JITTER_LIMIT_S or sensitivity_hz_per_v <= 0:
        raise ValueError("device jitter must lie below the limit and the sensitivity be positive")
    room = np.sqrt(JITTER_LIMIT_S ** 2 - device_jitter_s ** 2)
    return room / jitter_per_density(sensitivity_hz_per_v)


def ripple_amplitude_v(sensitivity_hz_per_v, frequency_hz, spur_dbc=SPUR_LIMIT_DBC):
    """Supply ripple amplitude whose sidebands reach spur_dbc."""
    return 2 * 10 ** (spur_dbc / 20) * frequency_hz / (sensitivity_hz_per_v * error_gain(frequency_hz))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sensitivity-mhz-per-mv", type=float, required=True)
    parser.add_argument("--device-jitter-ps", type=float, required=True)
    args = parser.parse_args()
    sensitivity = args.sensitivity_mhz_per_mv * 1e9
    density = allowed_density(sensitivity, args.device_jitter_ps * 1e-12)
    rms = density * np.sqrt(BAND_HZ[1] - BAND_HZ[0])
    print(f"allowed_white_density_nv_per_root_hz = {density * 1e9:.4g}")
    print(f"allowed_rms_10k_100m_uv = {rms * 1e6:.4g}")
    for frequency in RIPPLE_HZ:
        amplitude = ripple_amplitude_v(sensitivity, frequency)
        print(f"ripple_{frequency / 1e6:g}mhz_uv = {amplitude * 1e6:.4g}")


if __name__ == "__main__":
    main()
