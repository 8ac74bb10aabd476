# ------------------------------------------------------------------------------------------------
# pins.tcl
# Pin sides of the loop logic
# ------------------------------------------------------------------------------------------------

# TDC and reference on the left, DCO codes on the right, divider below, host port above
set_io_pin_constraint -region left:*   -pin_names {ref_clk rst_n s[*] cr[*] ch[*] cd[*] dither[*] dither_trim[*]}
set_io_pin_constraint -region right:*  -pin_names {fine[*] band[*] fine_code[*]}
set_io_pin_constraint -region bottom:* -pin_names {div_clk modulus[*] restart tracking e_dbg[*]}
set_io_pin_constraint -region top:*    -pin_names {reg_write reg_address[*] reg_wdata[*] reg_rdata[*]}
