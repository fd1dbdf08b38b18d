fast oscillator frequency against trim code

.include $ROOT/spice/fast_osc.spice

vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib_ring 5u
rib vdd ib_ring 10meg
ven en_src 0 pwl(0 0 5n 0 7n {vdd})
xben en_src vss vss vdd vdd enable sky130_fd_sc_hd__buf_2
vt0 t0_src 0 0
vt1 t1_src 0 0
vt2 t2_src 0 0
vt3 t3_src 0 0
vt4 t4_src 0 0
xbt0 t0_src vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbt1 t1_src vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt2 t2_src vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt3 t3_src vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt4 t4_src vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xdut vdd vss ib_ring enable trim0 trim1 trim2 trim3 trim4 fclk fast_osc
xsample vss fclk vss vss vdd vdd sampled sky130_fd_sc_hd__dfxtp_1
xclkbuf fclk vss vss vdd vdd fclk_logic sky130_fd_sc_hd__clkbuf_1
clogic fclk_logic 0 20f
.save v(fclk) v(vdd) i(vdd)

.control
set num_threads=1
op
let supply = v(vdd)
set supply_v = "$&supply"
let threshold = supply/2
set threshold_v = "$&threshold"
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )

* run each code in turn
foreach code $codes
  let c = $code
  let supply = $supply_v
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  alter vt0 dc = b0*supply
  alter vt1 dc = b1*supply
  alter vt2 dc = b2*supply
  alter vt3 dc = b3*supply
  alter vt4 dc = b4*supply

  let tstop = 20e-9 + 13/(0.55*(8e6 + 0.85e6*c))
  tran 50p $&tstop
  let start_t = -1
  let end_t = -1
  meas tran start_t when v(fclk)=$threshold_v rise=3
  meas tran end_t when v(fclk)=$threshold_v rise=13
  meas tran idd avg i(vdd) from=$&start_t to=$&end_t
  let freq_mhz = 10e-6/(end_t - start_t)
  let idd_ua = -idd*1e6
  if start_t > 0 and end_t > start_t
    echo "code $code freq_mhz = $&freq_mhz idd_ua = $&idd_ua"
  else
    echo "code $code missing crossings"
  end
  destroy all
end
.endc
.end
