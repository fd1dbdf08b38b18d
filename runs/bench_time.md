# Bench run times

The whole-circuit bench (`benches/top.sp`) simulates about 360 transistors, 108 res_high_po units, 9 MIM capacitors and 16 kit cells (13 buf_2, 12 of them in the bench, 2 dfrbp_1 and a dfxtp_1) together with the control logic in Icarus. That comes to 2151 equations, because the kit's MOSFET models add internal body and source/drain nodes. The slow bench (`benches/slow.sp`) simulates the slow oscillator alone. Every run uses one ngspice thread.

## Where the time goes

Before the changes, the top bench at ff_hot and code 0 ran 52 us in 126,397 accepted time points, with 12,661 more rejected. 79 % of the steps sat at the 0.5 ns cap. The other steps resolved the ring and divider edges, about 120 extra steps in every FCLK period. Each point took 4.4 Newton iterations (550,797 in all). Device evaluation took 589 s of the 799 s, factorisation 90 s and the solve 41 s. Removing the co-simulated logic and its bridges changed neither the points nor the iterations, so d_cosim costs nothing measurable. The run at code 31 costs about three times as much per microsecond as code 0, because the 33.8 MHz ring adds edges that the truncation error has to resolve.

The slow bench ran 80 us at its 1 ns cap in 81,153 points, with 2.1 iterations a point. It only needs the eighth sclk edge, which comes at 46 us at tt and 58 us at ss_hot.

## Before and after

The runs are `signoff sim signoff/davtrng.toml BENCH --corner C [--at code=N] --samples 0`. Points for the slow bench at ss_hot and ss_cold come from the same deck run by ngspice directly with `rusage all`. CPU times were taken with `/usr/bin/time` on a machine shared with other runs, at a load average of 3 to 9, so they scatter by about 30 % between runs. At the same load the top run at code 31 took 620 s with the sparse solver and 542 s with KLU for 12 us.

| Bench | Corner | Simulated before | Points before | CPU before | Simulated after | Points after | CPU after |
|---|---|---|---|---|---|---|---|
| top, code 0 | ff_hot | 52 us | 126,397 | 752 s | 59.7 us | 145,099 | 548 to 764 s |
| top, code 0 | tt | 52 us | 133,113 | 777 s | 70.2 us | 179,940 | 727 s |
| top, code 0 | ss_cold | 52 us | 123,633 | 554 s | 83.4 us | 198,678 | 704 s |
| top, code 31 | tt | 38 us | 209,678 | 1537 s | 35.8 us | 196,989 | 1640 s (load 9) |
| slow | tt | 80 us | 81,153 | 93 s | 46.4 us | 47,025 | 57 s |
| slow | ss_hot | 80 us | not run | not run | 58.3 us | 58,951 | 72 s |
| slow | ss_cold | 80 us | not run | not run | 55.0 us | 55,567 | 75 to 82 s |

| Run after the changes | bits_scored | bits_ok_ratio | early_strobes | idd_ma |
|---|---|---|---|---|
| top, ff_hot, code 0 | 8 | 1 | 0 | 0.06947 |
| top, tt, code 0 | 8 | 1 | 0 | 0.05867 |
| top, ss_cold, code 0 | 8 | 1 | 0 | 0.05382 |
| top, tt, code 31 | 1 | 1 | 0 | 0.08179 |

Before, the runs at code 0 scored 6, 4 and 2 edges. The hold was released on the second slow edge in every run. At ff_hot, FCLK was read from the same deck with v(fclk) saved: its 358 periods after 2 us lie within 0.054 % of the 160.60 ns median. The slow figures are unchanged (203.12 kHz and 10.968 us at tt, 170.96 kHz and 13.08 us at ss_cold, 154.26 kHz and 11.98 us at ss_hot).

## What changed

