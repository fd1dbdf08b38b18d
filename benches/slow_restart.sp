slow oscillator restart after a short enable-low

.include $ROOT/spice/slow_osc.spice

* Supplies
vdut vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* Bias current and reference through real source impedances
ibias_src vdd_bench ibias 5u
rbias_src vdd_bench ibias 10meg
vref_src vref_bench 0 0.9
rref_src vref_bench vref 1k

* Enable high at 1 us, low from 30 us to 40 us
venable enable_drive 0 pwl(0 0 1u 0 1.005u {vdd} 30u {vdd} 30.005u 0 40u 0 40.005u {vdd})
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

.save v(vdd) v(enable) v(sclk) v(xslow.vint) v(xslow.hold)
* Use the slow bench's step settings
.options method=gear reltol=1e-4 chgtol=1e-16
.tran 1n 80u 0 2n

.control
set num_threads=1
run

* Find the re-enable edge and the next four sclk edges
let half = 0.5*v(vdd)[0]
let t_enable = -1
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t_enable when v(enable)=$&half rise=2
meas tran t1 when v(sclk)=$&half rise=1 from=40u
meas tran t2 when v(sclk)=$&half rise=2 from=40u
meas tran t3 when v(sclk)=$&half rise=3 from=40u
meas tran t4 when v(sclk)=$&half rise=4 from=40u
meas tran edges_low max v(sclk) from=31u to=40u

* Check that hold is high before the second edge and low after it
let before = t2 - 20e-9
let after = t2 + 100e-9
meas tran hold_before find v(xslow.hold) at=$&before
meas tran hold_after max v(xslow.hold) from=$&after to=80e-6
if (hold_before < half) | (hold_after > half)
  echo "hold not released on the second sclk edge"
  quit 1
end

* Report only what was found
if (t_enable > 39u) & (t1 > t_enable) & (t2 > t1) & (t3 > t2) & (t4 > t3)
  let first_edge = (t1 - t_enable)*1e6
  let period1 = (t2 - t1)*1e6
  let period2 = (t3 - t2)*1e6
  let period3 = (t4 - t3)*1e6
  echo "restart_first_edge_us = $&first_edge"
  echo "period1_us = $&period1"
  echo "period2_us = $&period2"
  echo "period3_us = $&period3"
  echo "sclk_max_while_disabled_v = $&edges_low"
else
  echo "sclk edges missing"
  quit 1
end
.endc
.end
