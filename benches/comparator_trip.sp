comparator trip points with slow ramps

* Supplies and references
vdd vdd 0 {vdd}
vref_src vref_src 0 0.9
rref vref_src vref 1k
ibias vdd ibias 5u
rbias vdd ibias 10meg
venable enable 0 {vdd}

* Slow ramps at 20 mV/us, then the triangle slope of 0.125 V/us
vin vin 0 pwl(0 0.5 1u 0.5 41u 1.3 81u 0.5 82u 0.5 88.4u 1.3 94.8u 0.5)

* Bias, comparator and its loads (kit buffer, pump switch gates)
xbias vdd 0 ibias enable ib_amp ib_pump ib_comp ib_ring bias
xdut vdd 0 ib_comp vref vin out enable comparator
xload out 0 0 vdd vdd sclk sky130_fd_sc_hd__buf_2
cpump out 0 5f

.save v(vdd) v(vin) v(out) v(vref) v(xdut.tail_in) v(xdut.tail_ref)
.tran 10n 95u

.control
set num_threads=1
run

* Find the output edges on both ramps
let half = 0.5*v(vdd)[0]
let t_rise = -1
let t_fall = -1
let t_rise_fast = -1
let t_fall_fast = -1
meas tran t_rise when v(out)=$&half rise=1
meas tran t_fall when v(out)=$&half fall=1
meas tran t_rise_fast when v(out)=$&half rise=1 from=82u
meas tran t_fall_fast when v(out)=$&half fall=1 from=82u
if (t_rise > 0) & (t_fall > t_rise) & (t_rise_fast > 82e-6) & (t_fall_fast > t_rise_fast)
  meas tran vin_high find v(vin) at=t_rise
  meas tran vin_low find v(vin) at=t_fall
  meas tran tail_low find v(xdut.tail_in) at=t_fall
  meas tran vin_high_fast find v(vin) at=t_rise_fast
  meas tran vin_low_fast find v(vin) at=t_fall_fast
  let hyst = vin_high - vin_low

  * Delay is the extra ramp travel at the triangle slope
  let delay_rise = (vin_high_fast - vin_high)/0.125e6*1e9
  let delay_fall = (vin_low - vin_low_fast)/0.125e6*1e9
  echo "trip_high_v = $&vin_high"
  echo "trip_low_v = $&vin_low"
  echo "hysteresis_v = $&hyst"
  echo "tail_at_low_trip_v = $&tail_low"
  echo "delay_rise_ns = $&delay_rise"
  echo "delay_fall_ns = $&delay_fall"
else
  echo "no trip found"
  quit 1
end
.endc
.end
