# davtrng

davtrng is a thermal-noise true random number source for the crypto coprocessor of a SKY130 microcontroller (sky130A, 1.8 V devices). A slow relaxation oscillator, whose period jitters with amplified resistor noise, samples a trimmed fast ring oscillator, and every rising edge of the slow clock (SCLK) delivers one raw bit. The thermal noise of a res_high_po divider passes a two-stage Miller transimpedance amplifier with a gain of 1 + R3/R4 = 101, and a five-transistor OTA turns it into a current that is added to the charge pump's, so the jitter grows without a large resistor or a wide noise bandwidth. Start-up logic trims the ring against the measured jitter.

```
            VREF ─┬──────────────┬──────────────┬─────────────┐
                  │              │              │             │
 R1/R2 divider ─▶ TIA (R3/R4≈100) ─▶ Cc/Rb ─▶ 5T OTA ──┐      │
 (res_high_po)   two-stage Miller   high-pass     gm   │ i    │
                                                       ▼      ▼
 IBIAS ─▶ bias ─▶ charge pump ±Ich ──▶ Cint ──▶ hysteretic comparator ──▶ SCLK
                       ▲  (cap_mim_m3_1)                                    │
                       └──────────────── direction ◀────────────────────────┤
                                                                            ▼
 trim[4:0] ─▶ current-starved 5-stage ring ─▶ TSPC ÷2 ─▶ FCLK ──▶ D  sampler flop ─▶ raw
                                                          │        (clocked by SCLK)
                                                          ▼
                                    davtrng_logic (SystemVerilog, FCLK domain)
                                    davtrng_ctrl: bypass or calibration, trim
                                    davtrng_health: RCT, APT, noise monitor, alarm
                                    davtrng_xor: XOR of 1, 2, 4 or 8 raw bits, bit, strobe
```

The leaf cells are hand-edited xschem schematics in `xschem/` (bias, noise_amp, chargepump, comparator, ring, tspc_div2), the levels above them are hand-written SPICE in `spice/` (slow_osc, fast_osc, davtrng), and the noise amplifier core is drawn in Magic Tcl in `layout/`. The logic in `rtl/` is davtrng_logic, which wires the calibration (davtrng_ctrl), the online health tests (davtrng_health) and the XOR decorrelator (davtrng_xor), and is taken through the stock OpenROAD flow by `flow/`, and `model/` holds the real-number model of the analog macro that proves the calibration at every corner. The datasheet for integration is `doc/datasheet.md`.

## Results

The table is copied from `build/signoff/davtrng/spec/table.md` of the clean-clone `.ci/run` of commit e7fab61, with shared/ beside it, an empty HOME and nothing else on the machine. It took 24 min 8 s and 171.1 CPU minutes and ended SIGNOFF PASS for both configurations: every row of the locked limits and of the project has a figure and was met, and all five planted faults were caught (the Miller capacitor, the search's comparison, an RCT cutoff of 52, an APT that counts ones only, and the model's down ramp on the up slope). signoff/noise_amp.toml passed whole in the same run (DRC, LVS, extraction, the phase-margin row at its five corners and the planted layout fault).

