Design failures
===============

Each failure met while the first cut was built is kept here with its cause and fix. The figures come from the one-off `signoff sim` runs of the named bench and corner that found or closed each failure, on the working tree before commit 591c4a2, except where a commit is named.

Fast oscillator
---------------

Ring tuning range far too wide
   FCLK went from 11.2 MHz at code 0 to 82 MHz at code 31 at tt, a factor of 7.3 for a current ratio of 4.1. Short-channel starved inverters fight for longer at low current, so the delay grew faster than 1/I, and stages with only parasitic load made it worse. Every stage now carries a cap_mim_m3_1 load of about 12.5 fF, the inverters use L = 0.35 um, k is 9 and the starving devices are four units wide. FCLK now spans 7.8 to 33.8 MHz at tt.

Spurious FCLK pulses at ff_hot, code 0
   The duty cycle read 4.9 % because of 0.8 ns pulses on fclk. At ff and 125 C the TSPC dynamic nodes leaked away within the 20 to 40 ns clock phases of the slow ring. A weak keeper now holds q from qb, and the off devices that leak onto s1 and s2 (M2, M4, M5) use L = 0.5 um. Duty is back to 50.0 %.

Fast bench reading FCLK 0.5 % high at code 0
   The fast bench capped its step at 50 ps with ngspice's default reltol of 1e-3, and every step sat at the cap. Against 20 ps gear steps with reltol 1e-5, it read FCLK at ss_hot and code 0 as 5.636 MHz where the reference gave 5.606 MHz, and the duty 0.03 points high. The cap set the step count but not the accuracy, which the default reltol did. The bench now uses reltol 1e-4 with a 200 ps cap: 5.605 MHz and 50.000 % there, and 49.930 % against 49.927 % at ff_hot and code 31, in a quarter of the steps (runs/bench_time.md, commit 2d2a05a).

Noise amplifier
---------------

Amplifier loop gain of 4 dB
   pfet_01v8 has a threshold near 1.05 V at L = 2 to 8 um, which left the first stage in triode at 1.8 V. The mirrors and the second stage use pfet_01v8_lvt.

Phase margin of 65 degrees at ss_cold
   The R3 string, in units of W = 1.41 um and L = 21 um, put about 0.56 pF of distributed poly capacitance inside the feedback path, which cost about 20 degrees at the crossing. Units of W = 0.69 um and L = 9.7 um keep the same 5 kOhm and give 73 degrees.

OTA gm/Ich of 28 /V at ff_hot
   With a 1.5 uA tail the lvt pair's slope factor in weak inversion (near 1.4) left gm/Ich below the 33 /V budget at 125 C. The tail is 1.75 uA (3.5 Ich) with W/L = 10, which gives 36 /V at ff_hot.

Slow oscillator
---------------

Charge pump ramp stuck near 0.4 V
   The down switch and its dump switch had their gates swapped, so the up and down currents cancelled. The switch on vint now takes dn and the dump switch takes its complement.

Comparator hysteresis moving with temperature
   Hysteresis set by cross-coupled loads alone (load ratio 2 or 3 with degeneration) moved from 0.49 V at tt to 0.39 V at ff_hot, because the trip point followed the effective load ratio. The loads are now equal, and a 1 uA hysteresis current steered by the output between the two tails across 260 kOhm of res_high_po sets the window. Hysteresis is 0.289 to 0.296 V over the three corners.

Slow clock spread of 5 % under mismatch at ss_cold
   Thirty mismatch samples at ss_cold gave 140 to 199 kHz, below the 150 kHz limit on one sample. Measured alone, the comparator's hysteresis had a sigma of 18.7 mV of 0.31 V (6 %), because its cross-coupled and diode loads were equal 1 x 1 um devices, which left the load on the edge of latching so that their mismatch added or removed hysteresis. The pump added 2.8 % (the bias PMOS mirror 2 %, the up and down units 3.9 and 2.7 %). The cross-coupled loads are now half the diode (1 x 2 against 2 x 2 um), the comparator mirror units 8 x 8 um, the bias mirror 32 x 8 um and the pump units 4 x 16 um. Hysteresis sigma is 4.5 mV, and the 30 samples give 164.5 to 181.7 kHz.

