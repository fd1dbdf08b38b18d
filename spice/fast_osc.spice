* fast oscillator level
.subckt fast_osc vdd vss ib_ring enable trim0 trim1 trim2 trim3 trim4 fclk
xring vdd vss ib_ring enable trim0 trim1 trim2 trim3 trim4 osc ring
xdiv vdd vss enable osc fclk tspc_div2

* estimated wire loads
cosc osc vss 3f
cfclk fclk vss 10f
.ends
