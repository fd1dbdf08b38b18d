* slow oscillator level
.subckt slow_osc vdd vss vref enable ib_amp ib_pump ib_comp sclk

* Noise path, feedback string closed here
xamp vdd vss vref ib_amp hold tia_out tia_out vint noise_amp

* Triangle and thresholds
xpump vdd vss ib_pump dir enable vint chargepump
xcomp vdd vss ib_comp vref vint dir enable comparator
xsbuf dir vss vss vdd vdd sclk sky130_fd_sc_hd__buf_2

* Hold release on the second rising sclk edge. The latch gate passes sclk
* while hold is high and stops it once hold falls, so after the release the
* flops see no clock edge that could upset them.
xhold_gate sclk hold vss vss vdd vdd hold_clk sky130_fd_sc_hd__dlclkp_1
xhold1 hold_clk vdd enable vss vss vdd vdd first first_n sky130_fd_sc_hd__dfrbp_1
xhold2 hold_clk first enable vss vss vdd vdd second hold sky130_fd_sc_hd__dfrbp_1

* Estimated wire loads
cwire_vint vint vss 5f
cwire_dir dir vss 5f
cwire_tia tia_out vss 3f
cwire_hold hold vss 3f
cwire_sclk sclk vss 5f
.ends