- Both benches count slow edges with XSPICE flops and end the run with `stop when`. The top bench stops on the ninth edge after ready (the second at code 31), and the slow bench on the eighth edge. tstop remains as the limit for a run that never gets there.
- The top bench uses KLU, which was 27 % faster at code 0 and 13 % faster at code 31. In the slow bench KLU gave 78.5 s against 79.2 s, so it was left out there.
- The input bridges of the logic have a single threshold. With 0.45 and 0.55 of vdd, a time point that fell between them gave an unknown, Icarus took 0 to x and x to 1 as two rising FCLK edges, and at ff_hot one strobe was cut to a few picoseconds (7 of 8 bits good). The same edge now gives a full FCLK-wide strobe.
- `meas/bits.py` fails a run whose sampler output moves more than 20 ns after the last slow edge, because only a flop that lost its state in simulation can do that. `benches/top_post.py` fails a run at code 0 that scores fewer than 8 edges.

## What did not help

Screening runs were at ff_hot, code 0, to 30 us, except where a full run is named. The trapezoidal run with the 0.5 ns cap took 398 s and 72,661 points.

| Tried | Points | CPU | Result |
|---|---|---|---|
| Gear, 0.5 ns cap | 81,599 | 460 s | slower than trapezoidal |
| Gear, 1 ns cap | 61,532 | 458 s | 22,071 rejected steps cancel the gain |
| Gear, 2 ns cap, trtol 7 | 22,716 | 252 s | hold released between edges, an 85 ns FCLK period |
| Gear, 1 ns cap, trtol 7, KLU (full run) | 71,764 | 396 s | hold glitched on the sixth slow edge, sampler output moved 10 times |
| Gear, 1 ns cap, trtol 1, KLU (full run) | 123,793 | 660 s | sampler output moved between edges |
| Gear, 1 ns cap, reltol 1e-4, trtol 7, KLU (full run) | 142,431 | 770 s | clean, but no faster than before |
| Trapezoidal, 0.5 ns cap, trtol 7 (`set xtrtol=7`) | 62,368 | 312 s | in full runs with KLU a slow edge at tt was taken in one step, rang, and upset the sampler (7 of 8 bits good) |
| Trapezoidal, 1 ns cap, trtol 1, KLU (full runs) | 92,672 | 543 s | clean at ff_hot and ss_cold, sampler output moved at tt |
| Trapezoidal, 2 ns cap, trtol 1, KLU (full run) | 87,157 | 537 s | sampler output moved between edges |
| `bypass=1` | 73,041 | 251 s | slow edges moved by up to 0.67 us and a false sclk edge appeared |

The fast oscillator alone at ff_hot, code 0, over 100 us showed the same limit on the divider: with trtol 7 and a 1 ns trapezoidal cap two of 610 FCLK periods were wrong (down to 99 ns), while trtol 1 at 1 or 2 ns and gear at 1 ns kept every period within 0.5 %. Saving fewer vectors was not tried, because the top bench already saves only those that its script reads.

## Expected cost in CI

| Bench | Runs | CPU per run |
|---|---|---|
| top, code 0 | tt, ss_cold, ff_hot | 9 to 13 min |
| top, code 31 | tt | 21 to 27 min |
| slow | 5 corners and 30 samples at ss_cold | 40 to 85 s (40 to 59 us simulated) |
| fast, code 0 | 5 corners | 70 to 100 s |
| fast, code 31 | 5 corners and 90 samples | about 23 s |

The four top runs therefore need about 55 to 65 CPU minutes, as much as the shorter runs did before, and the code-31 run sets the wall time. The 35 slow runs need about 35 minutes instead of 45.

## Second round: the 200 CPU-minute aim

The clean-clone CI of commit e8623f0 took 333 CPU minutes. Its largest share was the jitter bench's 65 transients of the whole slow oscillator, each 70 us of gear steps at a 1 ns cap (about 100 s), then the 100 fast runs at a 50 ps cap and the top run at code 31. No row, corner or sample was cut. The runs below used `signoff sim` at a load average of 4 to 7, or the same decks run by ngspice directly under signoff's start-up file.

### Jitter transient

