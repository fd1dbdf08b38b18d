* tia_loop: noise amplifier loop gain with a Tian probe

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref_src vref_src 0 0.9
Rref vref_src vref 1k
Iib vdd ib_amp 5u
Rib vdd ib_amp 10meg
Vhold hold 0 0

* device under test, loop opened between tia_out and tia_fb
Xdut vdd vss vref ib_amp hold tia_out tia_fb iout noise_amp
Cwire_out tia_out 0 5f
Cwire_fb tia_fb 0 5f

* probe: series voltage and shunt current injection
Vprobe tia_out tia_fb dc 0 ac 1
Iprobe 0 tia_out dc 0 ac 0

* integrator node as in the slow oscillator, held at vref for DC
Cint iout 0 4p
Lhold iout vref 1k

.control
set num_threads=1
save tia_out tia_fb vprobe#branch

* run with voltage injection
ac dec 40 1k 1g
let tv = -v(tia_out)/v(tia_fb)

* run with current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
let ib = vprobe#branch
let ti = -(ib - 1)/ib

* combine the two runs (Middlebrook)
let tv2 = ac1.tv
let loop = (tv2*ti - 1)/(tv2 + ti + 2)
let loop_mag = abs(loop)
let loop_phase = cph(loop)*180/pi
let ugf = -1
meas ac ugf when loop_mag=1 fall=1
if ugf > 0
  meas ac phase_at_ugf find loop_phase at=$&ugf
  let phase_margin_deg = 180 + phase_at_ugf
  let loop_ugf_mhz = ugf/1e6
  let dc_loop_gain_db = db(loop_mag[0])
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "loop_ugf_mhz = $&loop_ugf_mhz"
  echo "dc_loop_gain_db = $&dc_loop_gain_db"
else
  echo "error: loop gain never crosses unity"
end
.endc

.end