The jitter, stretch and phase-margin rows run the drawn noise amplifier from its extraction (capacitance only). The other cells in those benches are schematics, so signoff labels the jitter rows "on the schematic" and the phase margin, whose bench holds noise_amp alone, "met". The model rows come from the real-number model running the logic RTL (davtrng_logic), with its parameters from block runs of the schematics at the same corner, and signoff labels them "on the schematic" too. The logic and flow rows come from Icarus and from the routed logic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slow-clock period jitter sigma, untrimmed, thermal .noise estimate on the extracted core | at least 35 | 57.437 | ns | ff_hot | 57.437 | 82.731 | met on the schematic |
| Slow-clock period jitter sigma, stretch goal, extracted core | at least 50 | 57.437 | ns | ff_hot | 57.437 | 82.731 | met on the schematic (stretch) |
| Untrimmed slow-clock mean frequency, transistors | at least 150, at most 400 | 177.1 | kHz | ss_cold | 177.1 | 231.22 | met on the schematic |
| First slow-clock edge after enable, transistors | at most 30 | 13.183 | us | ss_cold | 9.357 | 13.183 | met on the schematic |
| Phase margin of the transimpedance amplifier loop with its real load, extracted core | at least 60 | 71.701 | deg | ff_cold | 71.701 | 74.528 | met |
| Fast-clock duty cycle at the lowest and highest trim code, transistors | at least 48, at most 52 | 49.885 | % | ff_cold code=31 | 49.885 | 50.011 | met on the schematic |
| Fast-clock duty cycle under mismatch at the highest trim code, transistors | at least 48, at most 52 | 49.823 | % | ss_cold code=31 sample 1 | 49.823 | 50.106 | met on the schematic |
| Fast-clock frequency at the highest trim code, transistors | at most 125 | 42.006 | MHz | ff_hot code=31 | 22.726 | 42.006 | met on the schematic |
| Slow edges after ready that strobe exactly one correct bit, as a share of all, transistors and logic at tt, bypass code 0 | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Slow edges after ready that strobe exactly one correct bit, as a share of all, transistors and logic, bypass code 0 | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Strobes before ready, transistors and logic | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Supply current at the highest trim code, transistors at 1.8 V and 27 C | at most 0.6 | 0.36117 | mA | tt code=31 | 0.36117 | 0.36117 | met on the schematic |
| Jitter sigma over fast period after calibration, model | at least 2, at most 4 | 2.8895 |  | ff_hot | 2.8895 | 2.954 | met on the schematic |
| Ones fraction over 2^17 raw bits after calibration, model | at least 0.49, at most 0.51 | 0.49849 |  | ss_hot | 0.49849 | 0.50016 | met on the schematic |
| Lag-1 autocorrelation magnitude of the raw bits, model | at most 0.01 | 0.0044345 |  | tt | 1.3806e-05 | 0.0044345 | met on the schematic (stretch) |
| Mean slow period of the model against the transistors | at most 3 | 0.38954 | % | ff_cold | 0.22567 | 0.38954 | met on the schematic |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast library corners, 8 ns fast period, 5 % derate | at least 0 | 0.6948 | ns | tt | 0.6948 | 0.6948 | met |
| Worst hold slack at the slow and fast library corners, 5 % derate | at least 0 | 0.1008 | ns | tt | 0.1008 | 0.1008 | met |
| Routing violations of the logic block | at most 0 | 0 |  | tt | 0 | 0 | met |
| Slow-clock jitter estimate on every one of 30 mismatch samples, noise path on transistors | at least 35 | 55.589 | ns | ff_cold sample 20 | 55.589 | 87.599 | met on the schematic |
| Untrimmed slow-clock frequency on every one of 30 mismatch samples, transistors | at least 150, at most 400 | 176.63 | kHz | ss_hot sample 9 | 176.63 | 193.7 | met on the schematic |
| Untrimmed slow-clock frequency, mean plus and minus three sigma over 30 mismatch samples, transistors | at least 150, at most 400 | 172.04 | kHz | ss_hot, 3sigma of 30 samples | 172.04 | 194.79 | met on the schematic |
| Closed-loop peaking of the comparator's hysteresis current loop, vref to the resistor voltage, transistors | at most 0.5 | 0 | dB | tt | 0 | 0 | met on the schematic |
| Slow edges scored after ready by the function rows, transistors and logic, bypass code 0 | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| Raw bits unequal to FCLK just before their slow edge, every slow edge after the first, transistors and logic, bypass code 0 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Worst FCLK error of codes 1, 2, 4 and 8 in bypass and code 16 in the first calibration trial, each against the fast oscillator at the same code, transistors and logic at tt | at most 3 | 0.1858 | % | tt | 0.1858 | 0.1858 | met on the schematic |
| FCLK of the 32 trim codes rising with code in the model's block runs, transistors | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Failed checks of the health test cases, logic around the model and health tests alone in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Failed checks of the decorrelator cases, logic on synthetic clocks in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Health alarms over 2^20 raw bits with a ones probability of 0.503 and 0.498, health tests alone in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Most-common-value min-entropy estimate over 2^17 raw bits counted from ready, model | at least 0.8 | 0.98545 |  | ss_hot | 0.98545 | 0.9894 | met on the schematic |
| Markov min-entropy estimate over 2^17 raw bits counted from ready, model | at least 0.8 | 0.99367 |  | tt | 0.99367 | 0.99941 | met on the schematic |
| Ones fraction over 2^17 XOR-2 output bits after ready, model | at least 0.49, at most 0.51 | 0.50154 |  | ff_hot | 0.49915 | 0.50154 | met on the schematic |
| Lag-1 autocorrelation magnitude of 2^17 XOR-2 output bits, model | at most 0.01 | 0.0031095 |  | ff_cold | 0.00081819 | 0.0031095 | met on the schematic |
| Slow periods from a collapse of the counted jitter to a tenth until the noise alarm, ready falling with it, model | at most 518 | 295 |  | tt | 286 | 295 | met on the schematic |
| Failed checks of the real-number model against its equations: mean half periods, period sigma, FCLK period, duty and ones at codes 0, 16 and 31 | at most 0 | 0 |  | tt | 0 | 0 | met |