This subsection describes commits 2d2a05a to 883cf74. The XSPICE hold flops below were taken out again in commit 0614489, because they put an ideal source between the comparator and the noise amplifier, which the specification does not allow in the IP; see "Transistor hold flops with a charge tolerance" below.

The 1 ns cap is there for the two dfrbp_1 hold flops, which lose their state across an sclk edge with coarser steps. In the jitter bench they only release hold on the second rising sclk edge, and the slow and top benches simulate them as transistors. The transient deck now replaces them by two XSPICE flops that do the same (reset by enable, hold low from the second rising sclk edge), with a 4 fF load on sclk for their clock pins, and keeps every other device of slow_osc. At tt, gear with a 1 ns cap over 70 us gave fs 205.028 kHz and slope 0.122233 V/us with either pair of flops, the same to the last printed digit.

Steps with the XSPICE flops at tt, over 70 us, figures from rises 3 to 12 as the bench then took them:

| Method, reltol, cap | Points | Analysis time | fs (kHz) | slope (V/us) |
|---|---|---|---|---|
| gear, 1e-4, 1 ns | 70,908 | 63.2 s | 205.028 | 0.1222330 |
| gear, 1e-4, 2 ns | 36,076 | 30.1 s | 205.049 | 0.1222331 |
| gear, 1e-4, 4 ns | 18,725 | 17.8 s | 205.049 | 0.1222331 |
| gear, 1e-4, 6 ns | 12,957 | 15.1 s | 205.056 | 0.1222331 |
| gear, 1e-4, 10 ns | 8,422 | 11.3 s | 205.083 | 0.1222334 |
| gear, 1e-4, 20 ns | 4,409 | 7.3 s | 207.416 | 0.1225589 |
| trapezoidal, 1e-3, 2 ns | 35,059 | 28.4 s | 205.163 | 0.1222346 |
| trapezoidal, 1e-3, 4 ns | 17,558 | 15.9 s | 205.689 | 0.1225475 |
| trapezoidal, 1e-3, 10 ns | 7,092 | 9.1 s | 205.900 | 0.1225474 |
| gear, 1e-3, 10 ns | 7,179 | 8.2 s | 206.469 | 0.1225507 |

The bench takes gear, reltol 1e-4 and a 5 ns cap. The same transient showed the period creeping from 4.842 to 4.883 us over the first seven periods after the hold release while the Cc/Rb coupling settles (4.8812, 4.8825 and 4.8832 us from the sixth on), so the bench now skips five periods instead of two and stops on the twelfth rising sclk edge, counted by XSPICE flops as in the slow bench. With the 5 ns cap against the same deck at 1 ns (`signoff sim signoff/davtrng.toml jitter --samples 0`):

| Corner | sigma_ns, 1 ns | sigma_ns, 5 ns | fs_khz, 1 ns | fs_khz, 5 ns | Wall, 1 ns | Wall, 5 ns |
|---|---|---|---|---|---|---|
| tt | 71.062 | 71.052 | 204.79 | 204.83 | 80 s | 28 s |
| ss_cold | 82.814 | 82.806 | 177.08 | 177.11 | 83 s | 30 s |
| ff_hot | 57.503 | 57.497 | 231.40 | 231.44 | 65 s | 21 s |
| ss_hot | 79.520 | 79.510 | 183.15 | 183.19 | 74 s | 23 s |
| ff_cold | 58.356 | 58.355 | 228.73 | 228.74 | 52 s | 16 s |

Both columns ran side by side with other runs; the slope agreed to five digits at every corner. The seeded-period run (`benches/jitter_pwl.py`) builds its long deck from the same flat oscillator with the XSPICE flops and the 5 ns cap: 100 periods at tt took 2 min 22 s.

### Fast bench

Every step of the fast bench sat at its 50 ps cap (14,176 points for 0.71 us at tt and code 31, 20 s; 59,505 points and 79 s at code 0). Against a reference of 20 ps steps with gear and reltol 1e-5:

