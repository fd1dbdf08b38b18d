Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic only. Each fault below was shown with a concrete failing case, and the plan was changed for each. No limit of the specification was eased. Figures in the failing cases are the reviewers' arithmetic, except where a run is named. The last column names the test or run that covers the fault, or the part that will cover it once built.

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
     - ``tests/test_noise.py`` (white current into a capacitor: period sigma sqrt(S / 2 fs) / Ich, estimate 1/pi of it). The model rows use period_sigma_ns once the model is built. The seeded PWL transient over 2000 periods is listed as pending.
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
     - Not built yet: part of the calibration logic and the model, both listed in ``signoff/pending``.
   * - C2
     - The OTA's own offset drives gm Vos into Cint. With x = gm Vos / Ich the ramps run at Ich (1 + x) and Ich (1 - x), so the period grows by 1 / (1 - x^2). At -40 C (gm/Ich near 57 /V) 5.4 mV of offset takes the slow clock from 165 kHz to 150 kHz, and the frequency row runs without mismatch.
     - Serious
     - The OTA's total input-referred offset, its mirror included, is budgeted at sigma of at most 1.5 mV (lvt pair of 160 um2 with a strong-inversion mirror). The first cut still reached 140.4 kHz on one sample in the first whole sign-off run, before commit 591c4a2, mostly from the comparator's hysteresis and the pump currents rather than the OTA (at most 73 nA into Cint at VREF), so the comparator loads, the pump units and the bias mirror were enlarged (see doc/failures.rst).
     - Row slow_frequency_mismatch: 30 fixed-seed samples of the slow bench at ss_cold, each within 150 to 400 kHz.
