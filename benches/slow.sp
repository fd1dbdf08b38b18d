slow oscillator from enable

.include $ROOT/spice/slow_osc.spice

* Supplies
vdut vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* Bias current and reference through real source impedances
ibias_src vdd_bench ibias 5u
rbias_src vdd_bench ibias 10meg
vref_src vref_bench 0 0.9
rref_src vref_bench vref 1k

* Enable with a real edge
venable enable_drive 0 pwl(0 0 1u 0 1.005u {vdd})
xenable enable_drive 0 0 vdd_bench vdd_bench enable sky130_fd_sc_hd__buf_2

* Device under test
xbias vdd 0 ibias enable ib_amp ib_pump ib_comp ib_ring bias
xslow vdd 0 vref enable ib_amp ib_pump ib_comp sclk slow_osc

* Ring bias load and sclk loads
xring_load ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xsampler sclk fclk_tie 0 0 vdd_bench vdd_bench raw sky130_fd_sc_hd__dfxtp_1
xlogic sclk sync_d 0 0 vdd_bench vdd_bench sync_q sky130_fd_sc_hd__dfxtp_1
vfclk fclk_tie 0 0
vsync sync_d 0 0
cwire_sclk sclk 0 10f

* Count eight sclk edges, for the stop below. One bridge threshold keeps a
* time point on an edge from giving the counter an unknown clock.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model to_stop dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p input_load=1f)
.model count_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
asclk [sclk vdd] [d_sclk d_high] to_logic
acount1 d_high d_sclk NULL NULL edge1 NULL count_flop
acount2 edge1 d_sclk NULL NULL edge2 NULL count_flop
acount3 edge2 d_sclk NULL NULL edge3 NULL count_flop
acount4 edge3 d_sclk NULL NULL edge4 NULL count_flop
acount5 edge4 d_sclk NULL NULL edge5 NULL count_flop
acount6 edge5 d_sclk NULL NULL edge6 NULL count_flop
acount7 edge6 d_sclk NULL NULL edge7 NULL count_flop
acount8 edge7 d_sclk NULL NULL edge8 NULL count_flop
adone [edge8] [done] to_stop

.save v(vdd) v(enable) v(sclk) v(xslow.vint) v(xslow.hold) v(done)

* Use gear, reltol 1e-4, chgtol 1e-16 and a 2 ns step cap. The hold flops'
* latch nodes hold less charge than the default chgtol of 1e-14 C, and with
* it a coarse step carried a latch across its trip point, so the hold release
* missed or undid an edge. With a 5 ns cap a latch still flipped without a
* clock edge in 2 of 60 jitter mismatch samples (runs/bench_time.md).
.options method=gear reltol=1e-4 chgtol=1e-16

* Stop on the eighth sclk edge. tstop only ends a run that never gets there:
* a first edge 30 us after enable and a 150 kHz clock, the limits, still
* reach the eighth edge before it.
.tran 1n 80u 0 2n

.control
set num_threads=1

* Keep the analog default trtol of 7. ngspice lowers it to 1 whenever XSPICE
* devices are present, and the edge counter needs no tighter truncation
* error than the transistors.
set xtrtol=7

stop when v(done) > 0.5
run

* Find enable and the first eight sclk edges
let half = 0.5*v(vdd)[0]
let t_enable = -1
let t_first = -1
let t_second = -1
let t_third = -1
let t_eighth = -1
meas tran t_enable when v(enable)=$&half rise=1
meas tran t_first when v(sclk)=$&half rise=1
meas tran t_second when v(sclk)=$&half rise=2
meas tran t_third when v(sclk)=$&half rise=3
meas tran t_eighth when v(sclk)=$&half rise=8
if (t_enable < 0) | (t_first < t_enable) | (t_second < t_first) | (t_third < t_second) | (t_eighth < t_third)
  echo "sclk edges missing"
  quit 1
end

* Check that hold is high before the second edge and low after it
let before = t_second - 20e-9
let after = t_second + 100e-9
let hold_before = -1
let hold_after = 99
meas tran hold_before find v(xslow.hold) at=$&before
meas tran hold_after max v(xslow.hold) from=$&after
if (hold_before < half) | (hold_after > half)
  echo "hold not released on the second sclk edge"
  quit 1
end

* Report the figures
let first_edge = (t_first - t_enable)*1e6
let freq = 5/(t_eighth - t_third)/1e3
echo "first_edge_us = $&first_edge"
echo "freq_khz = $&freq"
.endc
.end
