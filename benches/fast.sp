fast oscillator duty and frequency

.param code=0
.include $ROOT/spice/fast_osc.spice

* trim bits from code
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}

* run long enough for 13 fclk periods at the slowest corner
.param tstop = {20n + 13/(0.55*(8e6 + 0.85e6*code))}

vdd vdd 0 {vdd}
vss vss 0 0

* bias current with its source resistance
iib vdd ib_ring 5u
rib vdd ib_ring 10meg

* enable edge through a kit buffer
ven en_src 0 pwl(0 0 5n 0 7n {vdd})
xben en_src vss vss vdd vdd enable sky130_fd_sc_hd__buf_2

* trim bits through kit buffers
vt0 t0_src 0 {b0*vdd}
vt1 t1_src 0 {b1*vdd}
vt2 t2_src 0 {b2*vdd}
vt3 t3_src 0 {b3*vdd}
vt4 t4_src 0 {b4*vdd}
xbt0 t0_src vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbt1 t1_src vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt2 t2_src vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt3 t3_src vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt4 t4_src vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2

xdut vdd vss ib_ring enable trim0 trim1 trim2 trim3 trim4 fclk fast_osc

* fclk load: sampler D pin and the logic clock buffer
xsample vss fclk vss vss vdd vdd sampled sky130_fd_sc_hd__dfxtp_1
xclkbuf fclk vss vss vdd vdd fclk_logic sky130_fd_sc_hd__clkbuf_1
clogic fclk_logic 0 20f

.save v(fclk) v(vdd)
* Cap the step at 200 ps with reltol 1e-4. Against 20 ps steps with gear and
* reltol 1e-5 this holds the duty within 0.01 points and the frequency within
* 0.2 %; the 50 ps cap with the default reltol it replaces read the frequency
* 0.5 % high at code 0 and took four times as long (runs/bench_time.md).
.options reltol=1e-4
.tran 50p {tstop} 0 200p

.control
set num_threads=1
run

let threshold = v(vdd)[0]/2
let first = 3
let count = 10
let high = 0
let ok = 1

* sum the high time of each period
let k = first
while k < first + count
  let rise_t = -1
  let fall_t = -1
  meas tran rise_t when v(fclk)=$&threshold rise=$&k
  meas tran fall_t when v(fclk)=$&threshold fall=$&k
  if rise_t < 0 or fall_t < rise_t
    let ok = 0
  end
  let high = high + fall_t - rise_t
  let k = k + 1
end

let start_t = -1
let end_t = -1
meas tran start_t when v(fclk)=$&threshold rise=$&first
let last = first + count
meas tran end_t when v(fclk)=$&threshold rise=$&last
if start_t < 0 or end_t < start_t
  let ok = 0
end

if ok
  let period = (end_t - start_t)/count
  let duty_pct = 100*high/(end_t - start_t)
  let freq_mhz = 1e-6/period
  echo "duty_pct = $&duty_pct"
  echo "freq_mhz = $&freq_mhz"
else
  echo "fclk crossings missing, no figures"
end
.endc
.end
