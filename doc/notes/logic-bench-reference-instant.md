# Reference instant of the true phase error

The first closed runs around the plant never met the 10 ps lock window, although the logic's own e averaged to zero and its lock bit was set. The true error, taken at the ref_clk edge, sat at 0.037 to 0.046 period (9 to 11 ps at 4.15625 GHz). That offset is the samplers' aperture, which the plant places 11.2 ps after ref_clk at tt and 16.4 ps at ss, as the TDC bench measured it. The aperture delays the effective reference edge by a constant that no loop can remove, so the window judged a fixed delay and not the settling.

The harness now takes the DCO phase at the sampling instant (ref_clk plus the plant's aperture) as the reference of the true error. A decode offset in the logic still shows, because the error comes from the plant's phases and the logic's q alone. The whole transistor loop measures from the ref_clk crossing, so its figure carries the aperture and the two are not the same quantity.
