fast oscillator enable toggle
.param code=31
.include $ROOT/spice/fast_osc.spice
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib_ring 5u
rib vdd ib_ring 10meg
ven en_src 0 pwl(0 0 5n 0 7n {vdd} 300n {vdd} 302n 0 500n 0 502n {vdd})
xben en_src vss vss vdd vdd enable sky130_fd_sc_hd__buf_2
vt0 trim0 0 {vdd}
vt1 trim1 0 {vdd}
vt2 trim2 0 {vdd}
vt3 trim3 0 {vdd}
vt4 trim4 0 {vdd}
xdut vdd vss ib_ring enable trim0 trim1 trim2 trim3 trim4 fclk fast_osc
xsample vss fclk vss vss vdd vdd sampled sky130_fd_sc_hd__dfxtp_1
.save v(fclk) v(xdut.osc) v(vdd)
.tran 50p 700n
.control
set num_threads=1
run
meas tran fclk_off_max max v(fclk) from=320n to=500n
meas tran osc_off_max max v(xdut.osc) from=320n to=500n
let th = v(vdd)[0]/2
meas tran first_rise when v(fclk)=$&th rise=1 td=502n
meas tran fifth_rise when v(fclk)=$&th rise=5 td=502n
let restart_ns = (first_rise - 502e-9)*1e9
let restart_mhz = 4e-6/(fifth_rise - first_rise)
echo "fclk_off_max = $&fclk_off_max"
echo "osc_off_max = $&osc_off_max"
echo "restart_ns = $&restart_ns"
echo "restart_mhz = $&restart_mhz"
.endc
.end
