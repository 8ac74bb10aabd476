#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# output.py
# Output buffer duty cycle and power bench
# ------------------------------------------------------------------------------------------------
"""Duty cycle of both outputs and supply power at 4.8 GHz into 20 fF each."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import edges, spice  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------------------------

FREQUENCY   = 4.8e9
EDGE        = 15e-12
LOAD        = 20e-15
SETTLE      = 10          # periods before measuring
MEASURED    = 40          # periods measured


def deck(header, netlist, period, vdd, stop):
    step = period / 200
    start = SETTLE * period
    return f"""* output buffer bench
.include {header}
.include {netlist}

vdd  vdd  0 {vdd}
vbuf vdd_buf 0 {vdd}
{edges.tap_clocks(period, vdd, EDGE, 3e-15)}

xdut clk0 clk4 out_p out_n vdd_buf 0 out_buffer
clp out_p 0 {{{LOAD:.3e}*cscale}}
cln out_n 0 {{{LOAD:.3e}*cscale}}

.option method=trap
.control
tran {step:.4e} {stop:.6e} 0 {step:.4e}
let tran_end = time[length(time) - 1]
print tran_end
meas tran ibuf avg i(vbuf) from={start:.6e} to={stop:.6e}
wrdata waves.txt v(out_p) v(out_n)
echo run_complete
.endc
.end
"""


def main():
    header, netlist = spice.corner_files()
    vdd = spice.corner_params()["vdd"]
    period = 1.0 / FREQUENCY
    stop = (SETTLE + MEASURED + 0.5) * period
    folder = spice.work_dir("output")
    spice.spiceinit(folder)

    text = spice.run(deck(header, netlist, period, vdd, stop), folder, name="output",
                     stop_time=stop)
    current = spice.measures(text, ["ibuf"])["ibuf"]
    data = spice.read_wrdata(folder / "waves.txt")
    time = data[:, 0]
    duties = [edges.duty_cycle(time, data[:, column], vdd / 2, start=SETTLE * period)
              for column in (1, 3)]
    spice.print_figures({
        "duty_error_pct": edges.worst_duty_error(duties),
        "duty_p_pct": duties[0] * 100,
        "duty_n_pct": duties[1] * 100,
        "power_mw": -current * vdd * 1e3,
    }, "output")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.WaveformError, OSError) as error:
        print(f"output bench failed: {error}", file=sys.stderr)
        sys.exit(1)
