Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic only. Each fault below was shown with a concrete failing case, and the plan was changed for each. No limit of the specification was eased. Figures in the failing cases are the reviewers' arithmetic, except where a run is named. The last column names the test or run that covers the fault. Rows F1 to F10 come from the later review of the first cut and of the plan for the work after it. Rows H1 to H6 come from the review of the plan for the health tests and the decorrelator, and G1 to G10 from the review of the calibrated design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - SCLK and raw each pass their own synchroniser. raw changes one flop clock-to-output delay (0.29 ns at tt, 0.66 ns at ss_n40C_1v60) after SCLK, so an FCLK edge in that window strobes the previous bit on 3 to 8 % of slow edges.
     - Serious
     - raw is not synchronised. bit is loaded from raw on the FCLK cycle in which the synchronised SCLK edge is detected, when raw has been stable for two cycles.
     - ``make logic``: SCLK swept across one FCLK period in 50 ps steps with raw lagging by 0.3, 0.5 and 0.7 ns (483 slow edges), every strobe checked against its own edge's raw. The top bench scores every strobe against the sampler's output (rows function_tt and function).
   * - R2
     - The period that the logic counts integrates the noise current over two half periods of opposite sign, so for white noise its sigma is pi times the specification's estimate. A model fed with the estimate passes the calibrated ratio while the silicon ends at code 0 with a ratio near 5.
     - Serious
     - The jitter bench prints both the estimate and the period sigma from the same spectrum weighted by 4 sin^4(pi f / 2 fs) / (pi f)^2. The ring is ranged for the period figure (FCLK about 8 to 35 MHz at tt).
     - ``tests/test_noise.py`` (white current into a capacitor: period sigma sqrt(S / 2 fs) / Ich, estimate 1/pi of it). The model bench draws its period noise from the same weighted spectrum, computed from its block runs, and the model rows hold the calibrated ratio at 2.88 to 2.98 in the CI of commit c172ab9. The seeded PWL transient on the extracted core over about 2000 periods (commit 2d2a05a) counts 241.3 ns against 238.7 ns at tt and 195.5 against 192.2 ns at ff_cold (see F4).
   * - R3
     - At ff_hot the OTA's gm/Ich, the amplifier bandwidth and the Cc/Rb high-pass all move against the jitter, and the estimate falls to 33 to 40 ns, 30 ns after extraction.
     - Serious
     - The budget is set at ff_hot: OTA tail 3 Ich, closed-loop bandwidth of at least 800 kHz at 125 C, fs of 165 to 250 kHz over the corners, Rb near 2 MOhm so the high-pass stays at or below fs/4.
     - The jitter bench at ff_hot prints fs_khz, loop_bw_khz and highpass_khz beside sigma_ns (row jitter).
   * - R4
     - A 16 um2 input pair with a mirror load has sigma(Vos) near 2.8 mV. Times 101 that saturates the amplifier's output at 1.62 V on about 5 % of dice, and the noise gain collapses.
     - Serious
     - The pair and its load are sized for sigma(Vos) of at most 1 mV. A mismatch row runs the noise path.
     - Row jitter_mismatch: 30 fixed-seed samples of the jitter bench at ss_cold, each printing tia_offset_mv and sigma_ns, every sample at least 35 ns.
   * - R5
     - A regular nfet_01v8 pair at VREF has no tail headroom at ss and -40 C at the lower threshold, so the comparator's lower trip creeps toward VREF.
     - Moderate
     - Every pair whose common mode is VREF (amplifier, OTA, comparator) is nfet_01v8_lvt.
     - Recorded comparator run at ss_cold with slow ramps both ways, printing both trip points and the tail node (``runs/slow.toml``, bench comparator_trip).
   * - R6
     - After a short enable-low pulse Cint is still charged, the first edge comes before the amplifier and Cc have settled, and the OTA sinks more than Ich for microseconds, stretching the first periods.
     - Moderate
     - Cint is clamped to vss while enable is low, and the hold on the OTA input is released on the second rising slow edge.
     - Recorded slow run at ff_hot with a 10 us enable-low pulse, printing the first three periods (``runs/slow.toml``, bench slow_restart).
   * - R7
     - A 210 MHz ring makes the top bench 20 to 40 minutes a corner, too long for CI.
     - Moderate
     - The ring is re-ranged (70 MHz at code 31). The function rows run top at bypass code 0 and the supply row at code 31 at tt alone.
     - ``signoff sim signoff/davtrng.toml top --corner ss_cold`` timed, with its CPU time in the README's run table.
   * - C1
     - The chip calibrates cold at 1.62 V to 2.7 to 3.0 fast periods, then warms to 125 C and the supply rises. Jitter falls by 0.77 and the starved ring slows, so the ratio drifts to 1.7 to 2.3 (or above 4 the other way), while trim is frozen at ready and every model row recalibrates at its own corner.
     - Serious
     - After ready the estimate keeps running, and trim steps by one code when it leaves 2.5 to 3.5 fast periods. Model cases calibrate at one corner's temperature and supply and then move to the other's.
     - The recorded target ``make drift`` (``signoff sim runs/drift.toml model --samples 0``, commit 0673b6c), which runs the block runs at -40 C and 1.62 V and at 125 C and 1.98 V in one ngspice process at the tt, ss and ff corners and moves the calibrated model between them both ways. It is not in CI because it takes about 20 CPU minutes a corner. Calibrated cold (-40 C, 1.62 V) and moved hot (125 C, 1.98 V), the ratio goes from 2.85 to 2.72 and tracking brings it to 2.91 at tt, 2.99 to 3.13 and back to 2.92 at ss, 2.97 to 2.43 and back to 2.87 at ff; calibrated hot and moved cold, 2.96 to 3.02 (3.01 after tracking) at tt, 2.91 to 2.74 (2.88) at ss, 2.97 to 3.27 (2.92) at ff. Every case ends inside 2 to 4, and trim moved by at most two codes. On one die the counted sigma moves by less than 3 % between the two ends (232 and 237 ns at tt), so most of the drift comes from the ring. The logic bench's tracking cases (``benches/logic.py``: a counted sigma raised and lowered after ready, trim must step down and up and bring the ratio back inside 2 to 4).
   * - C2
     - The OTA's own offset drives gm Vos into Cint. With x = gm Vos / Ich the ramps run at Ich (1 + x) and Ich (1 - x), so the period grows by 1 / (1 - x^2). At -40 C (gm/Ich near 57 /V) 5.4 mV of offset takes the slow clock from 165 kHz to 150 kHz, and the frequency row runs without mismatch.
     - Serious
     - The OTA's total input-referred offset, its mirror included, is budgeted at sigma of at most 1.5 mV (lvt pair of 160 um2 with a strong-inversion mirror). The first cut still reached 140.4 kHz on one sample in the first whole sign-off run, before commit 591c4a2, mostly from the comparator's hysteresis and the pump currents rather than the OTA (at most 73 nA into Cint at VREF), so the comparator loads, the pump units and the bias mirror were enlarged (see doc/failures.rst).
     - Row slow_frequency_mismatch: 30 fixed-seed samples of the slow bench, each within 150 to 400 kHz, at ss_cold until the hysteresis was tied to VREF (F5) and at ss_hot, the slowest corner, since.
   * - F1
     - The schematics were written by Python generators, and a test failed CI when a .sch differed from its generator, so a size changed in xschem could not land. Arrays were separate instances, and the reasons for sizes sat in the generators.
     - Serious
     - The six .sch files are the hand-edited sources, with devices grouped and wired, reasons beside the devices, and arrays as xschem vector instances (R3[1:100], the ring's units, the bias mirrors MB0[4:0], MB1[7:0] and MB2[7:0], which replace m=5, 8 and 8 so that each unit has its own mismatch draw). The generators and their test are gone.
     - ``runs/netlist_comparison.md``: ``runs/compare_netlists.py`` and netgen against the generated netlists, every cell matching device by device, the three bias mirrors as parallel units. The fast, tia_loop and slow figures at tt were unchanged to the last printed digit.
   * - F2
     - The top bench scored 2, 4 and 6 slow edges after ready at ss_cold, tt and ff_hot, so a bit output stuck at one value passed a corner with a chance of up to a quarter.
     - Serious
     - The top run at code 0 stops on the ninth slow edge after ready, and its post script refuses a run with fewer than eight scored edges.
     - Row function_evidence (top.bits_scored at least 8 at tt, ss_cold and ff_hot), beside function_tt and function.
   * - F3
     - The clean-clone CI took 29 min and 153 CPU minutes before two corners, the drawn core, the model, the flow and their faults were added.
     - Moderate
     - The time was traced (runs/bench_time.md): the top run spends 79 % of its steps at the 0.5 ns cap and 4.4 Newton iterations a point, and d_cosim costs nothing measurable. Every coarser step or looser truncation setting that was tried in the top run let the TSPC divider or a kit flop lose its state. The top run stops on the ninth slow edge after ready and uses KLU, and the slow run stops on its eighth edge. A second round cut what needed no coarser step near a flop: the jitter transient stops on its twelfth slow edge, the fast bench a 200 ps cap with reltol 1e-4 (closer to a 20 ps reference than the 50 ps cap it replaces), and the supply run at code 31 stops one slow period after the hold release instead of after ready, and the fast bench stops on its thirteenth FCLK edge. Three attempts to lift the jitter and slow transients' 1 ns cap are recorded in runs/bench_time.md: ideal XSPICE hold flops (exact, but not allowed in the IP, removed), a 2 ns cap, and a 5 ns cap with chgtol 1e-16, both of which lost the hold flops' state.
     - The README's run table: the clean-clone CI of commit 5f4db2b took 37 min 16 s and 289.7 CPU minutes, against 51 min and 333 CPU minutes for commit e8623f0. The rest of the aim was met by the CI of commit 56193a2 (26 min 49 s, 168.2 CPU minutes; row H1).
   * - F4
     - The seeded PWL check of the counted period ran on earlier cells. On commit 383deeb at tt it measured 4.0 % above the spectrum.
     - Moderate
     - ``benches/jitter_pwl.py`` now integrates its own noise record over each period's two ramps, with the up and down currents apart, so that the seed's sampling spread and the ramp asymmetry separate from the circuit. The first rerun found the 4 % and more to come from the hold flops, which lost their state under the long run's trapezoidal steps and cut the OTA off from vint for whole periods (see doc/failures.rst). A long run with ideal XSPICE hold flops under gear with a 5 ns cap (commit 2d2a05a) counts, on the extracted core, 241.3 against 238.7 ns at tt (+1.1 %) and 195.5 against 192.2 ns at ff_cold (+1.7 %). The record alone gives the spectrum's figure within 0.1 %, so the excess is the circuit's: a gain of 1.010 and 1.014 on the record, because the ramp current varies by 12 to 15 % along each ramp with vint, and an uncorrelated residual of 11 to 12 ns. The counted periods carry no more lag-1 correlation than the record (0.018 and 0.029 against 0.019 and 0.028), so the Cc/Rb coupling carries no noise across periods, and comparator delay noise has no part in a transient.
     - Recorded runs ``signoff sim runs/pwl.toml pwl --samples 0`` at tt and ff_cold (commit 2d2a05a) and ``runs/pwl_analysis.py`` on their folders, in the README's table of recorded runs. Ideal flops are not allowed in the IP, so the run was repeated with the transistor flops (commit 0614489): the same 241.4 against 238.7 ns at tt, but at ff_cold the flops lost their state under that run's 5 ns cap, and the run at the 1 ns cap they need (commit 7ecd2e6) counts 195.4 against 192.2 ns (+1.7 %) over 1996 periods, as with the ideal flops. The model must take the counted period as 1.1 to 1.7 % above period_sigma_ns, or carry the measured gain.
   * - F5
     - The slow clock ran at 154.3 kHz at ss_hot, and 30 samples there gave a mean minus three sigma of 149.6 kHz, because the hysteresis was a bench current across res_high_po and the clock followed R times C.
     - Serious
     - The hysteresis current is set by a loop that holds VREF across 14 segments of the comparator's own degeneration strip, so the window is 0.9 V times 4/14 whatever the sheet resistance and temperature. The clock spans 177 to 231 kHz over the five corners in the CI runs of commits e8623f0 and 883cf74 (with the drawn noise amplifier's wiring on vint) and 185 to 233 kHz at the six crossings on the schematic.
     - Rows slow_frequency (five corners), slow_frequency_mismatch and slow_frequency_mismatch_3sigma (30 samples at ss_hot), and hysteresis_loop_peaking for the new loop's stability.
   * - F6
     - The jitter estimate was lowest at ff_cold (54.0 ns, 51.5 ns on the worst of 30 samples), 3 % above the stretch row's 50 ns before extraction.
     - Moderate
     - With the clock no longer raised by low res and cap (F5), fs at ff_cold fell from 268 to 233 kHz and the estimate rose to 58.7 ns on the schematic.
     - Rows jitter and jitter_stretch at five corners on the extracted core, and jitter_mismatch (30 samples at ss_cold and at ff_cold).
   * - F7
     - The stretch row lag1_autocorrelation's model figure and the later work (XOR decorrelator, online health tests) were not listed as open.
     - Moderate
     - Listed in ``signoff/pending`` as parts not built.
     - ``signoff/pending``, printed by ``make test``.
   * - F8
     - The plan for the remaining work came to 236 to 278 CPU minutes against 200.
     - Serious
     - The README keeps a table of each bench's runs and CPU minutes. The model's block runs must share one ngspice process a corner.
     - The README's table: the CI of commit 5f4db2b took 289.7 CPU minutes before the model, the logic bench and the flow, and the CI of commit c172ab9, with them, 428.9 CPU minutes and 79 min 56 s (with two other runs on the machine), over the aims, until the CI of commit 56193a2 took 26 min 49 s and 168.2 CPU minutes (row H1). The model's block runs share one ngspice process a corner, with the ring sourced as a second circuit (178 s of CPU at tt), and the drift cases are the recorded target ``make drift``, outside CI.
   * - F9
     - Every transistor run with the logic used bypass codes 0 or 31, which no permutation of the five trim bits changes, and in bypass the logic copies bypass_trim to trim, so a reversed bus on both co-simulation vectors cancels. With a reversed bus at tt the search settles at ring code 3 and about a third of the tracking windows step to code 19 and back, while the model reports a ratio of 2.9.
     - Serious
     - A short top run at tt with bypass low reads FCLK 5 to 10 us into the first calibration trial, code 16 from inside the logic, against the fast oscillator at code 16 run beside it. The model bench checks that its FCLK table rises with code.
     - Row trim_bus_order (``benches/trim_order.py``, within 3 %): 0.62 % at tt in the CI of commit c172ab9 (22.31 MHz against 22.45 MHz, with code 16 read on the ring's trim pins). Row fclk_table_rises at the five corners. The planted fault trim_bit3_short (bit 3's mirror drawn as four units) was caught by that row until commit 9dff6fa replaced it with a fault in the model itself (row G8).
   * - F10
     - The planned drift cases moved between process corners (ss_cold to ff_hot), which no die does, so FCLK at code 31 moved from 23.3 to 41.9 MHz mostly through process, and the premise that jitter falls by a quarter from -40 to 125 C came from the same comparison across dice.
     - Moderate
     - The drift cases keep the corner's process and res and cap corner and move only temperature and supply inside the run, -40 C at 1.62 V to 125 C at 1.98 V and back, at tt, ss and ff.
     - ``make drift`` (see C1): the block runs keep the corner's process and res and cap corner and change only temperature and supply in the same ngspice process. Calibrated cold (-40 C, 1.62 V) and moved hot (125 C, 1.98 V), the ratio goes from 2.85 to 2.72 and tracking brings it to 2.91 at tt, 2.99 to 3.13 and back to 2.92 at ss, 2.97 to 2.43 and back to 2.87 at ff; calibrated hot and moved cold, 2.96 to 3.02 (3.01 after tracking) at tt, 2.91 to 2.74 (2.88) at ss, 2.97 to 3.27 (2.92) at ff. Every case ends inside 2 to 4, and trim moved by at most two codes. On one die the counted sigma moves by less than 3 % between the two ends (232 and 237 ns at tt), so most of the drift comes from the ring.

   * - H1
     - The clean-clone CI of commit c172ab9 took 428.9 CPU minutes and 80 minutes of wall time, about 286 CPU minutes without the other load; the jitter, slow and top benches alone needed about 262, and one top run took 1235 s, over a 20-minute limit for one run.
     - Serious
     - The cost of each bench was taken from its cause, without cutting a row, corner, sample or scored edge. The hold flops lost their state in two ways (re-clocked after the release, and resolved out of order on the first edge at a coarse step), so slow_osc gates their clock with a kit dlclkp_1 once hold falls and the slow and jitter transients run at a 2 ns cap with chgtol 1e-16, within 0.05 % of the 1 ns cap at the five corners and on every mismatch seed (runs/bench_time.md, runs/step_comparison.md). The model bench stops before its Icarus run when the FCLK table falls, so its fault costs the block runs only. The benches start longest first.
     - The README's run table and runs/bench_time.md: the clean-clone CI of commit 56193a2 took 26 min 49 s and 168.2 CPU minutes, its longest run the top run at tt and code 0, 900 s of wall time with all eight cores busy. Both aims are met, and ci_time has left ``signoff/pending``.
   * - G1
     - The jitter benches drove enable from an ideal source, loaded sclk with 10 fF and stood in for the ring's bias diode with 100 kOhm; the fast bench and the model's fast circuit fed ib_ring from an ideal 5 uA source. A weak enable driver or the real diode's node voltage would have moved the first edge and FCLK unseen.
     - Serious
     - The slow bench's kit buf_2 enable driver, NMOS diode and dfxtp_1 sclk loads in benches/jitter.py and jitter_pwl.py, and ib_ring from the bias cell in benches/fast.sp and the model's fast circuit, with the bias cell enabled from the operating point.
     - ``tests/test_bench_sources.py`` (no ideal source drives a block input, the ring bias comes from the bias cell into a diode, sclk drives the sampler and the logic flop). Rows jitter, jitter_mismatch and the fast and model rows rerun in the CI of commit 56193a2, with the old and new figures in runs/bench_sources.md.
   * - G2
     - The top bench saved no fclk, and the bit check compared bit with the sampler's own output, so a sampler clocked on the wrong edge or an inverted FCLK passed.
     - Serious
     - The top bench saves v(fclk), and ``meas/bits.py`` scores raw against FCLK just before each rising SCLK edge, skipping edges within 0.5 ns of an FCLK edge, and requires both bit values in the record. benches/top_post.py prints raw_errors, raw_scored, raw_skipped and raw_ones.
     - Project row raw_sampling (top.raw_errors at most 0 at tt, ss_cold and ff_hot): 0 errors at every corner, 11, 10 and 11 scored edges at tt, ss_cold and ff_hot (one skipped at ss_cold), raw 6, 4 and 5 times high in the CI of commit 56193a2. Known-answer cases in ``tests/test_bits.py``: a falling-edge sampler, an inverted FCLK, raw stuck at 0 and at 1, each failing.
   * - G3
     - The supply row counted the analog core only (0.084 mA at tt and code 31), while the logic adds about 0.16 mA at the flow's power.
     - Serious
     - benches/top_post.py prints idd_ma as the analog current plus the logic's current at this run's FCLK, from the leakage and energy per cycle that ``python3 flow/run.py --record`` writes to flow/logic_power.txt, with idd_analog_ma and idd_logic_ma beside it. The limit is unchanged.
     - Row supply_current: 0.2426 mA at tt and code 31 (0.08402 mA analog and 0.15858 mA logic at FCLK 33.57 MHz), against 0.6 mA in the CI of commit 56193a2. ``tests/test_top_post.py`` (the logic current at a known FCLK, the sum, a missing or garbled record fails).
   * - G4
     - The trim order check used code 16 only, so a swap among trim[3:0] passed (23 of the 119 wrong orders).
     - Serious
     - benches/trim_order.py walks bypass_trim through 1, 2, 4 and 8, then code 16 with bypass low, in one top run, reads the code on the ring's trim pins in each window, and compares FCLK with the fast bench at the same five codes in one ngspice process.
     - Row trim_bus_order (the worst of the five codes within 3 %): 0.1858 % at its worst code, 8 in the CI of commit 56193a2. ``tests/test_trim_order.py`` checks that the top bench's co-simulation vector and the macro's trim pins follow the RTL port order, with a swapped pair in each of the six places failing.
   * - G7
     - The model parameter file had no end marker, so a truncated file ran with default parameters.
     - Moderate
     - Every parameter file ends with an ``end`` line; the model's reader in model/davtrng_macro.sv stops the run without it, and benches/model.py and doc/plots.py check it before use.
     - ``tests/test_model_bench.py``: every case file ends with the end line, a file that lost it fails, and values after it fail.
   * - H2
     - The standard APT counts the value of each window's first bit. When that bit is 0 (one window in four at p = 0.75) it counts about 257 zeros, far below the cutoff, so the start-up test passed a source with a min-entropy of 0.415 at one start in four.
     - Serious
     - davtrng_health counts the ones of every window of 1024 raw bits and raises the APT alarm at 699 or more ones or 325 or fewer.
     - Row health_tests (``benches/logic.py``, rtl/tb/davtrng_health_tb.sv): seeded sources at p = 0.75 and 0.25 each raise the APT alarm (alarm_cause 010) on the 1024th raw bit after calibration, and ready never rises. The planted fault health_apt_ones_only (an APT that alarms on too many ones only) is caught by the same row. 0 failed checks in the CI of commit 8a7ffc4.
   * - H3
     - From xor_mode 01 to 10 the two synchronisers can resolve one FCLK cycle apart, so the word reads 00 for a cycle, and the decorrelator in mode 0 sends out a single raw bit when that cycle holds a strobe.
     - Serious
     - davtrng_xor takes a new mode only when the synchronised word has held for two successive FCLK cycles, and a change restarts the fold.
     - Row xor_decorrelator (rtl/tb/davtrng_xor_tb.sv): the two bits changed one FCLK cycle apart, 01 to 10 and 10 to 01, at 28 phases each, with a fixed and with a drifting slow period, ten of the changes on a strobe cycle. A reference follows the passed raw bits and finds every one of the 1086 output bits the XOR of exactly 2^mode fresh bits and no single raw bit outside mode 0. 0 failed checks in the CI of commit 8a7ffc4.
   * - H4
     - A slow clock that stops before calibration ends, or never starts, left the period counter at 4095 with nothing reading it, so neither ready nor alarm rose.
     - Serious
     - The saturation check of the noise monitor is armed from enable in every mode.
     - Row health_tests: a slow clock that stops during the search raises the noise-monitor cause (alarm_cause 100) 4099 FCLK cycles after its last edge, and one that never starts 4098 cycles after enable, with bypass low and in bypass. 0 failed checks in the CI of commit 8a7ffc4.
   * - H5
     - In bypass at code 0 and ss_hot a healthy window sums to about 462, so the window test would give a sticky false alarm within about 10 ms.
     - Serious
     - The window test runs only outside bypass, from the end of calibration. The datasheet states that bits in bypass are covered by the RCT, the APT and the saturation check only.
     - Row health_tests: a dead source in bypass at code 0 (period sigma 0) raises no noise-monitor alarm. Over its 4096 bits the RCT and APT stay quiet too (longest run 3, 512 to 515 ones a window), as the review expected, and the datasheet states the coverage in bypass. 0 failed checks in the CI of commit 8a7ffc4.
   * - H6
     - The first 1024 raw bits after calibration feed the start-up test, so a record of 2^17 raw bits counted from calibration holds only 65,024 XOR-2 output bits.
     - Moderate
     - The model bench counts its records from ready.
     - ``benches/model.py`` records 2^18 raw bits passed after ready and 2^17 XOR-2 output bits, checks every output bit against the XOR of its raw pair, and fails a record that is short. The CI of commit 8a7ffc4 recorded both in full at the five corners.
   * - G5
     - With the noise collapsed to a tenth, ready rose at code 31 with a counted ratio of 0.81, because neither the search nor tracking had a floor at the trim ends.
     - Serious
     - davtrng_ctrl withholds ready at the end of the search when the settled code is 31 with a window sum below 578 (two fast periods), or 0 with a sum above 1155 (four). In tracking, a window that wants a step past an end code drops ready until a window no longer does.
     - Row health_tests, three cases around the model: with a counted sigma of 100 ns the search ends at code 31 with a sum of 666, the first tracking window wants a step past 31 and drops ready, and ready never reaches the pin because the start-up test needs 1024 bits; with 500 ns the search ends at code 0 with a sum of 1563 and ready is withheld; with a dead source the search ends at code 31 with a sum of 29, ready is withheld, and the first tracking window raises the noise-monitor alarm. Row noise_collapse_alarm: the model's counted jitter cut to a tenth after its record raises the noise alarm, with ready falling, within 286 to 295 slow periods at the five corners (at most 518). Both in the CI of commit 8a7ffc4.
   * - G6
     - flow/run.py read a slack of INF, which OpenSTA prints when no path is constrained, as a number, so such a report passed the slack rows.
     - Serious
     - The parser rejects a non-finite slack and requires the Startpoint lines of report_checks in the slack section.
     - ``tests/test_flow_report.py``: a report from OpenROAD run without its SDC (worst slack INF, no paths found), a report with its paths cut out, and twelve further non-finite or incomplete sections each fail, while the flow's real report passes.
   * - G8
     - The model bench's planted fault shortened a trim mirror, which fails the FCLK table check of the block runs before the model runs, so no figure that the model computes was ever shown to catch a fault.
     - Moderate
     - The planted fault down_ramp_up_slope makes the model's down ramp divide its voltage span by the up slope, which moves the model's mean half periods and slow period. It replaces trim_bit3_short. The logic bench compares the model with its own equations (mean half periods, period sigma, FCLK period, duty and ones at codes 0, 16 and 31, on a parameter file with unequal slopes).
     - Row model_equations (``model/tb/davtrng_macro_tb.sv``, at most 0 failed checks) catches it at every code, the mean high time 2355 ns against 3095 ns. On the block runs' parameters the model bench's row model_period_agreement also catches it, at 1.4 to 13.1 % over the five corners, four over the 3 % limit, in the fault run of the CI of commit aa3acb4. That fault run took 18 minutes, so CI now plants the fault against the cheaper row (doc/failures.rst).
   * - G9
     - The model's 2^17 raw bits at ss_hot failed block frequency (p = 0.0015), runs (p = 0.0004) and serial (p = 0.0088), with a lag-1 of +0.0098.
     - Serious
     - No change. Ten further seeds at ss_hot pass every test on today's parameters and on those of commit 4617012, whose seed 1 gives the failing record bit for bit. The deviation is present before any tracking step, and a copy of the model's random source gives uniform p-values over 1000 seeds, so the record is one draw of the noise (doc/failures.rst).
     - ``make seeds`` on commit 9dff6fa (runs/ss_hot_seeds.md): least p-value 0.12, largest lag-1 0.0043 over seeds 1 to 11. The model bench prints the runs, block frequency and serial p-values of the raw and XOR-2 bits at every corner: in the CI of commit 8a7ffc4 the least raw p-value is 0.019 (serial, ff_cold) and the least XOR-2 p-value 0.26.
   * - G10
     - Enable rising with vdd resets no hold flop or logic; in the review's transistor run at ss_cold the first SCLK edge came 33.5 us after enable.
     - Moderate
     - Pin tables: hold enable low until vdd settles.
     - No bench ramps vdd.
