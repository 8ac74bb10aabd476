#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# supply_drift.py
# DCO drift at fixed codes as supply and temperature move
# ------------------------------------------------------------------------------------------------
"""Locks the DCO at 3.6 GHz at ff, then measures the same codes at lower supply and higher
temperature, against the fine range of that band."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import dco  # noqa: E402

HEADER = """* {name}
.include {pdk}/asap7/models/ngspice/7nm_FF.pm
.option seed=1
.temp {temp}
.param vdd={vdd}
.param cscale=0.8
.param rscale=0.8
.param wscale=1.0
"""
CASES = (("ff_0v735_m40c", 0.735, -40), ("ff_0v700_m40c", 0.700, -40), ("ff_0v700_25c", 0.700, 25))


def main(folder):
    import os

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    netlist = ROOT / "circuits" / "dco.sp"
    headers = {}
    for name, vdd, temp in CASES:
        headers[name] = folder / f"{name}.sp"
        headers[name].write_text(HEADER.format(name=name, pdk=pdk, temp=temp, vdd=vdd))

    band, fine, step = dco.lock_codes(3.6e9, headers[CASES[0][0]], netlist, folder / "lock")
    print(f"lock codes at {CASES[0][0]}: band {band}, fine {fine}, step {step / 1e6:.2f} MHz")
    for name, _vdd, _temp in CASES:
        locked, fastest, slowest = dco.measure(headers[name], netlist, folder / name,
                                               [(band, fine), (band, 0), (band, 127)])
        print(f"{name}: {locked / 1e9:.4f} GHz at the lock codes, fine range "
              f"{slowest / 1e9:.4f} to {fastest / 1e9:.4f} GHz")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/supply_drift")
