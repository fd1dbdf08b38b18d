comparator hysteresis current loop, closed-loop response from vref

* Supplies and references through real source impedances
vdd vdd 0 {vdd}
vref_src vref_src 0 0.9 ac 1
rref vref_src vref 1k
ibias vdd ibias 5u
rbias vdd ibias 10meg
venable enable 0 {vdd}
vin vin 0 0.9

* Bias, comparator and its load
xbias vdd 0 ibias enable ib_amp ib_pump ib_comp ib_ring bias
xdut vdd 0 ib_comp vref vin out enable comparator
xload out 0 0 vdd vdd sclk sky130_fd_sc_hd__buf_2
cpump out 0 5f

.control
set num_threads=1
op

let vset_error_mv = (v(xdut.vset) - v(vref))*1e3
echo "vset_error_mv = $&vset_error_mv"

* Find the peaking of vset over vref and the closed-loop bandwidth
ac dec 40 1k 1g
let mag_db = db(abs(v(xdut.vset)/v(vref)))
let dc_db = mag_db[0]
let level = dc_db - 3
let bandwidth = -1
meas ac bandwidth when mag_db=$&level fall=1
if bandwidth > 0
  let peaking_db = vecmax(mag_db) - dc_db
  let bandwidth_mhz = bandwidth/1e6
  echo "peaking_db = $&peaking_db"
  echo "bandwidth_mhz = $&bandwidth_mhz"
else
  echo "closed-loop response never falls 3 dB"
  quit 1
end
.endc
.end