Comparator too slow with larger loads
   4 x 4 um comparator loads halved the hysteresis spread but raised the delay to 300 ns against the 100 ns budget, because the load gate capacitance grows with area while the loads carry 1 uA. They were dropped for the 0.5 load ratio above, which gives 4 to 39 ns.

Hold release flops losing state
   The two sky130_fd_sc_hd__dfrbp_1 of the hold release missed the first SCLK edge, released on the first edge or flipped back on a later one, depending on the corner and solver settings. The kit flop netlist loses its latch state across a fast clock edge when the time step is coarse. The slow benches used Gear integration, reltol of 1e-4 and a 1 ns step cap, and check that hold is high before the second edge and low after it. The causes and the present fix (a clock gate, chgtol 1e-16 and a 2 ns cap) are under "Hold flops losing state in the jitter and seeded-period transients" below.

OTA sinking the pump current at start
   With enable low, vint sat at 0.22 V instead of vss and the clamp sank 33 uA (operating point of the jitter transient at tt). After enable, at ss_cold the first edge came about 4 us late, and after the slow cells were enlarged the triangle never rose at three crossing corners at 1.62 V. The OTA output was wired straight to vint. With vint near vss MO1 sits in triode with its drain below the tail, so the tail draws the whole pump current out of Cint, and with the tail off MO3 feeds MO2, the tail and MO1 backwards into the clamp. A header on the OTA mirror driven by hold was tried first and failed, because the tail then drew its whole 1.75 uA from vint. A transmission gate (nfet_01v8_lvt and pfet_01v8_lvt, opened by hold) now disconnects the OTA output from vint until the second slow edge. Disabled, vint rests at 76 nV and the clamp carries 13 pA. The oscillator starts at every corner and crossing, with the first edge 9.3 to 13.1 us after enable. Regular devices in that gate were too resistive at vint near VREF at ss_cold and 1.62 V, where they took half the OTA current and the jitter estimate fell to 34.4 ns, so the gate uses lvt devices.

Slow clock carrying the resistor's corner and temperature coefficient
   At ss, 125 C and 1.98 V with res and cap high the slow clock ran at 154.3 kHz, and 30 mismatch samples there gave 151.4 to 157.4 kHz (mean 154.2, sigma 1.53), so the mean minus three sigma fell below the 150 kHz limit before layout. At ff, -40 C and 1.62 V with res and cap low it ran at 268.4 kHz, where the jitter estimate was lowest (`signoff sim signoff/davtrng.toml slow --corner ss_hot,ff_cold` on commit 014f8be). The hysteresis was a bench-derived 1 uA across 260 kOhm of res_high_po, so the period followed R times C. The hysteresis current is now set by a loop that holds VREF across 14 segments of the same res_high_po strip as the degeneration, so the window is 0.9 V times 4/14 whatever the sheet resistance and temperature. On the netlists of commit 5391748 the clock is 185.1 kHz at ss_hot and 232.8 kHz at ff_cold, 30 samples at ss_hot give 178.4 to 190.1 kHz (sigma 3.0), and the estimate at ff_cold rises from 54.0 to 58.7 ns.

Hysteresis current loop peaking by 6 to 16 dB
   The first loop had a 1 uA OTA tail and a 0.5 pF Miller capacitor with a 65 kOhm nulling resistor. The output PMOS and its copy, 8 x 8 um each for matching, put about 1 pF on the OTA output, so the second pole sat near 3 MHz, below the 4.6 MHz crossing, and the closed loop peaked by 6.3 dB at ss_cold and 16.1 dB at ff_hot. The tail is now 0.25 uA and the Miller capacitor 1 pF without a nulling resistor, which puts the crossing near 0.6 to 1.1 MHz. The closed loop shows no peaking at any of the five corners.