Per corner in the same run, the jitter estimate is 71.0 ns at tt, 82.7 ns at ss_cold, 57.4 ns at ff_hot, 79.4 ns at ss_hot, 58.3 ns at ff_cold, and the slow clock runs at 205.2, 177.1, 231.2, 183.3, 229.2 kHz. The top bench scored eight slow edges after ready at tt, ss_cold and ff_hot in bypass, every one equal to the sampler's output, with no strobe before ready, and raw equal to FCLK just before every slow edge after the first (11, 10 and 11 edges, one skipped at ss_cold for an FCLK edge within 0.5 ns). With bypass low the model calibrates to a counted jitter of 2.89 to 2.95 fast periods, ends calibration 5.6 to 7.4 ms after enable, and raises ready after the start-up test, 10.1 to 13.2 ms after enable (doc/datasheet.md has the settled codes). Its first 2^17 raw bits after ready give min-entropy estimates of at least 0.985 (most common value) and 0.994 (Markov) per bit, and the 2^17 XOR-2 output bits of the same run a ones fraction of 0.4991 to 0.5015 and a lag-1 magnitude of at most 0.0031. The SP 800-22 p-values that the model bench prints (runs, block frequency and serial) lie between 0.019 and 0.998 for the raw bits and between 0.26 and 0.98 for the XOR-2 bits at the five corners. With the counted jitter cut to a tenth at the end of the record, the noise alarm rose 286 to 295 slow periods later; the delay depends on where in the 256-period tracking window the collapse falls. The supply current at code 31 and tt is 0.3612 mA: 0.0840 mA of analog transistors, averaged over the slow period after the hold release, and 0.2772 mA of logic at the run's FCLK of 33.57 MHz, from the flow's leakage and energy per cycle (flow/logic_power.txt). The routed davtrng_logic has 812 cells (8,166.6 um² of standard cells), with 0.695 ns of setup slack and 0.101 ns of hold slack.

## Curves

The plots are written by `doc/plots.py` from the sign-off run of the CI of commit e7fab61 (`python3 doc/plots.py --run build/signoff/davtrng/spec --label "..."`), and doc/datasheet.md shows them all: the triangle, the noise on Cint, FCLK per code, the calibration trajectory and the raw bits' statistics.

![Slow oscillator from enable at tt](doc/plots/slow_triangle_tt.png)

The triangle on Cint starts from vss after enable, and SCLK rises each time it reaches the upper threshold.

![Noise on Cint](doc/plots/vint_noise.png)

The thermal noise on Cint of the open noise path peaks near the Cc/Rb high-pass corner, falls as the noise current integrates on Cint above it, and drops faster beyond the amplifier's bandwidth near 1 MHz. The 1/f part, which the jitter row leaves out, lies five to ten times lower from the slow-clock frequency upward.

