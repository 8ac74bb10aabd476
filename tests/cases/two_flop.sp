* ------------------------------------------------------------------------------------------------
* two_flop.sp
* Two 400 MHz clocks into d_cosim, gap swept
* ------------------------------------------------------------------------------------------------

* ================================================================================================
* Clocks
* ================================================================================================

* clk_b has a period 0.15 ps longer than clk_a. Its rise moves from 15 ps before clk_a's rise in
* the first cycle to 14.85 ps after it in the 200th.
vclk_a clk_a 0 pulse(0 0.7 1n     1p 1p 1.249n 2.5n)
vclk_b clk_b 0 pulse(0 0.7 0.985n 1p 1p 1.249n 2.50015n)

* ================================================================================================
* Logic
* ================================================================================================

.model to_logic   adc_bridge in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
.model two_flop   d_cosim simulation="./two_flop.so" delay=10p

ain    [clk_a clk_b]     [d_clk_a d_clk_b] to_logic
alogic [d_clk_a d_clk_b] [d_out_a d_out_b] two_flop
aout   [d_out_a d_out_b] [out_a out_b]     from_logic
rout_a out_a 0 1k
rout_b out_b 0 1k

* ================================================================================================
* Run
* ================================================================================================

.control
tran 100p 501n 0 100p
eprvcd d_clk_a d_clk_b d_out_a d_out_b > two_flop.vcd
let tran_end = time[length(time) - 1]
print tran_end
echo run_complete
.endc
.end
