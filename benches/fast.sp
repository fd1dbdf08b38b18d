fast oscillator duty and frequency

.param code=0
.include $ROOT/spice/fast_osc.spice

* trim bits from code
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}

* tstop only ends a run that never reaches the stop below: 13 fclk periods
* at 0.55 of the nominal frequency
.param tstop = {20n + 13/(0.55*(8e6 + 0.85e6*code))}

vdd vdd 0 {vdd}
vss vss 0 0
vbench vdd_bench 0 {vdd}

* bias current through its source resistance from the bench supply
ibias_src vdd_bench ibias 5u
rbias_src vdd_bench ibias 10meg

* enable edge through a kit buffer
ven en_src 0 pwl(0 0 5n 0 7n {vdd})
xben en_src vss vss vdd vdd enable sky130_fd_sc_hd__buf_2

* Enable the bias cell from the operating point, so that the ring starts on
* a settled bias as it runs in operation. With one enable for both, the ring
* starts about 1 us after enable and FCLK at code 31 then creeps for another
* 0.7 us (runs/bench_sources.md), longer than the thirteen periods measured.
vben_bias bias_en_src 0 {vdd}
xben_bias bias_en_src vss vss vdd vdd bias_enable sky130_fd_sc_hd__buf_2

* ring bias from the bias cell, slow-block input diodes on its other outputs
xbias vdd vss ibias bias_enable ib_amp ib_pump ib_comp ib_ring bias
xdiode_amp ib_amp ib_amp vss vss sky130_fd_pr__nfet_01v8 L=4 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_pump ib_pump ib_pump vss vss sky130_fd_pr__nfet_01v8 L=16 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
xdiode_comp ib_comp ib_comp vss vss sky130_fd_pr__nfet_01v8 L=8 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1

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

* Count thirteen rising fclk edges, the last one measured, for the stop below
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model to_stop dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p input_load=1f)
.model count_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
afclk [fclk vdd] [d_fclk d_high] to_logic
acount1 d_high d_fclk NULL NULL rise1 NULL count_flop
acount2 rise1 d_fclk NULL NULL rise2 NULL count_flop
acount3 rise2 d_fclk NULL NULL rise3 NULL count_flop
acount4 rise3 d_fclk NULL NULL rise4 NULL count_flop
acount5 rise4 d_fclk NULL NULL rise5 NULL count_flop
acount6 rise5 d_fclk NULL NULL rise6 NULL count_flop
acount7 rise6 d_fclk NULL NULL rise7 NULL count_flop
acount8 rise7 d_fclk NULL NULL rise8 NULL count_flop
acount9 rise8 d_fclk NULL NULL rise9 NULL count_flop
acount10 rise9 d_fclk NULL NULL rise10 NULL count_flop
acount11 rise10 d_fclk NULL NULL rise11 NULL count_flop
acount12 rise11 d_fclk NULL NULL rise12 NULL count_flop
acount13 rise12 d_fclk NULL NULL rise13 NULL count_flop
adone [rise13] [done] to_stop

.save v(fclk) v(vdd) v(done)
* Cap the step at 200 ps with reltol 1e-4. Against 20 ps steps with gear and
* reltol 1e-5 this holds the duty within 0.01 points and the frequency within
* 0.2 %; the 50 ps cap with the default reltol it replaces read the frequency
* 0.5 % high at code 0 and took four times as long (runs/bench_time.md).
.options reltol=1e-4
.tran 50p {tstop} 0 200p

.control
set num_threads=1

* Keep the analog default trtol of 7, which ngspice lowers to 1 whenever
* XSPICE devices are present
set xtrtol=7

stop when v(done) > 0.5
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
