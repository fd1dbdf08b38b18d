davtrng whole circuit in bypass with its logic

.include $ROOT/spice/slow_osc.spice
.include $ROOT/spice/fast_osc.spice
.include $ROOT/spice/davtrng.spice

.param code=0
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}

* Supplies, the macro on its own source
vdut vdd_dut 0 {vdd}
vbench vdd_bench 0 {vdd}

* Bias current and reference through real source impedances
ibias_src vdd_bench ibias 5u
rbias_src vdd_bench ibias 10meg
vref_src vref_bench 0 0.9
rref_src vref_bench vref 1k

* Enable with a real edge
venable enable_drive 0 pwl(0 {vdd} 20n {vdd} 25n 0 0.2u 0 0.205u {vdd})
xenable enable_drive 0 0 vdd_bench vdd_bench enable sky130_fd_sc_hd__buf_2

xdut vdd_dut 0 ibias vref enable trim0 trim1 trim2 trim3 trim4 sclk fclk raw davtrng

* Clocks and raw to the logic through kit buffers
xbuf_fclk fclk 0 0 vdd_bench vdd_bench fclk_buf sky130_fd_sc_hd__buf_2
xbuf_sclk sclk 0 0 vdd_bench vdd_bench sclk_buf sky130_fd_sc_hd__buf_2
xbuf_raw raw 0 0 vdd_bench vdd_bench raw_buf sky130_fd_sc_hd__buf_2

* Bypass word from the code
vbypass bypass 0 {vdd}
vcode4 code4 0 {vdd*b4}
vcode3 code3 0 {vdd*b3}
vcode2 code2 0 {vdd*b2}
vcode1 code1 0 {vdd*b1}
vcode0 code0 0 {vdd*b0}

* Decorrelator off, each raw bit goes out alone
vxor_mode1 xor_mode1 0 0
vxor_mode0 xor_mode0 0 0

* Logic in Icarus, with explicit bridge delays. Give the input
* bridges one threshold: a time point between two thresholds makes an
* unknown, Icarus takes 0 to x and x to 1 as two rising FCLK edges, and at
* ff_hot that cut a strobe to a few picoseconds.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p input_load=1f)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/davtrng_logic.vvp"]
ain [fclk_buf enable sclk_buf raw_buf bypass code4 code3 code2 code1 code0 xor_mode1 xor_mode0]
+ [d_fclk d_enable d_sclk d_raw d_bypass d_code4 d_code3 d_code2 d_code1 d_code0 d_xor_mode1 d_xor_mode0] to_logic
actrl [d_fclk d_enable d_sclk d_raw d_bypass d_code4 d_code3 d_code2 d_code1 d_code0 d_xor_mode1 d_xor_mode0]
+ [d_bit d_strobe d_ready d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_alarm d_cause2 d_cause1 d_cause0] control
aout [d_bit d_strobe d_ready d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_alarm d_cause2 d_cause1 d_cause0]
+ [bit_logic strobe_logic ready_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic alarm_logic
+ alarm_cause2 alarm_cause1 alarm_cause0] to_analog

* Logic outputs through kit buffers
xbuf_bit bit_logic 0 0 vdd_bench vdd_bench bit sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_logic 0 0 vdd_bench vdd_bench strobe sky130_fd_sc_hd__buf_2
xbuf_ready ready_logic 0 0 vdd_bench vdd_bench ready sky130_fd_sc_hd__buf_2
xbuf_trim4 trim4_logic 0 0 vdd_bench vdd_bench trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_logic 0 0 vdd_bench vdd_bench trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_logic 0 0 vdd_bench vdd_bench trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_logic 0 0 vdd_bench vdd_bench trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_logic 0 0 vdd_bench vdd_bench trim0 sky130_fd_sc_hd__buf_2
xbuf_alarm alarm_logic 0 0 vdd_bench vdd_bench alarm sky130_fd_sc_hd__buf_2

* Count the slow edges after ready, for the stop below
.model count_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model count_and d_and(rise_delay=1p fall_delay=1p)
.model count_or d_or(rise_delay=1p fall_delay=1p)
.model count_inv d_inverter(rise_delay=1p fall_delay=1p)
.model to_stop dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p input_load=1f)
vsupply_only supply_only 0 {code > 15 ? vdd : 0}
asupply_only [supply_only] [d_supply_only] to_logic
acount1 d_ready d_sclk NULL NULL after1 NULL count_flop
acount2 after1 d_sclk NULL NULL after2 NULL count_flop
acount3 after2 d_sclk NULL NULL after3 NULL count_flop
acount4 after3 d_sclk NULL NULL after4 NULL count_flop
acount5 after4 d_sclk NULL NULL after5 NULL count_flop
acount6 after5 d_sclk NULL NULL after6 NULL count_flop
acount7 after6 d_sclk NULL NULL after7 NULL count_flop
acount8 after7 d_sclk NULL NULL after8 NULL count_flop
acount9 after8 d_sclk NULL NULL after9 NULL count_flop

* Count the slow edges since enable, for the supply run at code 31
adisabled d_enable d_disabled count_inv
asince1 d_enable d_sclk NULL d_disabled since1 NULL count_flop
asince2 since1 d_sclk NULL d_disabled since2 NULL count_flop
asince3 since2 d_sclk NULL d_disabled since3 NULL count_flop
ashort [d_supply_only since3] short_done count_and
adone [short_done after9] d_done count_or
adone_out [d_done] [done] to_stop

* Stop on the ninth slow edge after ready, which closes the eighth scored
* period. At code 31 the run serves only the supply figure at tt and stops on
* the third slow edge, one whole period after the hold release on the second,
* because its fast ring costs most per microsecond. From the hold release on,
* every block of the macro runs as it does after ready: ready only gates the
* strobes, in the logic, which is off the macro's supply. tstop only ends a
* run that never gets there: a first edge 30 us after enable and a 150 kHz
* clock, the limits, still reach the ninth edge after ready before it.
.param tstop = {code > 15 ? 64u : 110u}

* Cap the step at 0.5 ns and keep the trtol of 1 that ngspice sets for
* XSPICE devices. With a 1 ns cap the sampler flop lost its state at tt, and
* with trtol 7 a slow edge was taken in one step and rang, which upset the
* sampler as well. The TSPC divider's dynamic nodes fail the same way with
* coarse steps (FCLK periods from 17 to 400 ns at ff_hot). KLU solved the
* 2151 equations of an earlier deck 13 to 28 % faster than the default
* sparse solver, and the deck now has 2635.
.options klu
.tran 0.5n {tstop} 0 0.5n
.save v(sclk) v(raw) v(strobe) v(bit) v(ready) v(xdut.xslow.hold) i(vdut) v(done) v(fclk) v(alarm)

.control
set num_threads=1

stop when v(done) > 0.5
run
write top.raw v(sclk) v(raw) v(strobe) v(bit) v(ready) v(xdut.xslow.hold) i(vdut) v(fclk) v(alarm)
echo "top run done"
.endc
.end