| Setting | ss_hot, code 0: duty, FCLK | ff_hot, code 31: duty, FCLK | CPU at tt, code 31 |
|---|---|---|---|
| reference: gear, reltol 1e-5, 20 ps | 49.999 %, 5.6064 MHz | 49.927 %, 41.840 MHz | not timed |
| before: 50 ps cap, reltol 1e-3 | 50.030 %, 5.6359 MHz | 49.891 %, 41.864 MHz | 20 s |
| 50 ps cap, reltol 1e-4 | 50.003 %, 5.6107 MHz | 49.931 %, 41.865 MHz | not timed |
| 100 ps cap, reltol 1e-3 | 49.994 %, 5.6053 MHz | 49.867 %, 41.943 MHz | 13 s |
| 200 ps cap, reltol 1e-3 | 49.998 %, 5.6055 MHz | 50.059 %, 41.780 MHz | 9 s |
| 200 ps cap, reltol 1e-4 | 50.000 %, 5.6052 MHz | 49.930 %, 41.757 MHz | 12.6 s |
| 200 ps cap, gear, reltol 1e-4 | 50.000 %, 5.6032 MHz | 49.937 %, 41.794 MHz | not timed |

The bench takes the 200 ps cap with reltol 1e-4, which holds the duty within 0.003 points of the reference where the old setting was 0.03 to 0.04 points off, and the frequency within 0.2 %, where the old setting read 0.5 % high at code 0.

### Top run at code 31

The run at code 31 serves only the supply row at tt. It stopped one whole slow period after ready, on the sixth slow edge, at 35.8 us. Ready only gates the strobes in the logic, which is off the macro's supply, and from the hold release on the second edge every block of the macro runs as it does after ready. The run now stops on the third slow edge since enable (20.8 us at tt, 112,685 points, 16.4 min of wall time at a load of about 5), and the post script averages the supply current over the whole periods after the hold release, at every code: 0.08402 mA at tt and code 31, where the run over the period after ready gave 0.084.

The fast bench also ran to a tstop set for 13 periods at 0.55 of the nominal frequency, nearly twice as long as needed at tt and ff_hot. It now stops on the thirteenth rising FCLK edge, counted by XSPICE flops with trtol kept at 7, as the slow bench does. The ten runs at the five corners and codes 0 and 31 took 110 s of CPU together at `-j 4` and gave the same duty and frequency as before to the printed digits, except 41.758 against 41.757 MHz at ff_hot and code 31 and 49.880 against 49.881 % at ff_cold and code 31.

### Clean-clone CI of commit b42e2f8

Before the fast bench's stop, the clean-clone `.ci/run` of commit b42e2f8 (shared/ beside it, an empty HOME, nothing else running) took 23 min 0 s and 168.4 CPU minutes (`/usr/bin/time -v`: 10,040 s user, 66 s system) and ended SIGNOFF PASS for noise_amp and SIGNOFF OPEN for davtrng. The sums of the run times in its run folders, with all eight cores busy:

| Bench | Runs | Sum | Per run |
|---|---|---|---|
| top, code 0 | 3 | 48.8 min | 977 s |
| top, code 31 | 1 | 16.4 min | 984 s |
| slow | 35 | 55.7 min | 96 s |
| jitter | 65 | 20.8 min | 19 s |
| fast, code 31 | 95 | 23.5 min | 15 s |
| fast, code 0 | 5 | 2.8 min | 33 s |
| tia_loop, hyst_loop | 10 | 0.1 min | under 1 s |

A run takes about a third longer with every core busy than beside a few others (the slow bench 96 s against 57 to 82 s). The transistor hold flops of the slow bench were tried once more with coarser steps at tt, ss_cold, ff_hot and ss_hot: gear with reltol 1e-4 and a 2 ns cap lost the hold at ff_hot with trtol 7 and kept it at all four corners with trtol 1 (51 to 62 s each with twelve runs side by side), and a 5 ns cap with trtol 1 lost it at tt. Since the loss comes and goes with the corner, four clean runs do not show that a setting holds over 35, and the slow bench keeps its 1 ns cap.

