# Flow synthesis time in ABC

The first run of the logic through the stock flow spent 9.0 CPU minutes in synthesis, 486 s of it in two ABC passes. The slow one was the generic ABC pass that Yosys's synth script runs before technology mapping. Its script runs `&fraig -x`, which SAT-sweeps the netlist, and on the 40,700 AND nodes of the multipliers in loop_filter, gain_scale and calibration it had not finished that first command after a minute when run alone. With the whole synthesis at 1.9 CPU minutes without it, the generic pass took over six. The mapping ABC of the flow runs its own logic optimisation afterwards, so the generic pass is skipped with SYNTH_ARGS = -noabc. Synthesis then took 1.9 CPU minutes with the flow's area script and 2.2 with its speed script, for 23,025 and 21,572 cells.