Hold flops losing state in the jitter and seeded-period transients
   The jitter bench's transient and the seeded-period run used ngspice's default trapezoidal steps, under which the two dfrbp_1 hold flops lost their state across sclk edges, as they had in the slow bench. The OTA was then cut off from vint for whole periods, and the noiseless periods at ff_cold on the extracted core wandered from 4.18 to 4.59 us with hold rising again seven times in 90 us (the jitter bench's transient deck rerun under signoff's ngspice start-up file). This inflated the seeded-period runs by 1.5 % to 15 % over the spectrum and moved the bench's fs and slope. Both decks now use the slow bench's gear, reltol of 1e-4 and 1 ns cap, which gives steady 4.3725 us periods there, and both fail when hold rises after its release. Commits 2d2a05a to 883cf74 replaced the flops by ideal XSPICE flops in the jitter and seeded-period decks, an ideal part between the comparator and the noise amplifier that the specification does not allow, and commit 0614489 removed them. It put the transistor flops back with ngspice's charge tolerance lowered to 1e-16 C and a 5 ns cap, on the reading that the latch nodes hold less charge than the default chgtol of 1e-14 C and so escape the truncation error. That held at the five corners, but in the CI of commit 95d0673 the hold returned in 9 of the 60 jitter mismatch samples at ff_cold, and in the seeded-period run at ff_cold from 64.7 us on. Commit 5f4db2b returned both decks and the slow bench to gear with a 1 ns cap and the default chgtol.

   The two causes were then taken apart at tt and the four other corners with the slow deck at gear, reltol 1e-4, a 5 ns cap and the default chgtol (runs/bench_time.md). A kit clock buffer (clkbuf_4) ahead of the flops sharpened their clock edge from 0.2 to 0.05 ns and still lost the hold at tt and ff_hot, so a slow edge was not the cause. A latch clock gate (dlclkp_1) that passes sclk while hold is high and stops it once hold falls kept the hold from returning at every corner, but the release came on the first edge at ss_cold, ff_hot and ss_hot, where the second flop took the first flop's new output in the same coarse step. The flops were therefore upset in two ways: re-clocked on every slow edge after the release, and resolved in the wrong order on the first edge. slow_osc now has the clock gate, so after the release the flops see no clock edge, and the transients use chgtol 1e-16. With a 5 ns cap that still lost the hold in 2 of 60 jitter mismatch samples (ss_cold sample 29 and ff_cold sample 16): in sample 29 the second flop's slave latch flipped within one 0.4 ns step at 32.539 us, as the comparator switched, with no clock edge and no input change, so the Newton solution at that point fell into the latch's other state. With a 2 ns cap every one of 100 runs (the slow bench at five corners and 30 samples at ss_hot, the jitter bench at five corners and 30 samples at ss_cold and at ff_cold) kept the hold, and the figures are those of the 1 ns cap within 0.05 % (runs/step_comparison.md). The slow and jitter benches take the 2 ns cap, and both still fail a run whose hold is missed or returns.

Split-block decks with the hold clock gate on sclk
   The jitter bench's noise deck and the model's block runs place the noise path, pump and comparator of slow_osc apart, with hold driven by the bench. With the dlclkp_1 gate among their sclk loads, the operating point of every noise analysis at ss_hot (vint held at VREF, the comparator in the middle of its window) needed gmin stepping: dynamic gmin stepping failed and true gmin stepping completed. .nodeset values on the gate's and the flops' nodes, more Newton iterations and other gmin step counts did not avoid it, and the model's block runs at ss_hot did the same with only the two dfxtp_1 loads on sclk (CI of commit 87fad1e). The benches' log check failed any run whose log held "gmin stepping failed", so it also failed operating points that ngspice reached with its next fall-back. The check (``meas/run.py``) now fails an operating point whose stepping fails with no later fall-back completing before the next one starts, on top of every ngspice error and aborted analysis, and ``tests/test_run_check.py`` holds its known answers. In the same CI the model's triangle at ff_cold did not settle: with two dfrbp_1 flops standing in for the gate on sclk its last two periods differed by 0.063 %, over the bench's 0.05 %, and with the gate itself by 0.15 %, while the periods scattered by about 0.2 % from cycle to cycle at the triangle's 10 ns cap. With only the sampler and the logic flop on sclk they differed by 0.027 %. The split-block decks therefore load sclk with the sampler and the logic's first flop, as the slow bench does outside slow_osc, and leave out the gate's clock pin (2.12 um of gate at L 0.15 um, a few femtofarads), since the bench drives hold there. The transient decks run slow_osc with the gate.