### Transistor hold flops with a charge tolerance

The XSPICE flops of the jitter transient stood between the IP's comparator and its noise amplifier as ideal parts, which the specification rules out, so commit 0614489 puts the two dfrbp_1 flops back and looks for why they need 1 ns steps. Their internal latch nodes hold a few femtocoulombs, below ngspice's default charge tolerance chgtol of 1e-14 C, so the truncation error never took them into account and a coarse step could carry a latch across its trip point. With chgtol at 1e-16 C, gear, reltol 1e-4 and a 5 ns cap, the slow bench's deck (transistor flops, the hold check that fails on a missed or returning hold) gave:

| Corner | trtol 7 (the bench's) | trtol 1 | chgtol 1e-17, trtol 7 | 1 ns cap, default chgtol (CI of 883cf74) |
|---|---|---|---|---|
| tt | 205.206 kHz, 11.0365 us | 205.193 kHz | 205.204 kHz | 205.237 kHz, 11.0365 us |
| ss_cold | 177.098 kHz, 13.1841 us | 177.088 kHz | 177.097 kHz | 177.101 kHz, 13.1822 us |
| ff_hot | 231.226 kHz, 9.35729 us | 231.205 kHz | 231.220 kHz | 231.245 kHz, 9.35729 us |
| ss_hot | 183.324 kHz, 11.8028 us | 183.309 kHz | 183.319 kHz | 183.341 kHz, 11.8027 us |
| ff_cold | 229.236 kHz, 10.2828 us | 229.225 kHz | 229.232 kHz | 229.221 kHz, 10.2807 us |

Every one of the 15 runs kept the hold, and they took 30 to 45 s each with fifteen runs side by side. The slow bench and the jitter transient now use gear, reltol 1e-4, chgtol 1e-16 and a 5 ns cap, and both still fail a run whose hold is missed or returns, so each CI run checks the setting again on its own corner or sample. The jitter bench at the five corners with the transistor flops (`signoff sim signoff/davtrng.toml jitter --samples 0`, commit 0614489) gave 71.069, 82.814, 57.507, 79.526 and 58.354 ns, within 0.01 % of the XSPICE-flop runs at 1 ns above. The seeded-period run builds its long deck from the same transistor flops and settings.

The same charge tolerance did not help the top run. With chgtol 1e-16, trapezoidal steps and a 1 ns cap, the run at ff_hot and code 0 took 1,341 s of CPU with nine runs on eight cores, against 825 s per code-0 run at the 0.5 ns cap in the CI of commit 883cf74, because the truncation error now also resolves the ring's and the TSPC divider's internal nodes. The gear variants at tt, ss_cold, ff_hot and tt code 31 were stopped unfinished after 27 minutes. The top run keeps its 0.5 ns cap and the default chgtol.

### The charge tolerance under mismatch

The clean-clone CI of commit 95d0673 (slow bench and jitter transient at gear, chgtol 1e-16 and a 5 ns cap, with two seeded-period runs beside it for its first 20 minutes) took 25 min 3 s and 9,291 s of user CPU and ended SIGNOFF FAIL: in 9 of the 60 jitter mismatch samples at ff_cold the hold rose again after its release (sample 4 first at 24.76 us), so the flops still lost their state. The seeded-period run at ff_cold on the same commit lost them from 64.73 us on (84 returns), while the run at tt kept them over 1993 periods and counted 241.37 against 238.71 ns (+1.1 %), gain 1.0099 and residual 12.0 ns, as with the XSPICE flops. The charge tolerance is therefore not the whole cause, and commit 5f4db2b returned the slow bench, the jitter transient and the seeded-period run to gear with a 1 ns cap and the default chgtol. The jitter transient keeps its stop on the twelfth rising sclk edge and the five skipped periods.

Three attempts at the 1 ns cap of the slow oscillator's transients are now recorded: XSPICE hold flops (exact, but an ideal part in the IP), a 2 ns cap (lost the hold at ff_hot with trtol 7), and chgtol 1e-16 with a 5 ns cap (lost it under mismatch at ff_cold). The CPU time that the 1 ns cap cost stayed open in `signoff/pending` (ci_time) until the third round below, where the clock gate together with chgtol 1e-16 let the 2 ns cap hold.

## Third round: the hold flops' clock gate and a 2 ns cap

### Two ways the hold flops lose their state

Each hypothesis ran once at tt, and the same decks at the four other corners, as the slow bench's deck at gear, reltol 1e-4, a 5 ns cap, trtol 7 and the default chgtol, on the cells of commit d217271 (`signoff sim` of three deck variants with `--samples 0`; the decks are not kept). The bench's check fails a run whose hold is still high 100 ns after the second rising sclk edge or rises again later, or is already low 20 ns before it.

| Variant | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| A: flops clocked by sclk (before commit 94c1844) | returned at 21.6 us | returned at 24.5 us | released on the first edge, returned at 32.0 us | held | held |
| B: A with a clkbuf_4 ahead of the flops (clock pin edge 0.04 to 0.05 ns against 0.2 ns on sclk) | returned at 40.9 us | held | released on the first edge | held | held |
| C: a dlclkp_1 gate that passes sclk while hold is high (slow_osc since commit 94c1844) | held | released on the first edge | released on the first edge | released on the first edge | held |

A sharper clock edge (B) did not help, so a slow edge at the clock pins is not the cause. The gate (C) stopped every return after the release, so one cause is the clocking of the flops on every slow edge after it. The early releases under C came from the first edge, where the second flop took the first flop's new output within the same coarse step. With chgtol at 1e-16 C the truncation error takes the latch nodes into account and the first edge resolves in order (five corners in the table of the earlier round above), and the gate removes the later edges.

### The 5 ns cap under mismatch

Gear, reltol 1e-4, chgtol 1e-16, the gate and a 5 ns cap (commit d217271) kept the hold in all 35 runs of the slow bench (five corners and 30 samples at ss_hot), but lost it in 2 of 60 jitter mismatch samples (ss_cold sample 29 at 32.54 us and ff_cold sample 16 at 49.52 us; `signoff sim signoff/davtrng.toml jitter --samples 30`). Sample 29 rerun with the flops' inner nodes saved shows the second flop's slave latch flip within a single 0.4 ns step at 32.539 us while the comparator switched, with its clock low and no input moving: the Newton solution at that time point fell into the latch's other state after a 3.9 ns step. The jitter runs of the same commit also failed at ss_hot, because the noise deck's operating point needed gmin stepping there with the gate on sclk, which the bench reports as a failed run; the split-block decks now load sclk with the sampler and the logic flop only, and the log check fails an operating point only when no fall-back completes it (doc/failures.rst).

### The 2 ns cap against the 1 ns cap

With the gate, gear, reltol 1e-4, chgtol 1e-16 and a 2 ns cap, all 100 runs kept the hold: the slow bench at the five corners and 30 mismatch samples at ss_hot, and the jitter bench at the five corners and 30 samples at ss_cold and at ff_cold. Against the same runs at gear, reltol 1e-4, the default chgtol and a 1 ns cap (the setting of commits 5f4db2b to c172ab9, here with the gate), which also kept the hold in all 100:

| Figure | Runs in both | Largest difference |
|---|---|---|
| slow: freq_khz | 35 | 0.018 % |
| slow: first_edge_us | 35 | 0.009 % |
| jitter: sigma_ns | 65 | 0.030 % |
| jitter: fs_khz | 65 | 0.047 % |
| jitter: slope_v_per_us | 65 | 0.001 % |

The accepted tolerance was 0.1 % of each figure, a tenth of the least relative margin of the rows these benches serve (slow_frequency_mismatch_3sigma, 172.06 kHz against 150 kHz in the CI of commit c172ab9, is 13 % inside). Every corner and seed with both figures is in runs/step_comparison.md, written by `runs/compare_steps.py`. The tran of one jitter run (ff_cold sample 1), rerun alone three side by side, took 23.8 s of CPU at 5 ns, 36.6 s at 2 ns and 56.0 s at 1 ns. The slow and jitter benches take the 2 ns cap from commit b10936d on.

### Top and model benches

The top bench already saves only the vectors that its scripts read (now with v(fclk) for the raw check), and its 0.5 ns trapezoidal cap was studied in the first round above: every coarser step or looser truncation setting let the TSPC divider or a kit flop lose its state. It was not changed. The model bench's fault (trim_bit3_short) is caught at every corner by the FCLK table check, which comes from the block runs before the Icarus run, so the bench now stops there when the table falls and prints `fclk_rises = 0`: with the fault applied, `signoff sim signoff/davtrng.toml model --corner tt` reported the row fclk_table_rises missed (0 against at least 1) in 2 min 46 s of wall time and 3 min 3 s of CPU, without the 2^17-bit Icarus run. The model bench at tt without the fault took 2 min 40 s of wall time and 2 min 58 s of CPU (commit d217271).

### Clean-clone CI of commit 56193a2

The clean-clone `.ci/run` of commit 56193a2 (shared/ beside it, an empty HOME, nothing else running on the 8-core machine) took 26 min 49 s of wall time and 168.2 CPU minutes (`/usr/bin/time -v`: 9,981.8 s user and 108.0 s system), and ended SIGNOFF PASS for noise_amp and for davtrng, with all 27 rows of davtrng met and its three planted faults caught. The sums of the wall times of its run folders, with all eight cores busy, so that a sum stands for the bench's CPU time:

| Bench | Runs | Sum | Longest run |
|---|---|---|---|
| top, code 0 (tt, ss_cold, ff_hot) | 3 | 41.2 min | 900 s (tt) |
| top, code 31 (tt) | 1 | 14.1 min | 848 s |
| jitter (5 corners, 30 samples at ss_cold and at ff_cold), 2 ns cap | 65 | 58.3 min | 66 s |
| slow (5 corners, 30 samples at ss_hot), 2 ns cap | 35 | 20.7 min | 40 s |
| model (5 corners) | 5 | 16.8 min | 217 s |
| fast (codes 0 and 31 at 5 corners, 90 samples at code 31) | 100 | 9.0 min | 11 s |
| trim_order (tt) | 1 | 2.2 min | 133 s |
| flow (two cores) | 1 | 2.4 min | 141 s |
| faults: trim_bit3_short (model, 5 corners), search_keeps_wrong_side (logic), miller_cap_small (tia_loop, 5 corners) | 11 | 5.2 min | 116 s |
| logic, tia_loop, hyst_loop | 11 | 0.1 min | 5 s |

No run came near 20 minutes. Against the CI of commit c172ab9 (428.9 CPU minutes and 79 min 56 s with other runs beside it, about 286 CPU minutes without them), the jitter and slow benches fell from about 264 to 79 minutes with the clock gate and the 2 ns cap, and the three faults from about 36 to 5 minutes, because the model bench stops before its Icarus run when the FCLK table falls. The clean-clone CI of commit 015bcb1, which changes no bench's figures (two helpers moved into meas/ and a shared test fixture), printed the same table and took 28 min 39 s and 176.6 CPU minutes (10,481.3 s user and 116.8 s system), with its longest run at 924 s; the spread between the two runs is that of the machine. A 2-core machine would need about 85 to 90 minutes. Both aims (30 minutes and 200 CPU minutes) are met, and ci_time has left `signoff/pending`.

## Third round: the health tests and the decorrelator

The logic became davtrng_logic (calibration, health tests, XOR decorrelator), the model bench runs it in XOR-2 over 2^18 raw bits counted from ready and then cuts the counted jitter to a tenth, and the logic bench gained five testbenches. The model testbench alone on the tt parameters took 42.4 s of Icarus before and 106.5 s after, about 42 s of it for the doubled record and 20 s for the larger logic, the start-up test and the collapse (figures from single runs beside other work).

The first clean-clone CI with these changes, of commit aa3acb4, passed whole but took 40 min 6 s and 182.5 CPU minutes (10,830.4 s user and 119.7 s system). Its rows took 21.5 minutes. Its planted model fault then reran the model bench at the five corners, and signoff runs a fault with one core, so the five benches of 4 to 7 minutes each ran two at a time from 05:28 to 05:46 while the other cores stood idle. The fault is now caught by the model's check against its own equations in the logic bench (3 s of Icarus), and the faults took 74 s in the next CI.

### Clean-clone CI of commit 8a7ffc4

The clean-clone `.ci/run` of commit 8a7ffc4 (shared/ beside it, an empty HOME, nothing else running) took 23 min 51 s of wall time and 169.0 CPU minutes (10,027.0 s user and 115.5 s system). Every figure equals that of the CI of commit aa3acb4, apart from the new count of the model check.

| Bench | Runs | Sum | Longest run |
|---|---|---|---|
| top, code 0 (tt, ss_cold, ff_hot) | 3 | 39.3 min | 861 s (tt) |
| top, code 31 (tt) | 1 | 13.4 min | 804 s |
| jitter (5 corners, 30 samples at ss_cold and at ff_cold), 2 ns cap | 65 | 62.3 min | 66 s |
| slow (5 corners, 30 samples at ss_hot), 2 ns cap | 35 | 20.5 min | 40 s |
| model (5 corners), 2^18 raw bits in XOR-2 | 5 | 23.8 min | 301 s |
| fast (codes 0 and 31 at 5 corners, 90 samples at code 31) | 100 | 9.8 min | 12 s |
| trim_order (tt) | 1 | 2.2 min | 130 s |
| flow on davtrng_logic (two cores) | 1 | 2.6 min | 154 s |
| logic (six testbenches), tia_loop, hyst_loop | 11 | 0.8 min | 49 s |
| faults: miller_cap_small (tia_loop, 5 corners), search_keeps_wrong_side, health_rct_cutoff_52, health_apt_ones_only, down_ramp_up_slope (logic each) | 9 | 4.0 min | 70 s |

No run came near 20 minutes.

### Clean-clone CI of commit e7fab61

davtrng_ctrl lost its own strobe and bit registers, which davtrng_logic left unused, and the flow's power record was taken again. The clean-clone `.ci/run` of commit e7fab61 took 24 min 8 s of wall time and 171.1 CPU minutes (10,138.7 s user and 125.2 s system). Every figure equals that of the CI of commit 8a7ffc4 apart from the flow's (812 cells against 816) and the logic's share of the supply current.

| Bench | Runs | Sum | Longest run |
|---|---|---|---|
| top, code 0 (tt, ss_cold, ff_hot) | 3 | 43.4 min | 966 s (tt) |
| top, code 31 (tt) | 1 | 14.5 min | 869 s |
| jitter (5 corners, 30 samples at ss_cold and at ff_cold), 2 ns cap | 65 | 57.5 min | 67 s |
| slow (5 corners, 30 samples at ss_hot), 2 ns cap | 35 | 21.2 min | 43 s |
| model (5 corners), 2^18 raw bits in XOR-2 | 5 | 24.2 min | 311 s |
| fast (codes 0 and 31 at 5 corners, 90 samples at code 31) | 100 | 10.3 min | 19 s |
| trim_order (tt) | 1 | 2.1 min | 126 s |
| flow on davtrng_logic (two cores) | 1 | 3.1 min | 183 s |
| logic (six testbenches), tia_loop, hyst_loop | 11 | 1.0 min | 60 s |
| faults: miller_cap_small (tia_loop, 5 corners), search_keeps_wrong_side, health_rct_cutoff_52, health_apt_ones_only, down_ramp_up_slope (logic each) | 9 | 3.6 min | 65 s |

No run came near 20 minutes.