![Drawn noise amplifier core](doc/plots/noise_amp_layout.png)

The noise amplifier core is drawn by `layout/noise_amp.tcl` from the kit's own device generators in Magic (picture by `doc/layout_png.py`). The R3 and R4 strips form one array of 103 identical res_high_po_0p69 strips with R4 at the centre and a dummy at each end (left column), R1 and R2 sit side by side between dummies, RB is ten strips between dummies (bottom), and both input pairs and their mirror loads are ABBA rows with dummies, each device in its own guard ring. The cell is 162.8 by 215.3 um (35,041 um², noise_amp.area_um2 of the CI run below), which is over the 0.02 mm² area budget of the whole macro, because the 205 um strips of R1, R2 and RB are drawn straight and set the height. The benches simulate its extraction (capacitance only, 866 fF of wiring), and the Miller capacitor and the 1.9 pF coupling capacitor sit above the transistor rows.

## Use

You need the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository, together with ngspice (with d_cosim and Icarus's libvvp), xschem, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy, scipy, pytest and matplotlib (`.ci/run` installs them in a venv under build/), and the sky130A PDK under `$PDK_ROOT`. Only a sign-off run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the cells, compiles the logic and runs the whole circuit at tt in bypass at code 0, then prints the bits it strobed |
| `make layout` | Draws the noise amplifier core with Magic and writes build/layout/noise_amp.gds |
| `make drift` | Calibrates the model at -40 C and 1.62 V and moves it to 125 C and 1.98 V, and the other way, at the tt, ss and ff corners (about 20 CPU minutes a corner, not in CI) |
| `make seeds` | Runs the model bench at ss_hot (SEEDS_CORNER) and its testbench at ten further noise seeds, printing the SP 800-22 p-values, lag-1 and ones fraction of each (about 15 CPU minutes, not in CI) |
| `make test` | Netlists the cells, draws the core, runs the measurement tests (pytest) and the synchroniser and bypass testbench in Icarus, then `signoff run` whole on signoff/noise_amp.toml and signoff/davtrng.toml, and prints `signoff/pending` (or none) |

`signoff sim signoff/davtrng.toml BENCH --corner tt` runs one bench at one corner while you work. `.ci/run` creates a venv under build/venv (installing python3-venv if the system lacks it), installs the Python packages there, puts it first on PATH and runs `make test` on a clean build; it passes with an empty HOME and with a Debian python3 that refuses installs into the system. For runs by hand, `python3 -m venv build/venv && build/venv/bin/pip install numpy scipy pytest matplotlib` and `build/venv/bin` first on PATH do the same.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 5 uA from the bench into an NMOS diode |
| vref | in | 0.90 V from the bench |
| enable | in | high runs the macro, low powers it down and resets the logic. Hold enable low until vdd has settled between 1.62 and 1.98 V. |
| bypass | in | high skips calibration and uses bypass_trim. A change of bypass, synchronised to FCLK, restarts the sequence in the new mode within three FCLK cycles: ready falls and no strobe comes until ready rises again |
| bypass_trim[4:0] | in | trim code used in bypass, a static word. In bypass a change reaches trim on the next FCLK cycle and ready stays high |
| xor_mode[1:0] | in | output bit is the raw bit (0) or the XOR of 2, 4 or 8 raw bits (1, 2, 3). Each bit is synchronised to FCLK, and a new value is taken once it has held for two FCLK cycles |
| bit | out | output bit, valid from strobe until the next strobe, held at 0 while alarm is high (bit_out in the RTL, because bit is a SystemVerilog keyword) |
| strobe | out | one FCLK cycle per new bit, never before ready and never while alarm is high |
| ready | out | calibration finished and the start-up health test passed (1024 raw bits after the search's last trial, about 2300 slow periods after enable), or bypass settled after four slow edges; low while alarm is high |
| trim[4:0] | out | trim code on the ring, which tracking may step by one code at a time after ready |
| alarm | out | a health test failed; sticky until enable falls |
| alarm_cause[2:0] | out | causes seen since enable rose: repetition count (bit 0), adaptive proportion (bit 1), noise monitor (bit 2) |
| fclk | out | fast clock, for a consumer that samples bit and strobe |

## Operation

The comparator's window is set by a hysteresis current that a small loop holds at VREF over 14 segments of res_high_po, steered across four segments of the same strip between the two tails, so the window is 0.9 V times 4/14 plus the share of its cross-coupled loads, about 0.29 V at every corner. The slow clock then follows Cint and the bench current but neither the resistor corner nor its temperature coefficient.

After enable rises the charge pump ramps Cint from vss, and the first rising SCLK edge comes when the triangle reaches VREF + 0.15 V. The OTA input is held at VREF and its output is disconnected from Cint until the second rising SCLK edge, so Cc is precharged before noise current reaches Cint and the first ramp starts from vss on the pump current alone. The ring runs at FCLK of 7.74 MHz at code 0 to 33.60 MHz at code 31 at tt (fast bench in the CI run of commit e7fab61). The sampler flop takes FCLK on every rising SCLK edge, and the logic loads bit from raw on the FCLK cycle in which its synchronised SCLK edge is detected, because raw has then been stable for two cycles.

The jitter figure is the specification's .noise estimate: the thermal noise on Cint from the open noise path, integrated from the slow-clock frequency upward, times sqrt(2), over the triangle slope from a transient. The period that the logic counts is about 3.3 times that estimate, because it integrates the noise current over both half periods, and the jitter bench prints it as period_sigma_ns.

With bypass low the logic calibrates the ring against the counted jitter. It runs a binary search from the MSB, starting at code 16. For each trial code it discards two slow periods, counts FCLK cycles in each of the next 257 slow periods, and sums the magnitudes of the 256 differences between successive counts. For independent Gaussian periods that sum is 1.128 times 256 times the period sigma in fast periods, so the trial bit is kept when the sum is at most 866 (three fast periods). A higher code runs the ring faster and raises the sum. The period counter is 12 bits and the sum 16 bits, both saturating. Calibration ends after the LSB's trial, 1297 slow periods after enable (about 6.4 ms at tt), and ready rises when the start-up test of the health tests has passed over the next 1024 raw bits (11.4 ms after enable at tt in the model).

After ready the estimate keeps running over each following 256 differences, and trim steps by one code whenever the sum leaves 722 to 1011 (2.5 and 3.5 fast periods, rounded to the nearest cycle), with two periods discarded after each step. Strobes go on while trim steps. This keeps the ratio inside 2 to 4 when a die calibrated at one temperature and supply moves to the other end of the range, because the counted jitter and the starved ring move by different amounts. The difference of successive counts is formed without a subtractor (a second counter loaded with the last count counts down through the next period), and each magnitude is added four bits a cycle so that no carry runs further than four bits in the 8 ns cycle.

Every raw bit after calibration passes the online health tests of NIST SP 800-90B (section 4.4), set for a min-entropy of 0.8 per raw bit and a false-alarm probability of 2^-40 per test: a repetition count with a cutoff of 51, and an adaptive proportion test over windows of 1024 bits that alarms at 699 or more ones or 325 or fewer, so that a source biased either way is caught in its first window. A noise monitor alarms when a tracking window sums below 433 (1.5 fast periods, while a healthy die sums 722 to 1011), which catches a collapsed noise source whose bits still look balanced, and when the period counter saturates, which catches a slow clock that stops or never starts. The first 1024 bits after calibration are the start-up test and are not sent out. An alarm is sticky until enable falls and holds ready and strobe low and bit at 0. Calibration also withholds ready when the search ends at code 31 with a sum below 578 or at code 0 with a sum above 1155, and tracking drops it while a step past an end code is wanted. In bypass the window test is off, and ready rises after four slow edges without the start-up test.

The bits that pass go to the XOR decorrelator, which sends out each raw bit (xor_mode 0) or the XOR of 2, 4 or 8 of them. xor_mode is synchronised bit by bit and taken only once the word has held for two FCLK cycles, and a change restarts the fold, so every output bit is the XOR of fresh raw bits in one mode.

## Recorded runs

These runs are not part of CI, and their configurations are in `runs/`. The crossings beyond the five sign-off corners are ss at -40 C and 1.98 V, ff at 125 C and 1.62 V, and res and cap set opposite to the process at both temperatures (ss_cold_low_rc, ff_hot_high_rc, ss_hot_low_rc, ff_cold_high_rc). They ran on the netlists of commit 5391748, with the noise amplifier still as a schematic.

| Check | Command | Result |
|---|---|---|
| Hand-drawn sheets against the generated netlists | `python3 runs/compare_netlists.py` and netgen (runs/netlist_comparison.md) | every cell matches device by device, the three bias mirrors as parallel units in place of m=5, 8 and 8 (commit b641b25) |
| Comparator at the crossings, slow ramps both ways | `signoff sim runs/crossings.toml comparator_trip --samples 0` | upper trips 1.046 to 1.057 V, lower 0.757 to 0.764 V, window 0.287 to 0.293 V, tail at the lower trip at least 0.142 V, delay 1.7 to 43.8 ns |
| Hysteresis loop at the crossings | `signoff sim runs/crossings.toml hyst_loop --samples 0` | no peaking, closed-loop bandwidth 0.59 to 1.09 MHz, resistor voltage 2.8 to 8.2 mV below VREF |
| Slow oscillator at the crossings | `signoff sim runs/crossings.toml slow --samples 0` | 185.0 to 233.2 kHz, first edge 9.6 to 12.5 us after enable |
| Amplifier loop at the crossings | `signoff sim runs/crossings.toml tia_loop --samples 0` | phase margin 72.5 to 76.5 deg |
| Jitter at the crossings | `signoff sim runs/crossings.toml jitter --samples 0` | estimate 58.2 to 81.4 ns, counted period 199 to 269 ns, loop bandwidth 876 to 1453 kHz |
| Fast oscillator at the crossings | `signoff sim runs/crossings.toml fast --at code=0,31 --samples 0` | duty 49.88 to 50.01 %, FCLK 4.55 MHz (code 0, ff_hot_high_rc) to 43.2 MHz (code 31, ss_hot_low_rc) |
| Counted period against the spectrum, extracted core, transistor hold flops | `signoff sim runs/pwl.toml pwl --samples 0` (commit 0614489, gear, chgtol 1e-16, 5 ns cap) | 241.4 against 238.7 ns (+1.1 %) at tt over 1993 periods; at ff_cold the hold flops lost their state from 64.7 us and the run failed |
| Counted period against the spectrum at ff_cold, extracted core, transistor hold flops at the 1 ns cap | `signoff sim runs/pwl.toml pwl --corner ff_cold --samples 0` (commit 7ecd2e6, gear, 1 ns cap, one core, 4 h 38 min) | 195.4 against 192.2 ns (+1.7 %) over 1996 periods, gain to the noise record 1.015, uncorrelated residual 10.8 ns, the same as with ideal hold flops |
| Counted period against the spectrum, extracted core, ideal hold flops | `signoff sim runs/pwl.toml pwl --samples 0` (commit 2d2a05a, XSPICE hold flops, gear, 5 ns cap) | 241.3 against 238.7 ns (+1.1 %) at tt over 1994 periods and 195.5 against 192.2 ns (+1.7 %) at ff_cold over 1996 |
| Where the counted period departs from the record | `python3 runs/pwl_analysis.py` on the folders of the ideal-flop run above | gain to the noise record 1.010 (tt) and 1.014 (ff_cold), uncorrelated residual 12.0 and 10.9 ns, lag-1 correlation of the counted periods 0.018 and 0.029 against 0.019 and 0.028 from the record alone; the ramp slope falls by 12 % along each up ramp and rises by 15 % along each down ramp |
| Restart after 10 us of enable low, ff_hot | `signoff sim runs/slow.toml slow_restart --corner ff_hot --samples 0` (commit 591c4a2) | first edge 9.26 us after enable, first three periods 4.06, 4.36 and 4.23 us |
| Calibration moved across temperature and supply on one die | `make drift` (`signoff sim runs/drift.toml model --samples 0`, commit 0673b6c, FCLK over ten periods a code) | cold to hot: ratio 2.85, 2.72 after the move, 2.91 after tracking (tt); 2.99, 3.13, 2.92 (ss); 2.97, 2.43, 2.87 (ff). Hot to cold: 2.96, 3.02, 3.01 (tt); 2.91, 2.74, 2.88 (ss); 2.97, 3.27, 2.92 (ff). Every case inside 2 to 4, trim moved by at most two codes; 18 to 22 CPU minutes of block runs a corner |
| Lag-1 autocorrelation of the model's bits at ss_hot against the seed | the CI run's ss_hot model testbench rerun with `+seed=2` and `+seed=3` (commit c172ab9) | -0.0008 and -0.0027 against 0.0098 with seed 1, so the stretch figure at ss_hot sits within the sampling spread of 2^17 bits (sigma 0.0028); ones fraction 0.4967 and 0.5007 |
| SP 800-22 tests of the model's bits at ss_hot over eleven seeds | `make seeds` on commit 9dff6fa, and the bench of commit 4617012 rerun at ss_hot (runs/ss_hot_seeds.md) | every seed passes runs, block frequency and serial at the 0.01 level (least p-value 0.12, largest lag-1 0.0043); the review's failing record is seed 1 on the parameters of 4617012, reproduced bit for bit, and ten further seeds on those parameters pass, so it is one draw of the noise (doc/failures.rst) |

The jitter transients at the crossings still used trapezoidal steps, under which the transistor hold flops can lose their state (doc/failures.rst), so the crossing figures of fs and slope carry an error of a few percent. The earlier counted-period runs (commits 383deeb and 9c109f1) had the same fault and are replaced by the run above. There the noise record integrated over each period's own ramps gives 238.6 and 192.4 ns, within 0.1 % of the spectrum's period_sigma_ns, so the seed's sampling spread is not what separates them. The counted period follows the record with a gain of 1.010 to 1.014, because the ramp current varies by 12 to 15 % along each ramp with vint (the output conductance of the pump and the OTA on Cint), so a charge left on Cint turns into time with a weight that the constant-slope spectrum leaves out. The residual, 11 to 12 ns, adds 0.1 % in quadrature and is uncorrelated from one period to the next, and the counted periods carry no more lag-1 correlation than the record itself, so the Cc/Rb coupling carries no noise across periods. A transient holds no device noise, so comparator delay noise cannot enter this comparison. The model that draws its period noise from period_sigma_ns therefore reads the counted period 1.1 to 1.7 % low. The ideal hold flops of that run stand between two of the IP's blocks, which the specification does not allow; with the transistor flops the tt figure is the same (241.4 against 238.7 ns), and at ff_cold the run at the 1 ns cap that they need gives 195.4 against 192.2 ns (+1.7 %), as the ideal flops did. The FCLK sweep over the 32 codes (`signoff sim runs/fast.toml sweep`) was last run on commit 591c4a2 and rose monotonically at tt, ss_cold and ff_hot.

## Run times

Every run is one ngspice thread. The table gives each bench's runs in `signoff run signoff/davtrng.toml` and their CPU time (runs/bench_time.md has the studies behind each setting). The longest single runs are the top runs, which must reach nine slow edges after ready (one period after the hold release at code 31) with a 0.5 ns step cap.

| Bench | Runs in CI | CPU per run | CPU minutes |
|---|---|---|---|
| top, code 0 (tt, ss_cold, ff_hot) | 3 | 867 s | 43.4 |
| top, code 31 (tt), to one period after the hold release | 1 | 869 s | 14.5 |
| jitter (5 corners, 30 samples at ss_cold and at ff_cold), clock-gated hold flops, 2 ns cap, stop on the 12th slow edge | 65 | 53 s | 57.5 |
| slow (5 corners, 30 samples at ss_hot), clock-gated hold flops, 2 ns cap | 35 | 36 s | 21.2 |
| model (5 corners): block runs, the transistor oscillator beside them, then calibration, 2^18 raw bits in XOR-2 and the noise collapse in Icarus | 5 | 290 s | 24.2 |
| fast (codes 0 and 31 at 5 corners, 30 samples at code 31 at three corners), 200 ps cap, stop on the 13th FCLK edge | 100 | 6 s | 10.3 |
| trim_order (tt): top with bypass low through five trim codes to 9.9 us, the fast deck at the same codes beside it | 1 | 126 s | 2.1 |
| flow (no corners): stock ORFS on two cores on davtrng_logic, then OpenSTA at four corners | 1 | 183 s wall | 3.1 |
| logic (no corners): six testbenches of the logic and the model in Icarus, with tia_loop and hyst_loop | 11 | 60 s for logic, under 2 s for the others | 1.0 |
| faults: the Miller capacitor at five corners (tia_loop), the search, two health-test faults and the model fault (logic bench each) | 9 | 48 to 65 s for each logic bench | 3.6 |
| the rest: Python venv and packages, netlists, Magic, signoff/noise_amp.toml with its fault, pytest and the synchroniser and bypass testbench | | | not timed apart |

The per-run times are the sums of the wall times of the run folders of the clean-clone `.ci/run` of commit e7fab61, with all eight cores busy and nothing else on the machine, so each sum stands for the bench's CPU time. That CI took 24 min 8 s of wall time and 171.1 CPU minutes (`/usr/bin/time -v`: 10,138.7 s user and 125.2 s system), inside the aims of 30 minutes and 200 CPU minutes, and the longest run took 966 s (the top run at tt and code 0); a 2-core machine would need about 86 minutes. The rows took 1351 s and the planted faults 68 s. The CI of commit 8a7ffc4, whose logic still held davtrng_ctrl's unused strobe and bit registers, gave the same figures apart from the flow's and the logic's share of the supply current, and took 23 min 51 s and 169.0 CPU minutes. The clean-clone CI of commit aa3acb4 before it, with the same figures in every row, took 40 min 6 s and 182.5 CPU minutes, because its model fault reran the model bench at five corners on one core after the rows for 18 minutes (doc/failures.rst). The earlier CIs of commits 56193a2 (26 min 49 s, 168.2 CPU minutes) and 015bcb1 (28 min 39 s, 176.6 CPU minutes) ran the calibration logic alone, without the health tests, the decorrelator and their benches. The CI of commit c172ab9 had taken 79 min 56 s and 428.9 CPU minutes with two other runs beside it. The jitter and slow benches' 100 transients of the slow oscillator fell from about 264 CPU minutes to 79 once the hold flops' clock was gated after the release, which let them run at a 2 ns cap with chgtol 1e-16 (runs/bench_time.md, runs/step_comparison.md). On the machine of the later runs, the clean-clone `.ci/run` of commit 4d41da4 with shared/ beside it (the lock compared) ended SIGNOFF PASS for both configurations with the results table identical row for row, but took 50 min 5 s and 346.8 CPU minutes (20,644.0 s user and 165.5 s system) with nothing else on the machine, and its longest run took 1434 s (top, ss_cold), over all three aims. There the slow bench at tt alone took 85.6 s (`signoff sim signoff/davtrng.toml slow --corner tt --samples 0`, 205.201 kHz as in the table), against 36 s a slow run in the CI of e7fab61 with eight runs at once, so one core of that machine ran the same slow run about 2.4 times slower, and no run's work changed. The clean-clone CI of commit c5fbfff on it, without shared/ beside it, took 42 min 38 s and 301.2 CPU minutes.

## Open items

Every row and part that is not met or not built is listed in `signoff/pending`, which `make test` prints. The list is empty: every row of the specification and of the project is built and met, and the design review's items are repaired. Only a sign-off run whose last line reads SIGNOFF PASS is signed off. Design failures met so far are kept in `doc/failures.rst`, and the review of the plan and of the first cut in `doc/design_review.rst`.