Whole circuit
-------------

Control logic never reset in co-simulation
   In the first top run ready stayed low while strobe followed every slow edge. The ring stops while enable is low, so no FCLK edge reached the reset synchroniser, and d_cosim starts the logic's inputs at 0 without an event, so the falling edge of enable that drives the asynchronous reset never happened. Every register stayed unknown. The top bench now holds enable high for 20 ns before it falls, which gives the logic the falling edge that silicon does not need.

Glitches on FCLK at ff_hot in the top bench
   At ff_hot one slow edge in seven produced a strobe only a few picoseconds long, so function missed (6 of 7 edges good). fast_osc alone at ff_hot, code 0, with the top bench's 5 ns step cap showed FCLK periods from 17 to 404 ns while the ring ran a steady 77 to 89 ns, and 1 ns still left one short period. The TSPC divider's dynamic nodes lose their state in simulation when the step is coarse, as the kit flops do. With a 0.5 ns cap FCLK is steady at 161.3 to 162.2 ns, so the top bench caps its step at 0.5 ns. A later look found a second cause of the same short strobe: the logic's input bridges had thresholds at 0.45 and 0.55 of vdd, a time point between them gave an unknown, and Icarus took 0 to x and x to 1 as two rising FCLK edges. The bridges now have a single threshold (runs/bench_time.md).

Control logic
-------------

Window sum missing the 8 ns cycle at the slow corner
   The first calibration logic added each count difference to the 16-bit window sum in one cycle, after a 12-bit subtraction and a magnitude. A quick Yosys and OpenSTA check with the ss_n40C_1v60 library and the 5 % derate showed that path 4.2 ns over the 8 ns FCLK period. The difference is now formed without a subtractor, by a second counter that is loaded with the last count and counts down through the next period, and its magnitude is added to the sum four bits a cycle, least significant first. The add takes four of the thirty or more FCLK cycles in a slow period and is exact. The routed block meets setup by 0.46 ns at ss_n40C_1v60 (`signoff sim signoff/davtrng.toml flow --corner tt` on commit 6dc0434).

Model
-----

Raw bits at ss_hot failing three SP 800-22 tests
   In the model bench of commit 4617012 the 2^17 raw bits at ss_hot failed block frequency over 128-bit blocks (p = 0.0015), runs (p = 0.0004) and serial over 3-bit patterns (p = 0.0088), with a lag-1 autocorrelation of +0.0098, while the other corners passed. A rerun of that commit at ss_hot gave the same record, and ten further seeds on its parameters passed every test, as did seed 1 and ten further seeds on the parameters of commit 9dff6fa (`make seeds`). The deviation was already present over the first 59138 bits, before any tracking step, and a Python copy of the model's splitmix64 and Box-Muller source, driving the same phase arithmetic, gave uniform p-values over 1000 seeds. The failing record is therefore one draw of the noise, and nothing was changed. The model bench now prints the runs, block frequency and serial p-values of the raw and XOR-2 bits at every corner. runs/ss_hot_seeds.md holds the tables and the commands.

Model fault making the CI 40 minutes long
   With the health tests and the decorrelator in place, the clean-clone CI of commit aa3acb4 passed whole but took 40 min 6 s against an aim of 30. Its planted model fault (down_ramp_up_slope) was caught by the model bench's period row, which a fault reruns at all five corners. signoff runs each fault with one core after the rows, so the five model benches (block runs and 2^18 bits in Icarus, 4 to 7 minutes each) ran two at a time for 18 minutes while the other cores stood idle. The same fault is now caught by a check of the model against its own equations in the logic bench (mean half periods, period sigma, FCLK period and duty at codes 0, 16 and 31, 3 s of Icarus), and the model bench's period row still shows it on the block runs' parameters (1.4 to 13.1 % over the five corners in that CI's fault run, four corners over the 3 % limit).
