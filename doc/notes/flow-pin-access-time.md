# Pin access time of the logic flow

The flow bench exceeds its CPU aim because of pin access. In the logic's flow the pin_access command at the start of global routing took 990 s of CPU for 234 unique instance patterns of about 23,000 cells, against 5 s for the global route itself, and detailed routing computes the patterns again before it routes. Synthesis, floorplan, placement, the clock tree and hold repair together took under ten CPU minutes. The modulator alone, at 1,700 cells and 101 patterns, spent 115 s in the same step. The bench's minutes were set from the measured run. Options that could shorten the step, such as fewer unique patterns through DONT_USE_CELLS or detailed_route's -no_pin_access, have not been tried.
