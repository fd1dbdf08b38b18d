* davtrng analog macro

.subckt davtrng vdd vss ibias vref enable trim0 trim1 trim2 trim3 trim4 sclk fclk raw

* Bias
xbias vdd vss ibias enable ib_amp ib_pump ib_comp ib_ring bias

* Slow and fast clocks
xslow vdd vss vref enable ib_amp ib_pump ib_comp sclk slow_osc
xfast vdd vss ib_ring enable trim0 trim1 trim2 trim3 trim4 fclk fast_osc

* Sampler
xsample sclk fclk vss vss vdd vdd raw sky130_fd_sc_hd__dfxtp_1

* Estimated wire loads
cwire_sclk sclk vss 10f
cwire_fclk fclk vss 10f
cwire_raw raw vss 5f

.ends davtrng
