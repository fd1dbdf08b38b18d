# davtrng datasheet

davtrng is a true random number source for SKY130 (sky130A, 1.8 V devices) that draws its entropy from the thermal noise of resistors. A relaxation oscillator of about 200 kHz (SCLK) has its period jittered by the amplified noise of a res_high_po divider, and each rising SCLK edge samples a trimmed ring oscillator (FCLK). The sampled level is one raw bit. At start-up the control logic measures the jitter in FCLK cycles and trims the ring until the counted jitter is three FCLK periods, and after that it keeps the ratio between 2.5 and 3.5 periods while temperature and supply move.

Every raw bit after calibration passes the online health tests of NIST SP 800-90B, and the bits that pass leave through an XOR decorrelator that sends out each raw bit or the XOR of 2, 4 or 8. A failed test raises a sticky alarm that stops the output until enable falls. The output is not conditioned further, so you should pass it through the conditioning of your own entropy source design.

Every figure below names its source and the run that made it:

- **extracted**: transistors, with the drawn noise amplifier simulated from its extraction (capacitance only), the other cells as schematics with estimated wire loads;
- **schematic**: transistors, every cell as a schematic with estimated wire loads;
- **model**: the real-number model of the analog macro running the logic RTL (davtrng_logic), with its parameters taken from block runs on transistors at the same corner;
- **flow**: the logic (davtrng_logic) after the stock OpenROAD flow on sky130_fd_sc_hd.

Unless another run is named, figures come from the sign-off run of the clean-clone CI of commit e7fab61 (`signoff run signoff/davtrng.toml`). Its corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ff_hot (ff, 1.98 V, 125 C, res and cap low), ss_hot (ss, 1.98 V, 125 C, res and cap high) and ff_cold (ff, 1.62 V, -40 C, res and cap low). Minimum and maximum are over the five corners, typical is tt, and mismatch figures come from 30 fixed-seed Monte Carlo samples.

## Block diagram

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
                                    davtrng_logic (FCLK domain)
                                    calibration, health tests, XOR decorrelator
                                    ready, bit, strobe, trim, alarm
```

## Pins

| Pin | Type | Direction | Range | Description |
|---|---|---|---|---|
| vdd | supply | in | 1.62 to 1.98 V | analog and logic supply |
| vss | supply | in | 0 V | ground |
| ibias | analog | in | 5 uA into an NMOS diode, about 0.6 to 0.9 V | bias current, from a source of 10 MOhm or more |
| vref | analog | in | 0.90 V | reference of the triangle's centre and of every input pair, through at most 1 kOhm |
| enable | digital | in | 0 to vdd | high runs the macro; low powers the analog blocks down, clamps Cint to vss and resets the logic asynchronously. Hold enable low until vdd has settled between 1.62 and 1.98 V. |
| bypass | digital | in | 0 to vdd | high skips calibration and drives bypass_trim onto the ring. A change, synchronised to FCLK, restarts the sequence in the new mode within three FCLK cycles: ready falls, and no strobe comes until it rises again |
| bypass_trim[4:0] | digital | in | 0 to vdd | trim code in bypass, a static word. In bypass a change reaches trim on the next FCLK cycle and ready stays high |
| xor_mode[1:0] | digital | in | 0 to vdd | output bit is the raw bit (0) or the XOR of 2, 4 or 8 raw bits (1, 2, 3). Each bit is synchronised to FCLK, and a new value is taken once it has held for two FCLK cycles |
| bit | digital | out | 0 to vdd | output bit, valid from strobe until the next strobe, 0 while alarm is high (bit_out in the RTL) |
| strobe | digital | out | 0 to vdd | high for one FCLK cycle for each new bit, never before ready and never while alarm is high |
| ready | digital | out | 0 to vdd | calibration finished and the start-up health test passed, or bypass settled after four SCLK edges; low while alarm is high |
| trim[4:0] | digital | out | 0 to vdd | trim code on the ring; tracking may step it by one code at a time after ready |
| alarm | digital | out | 0 to vdd | a health test failed; sticky until enable falls |
| alarm_cause[2:0] | digital | out | 0 to vdd | causes seen since enable rose: repetition count (bit 0), adaptive proportion (bit 1), noise monitor (bit 2) |
| fclk | digital | out | 0 to vdd | fast clock; sample bit and strobe on its rising edge |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage vdd | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Bias current into ibias | | 5 | | uA |
| Reference voltage vref | | 0.90 | | V |
| Source resistance of vref | | | 1 | kOhm |

## Electrical characteristics

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| **Slow oscillator** | | | | | | |
| Slow-clock frequency, untrimmed | five corners | 177.1 | 205.2 | 231.2 | kHz | schematic |
| Slow-clock frequency under mismatch | ss_hot, least of 30 samples; mean minus 3 sigma 172.04 | 176.63 |  | 193.70 | kHz | schematic |
| First rising SCLK edge after enable | five corners | 9.36 | 11.04 | 13.18 | us | schematic |
| Triangle window (upper minus lower trip point) | static DC sweeps, five corners | 0.285 | 0.289 | 0.291 | V | schematic (model block runs) |
| Comparator delay at the triangle slope | upper and lower trip, five corners | 10.6 |  | 54.7 | ns | schematic (model block runs) |
| Slow-clock jitter sigma, .noise estimate (specification's figure) | thermal, from fs upward, times sqrt 2, over the transient slope, five corners | 57.4 | 71.0 | 82.7 | ns | extracted |
| Slow-clock jitter sigma under mismatch | ss_cold and ff_cold, 30 samples each | 55.59 |  | 87.60 | ns | extracted |
| 1/f part of the jitter, reported apart | five corners | 1.44 | 2.03 | 2.94 | ns | extracted |
| Counted period sigma (what the logic measures) | same spectrum, half-period weighting, five corners | 191.9 | 238.4 | 275.0 | ns | extracted |
| Phase margin of the amplifier loop | real load, five corners | 71.7 | 72.4 | 74.5 | deg | extracted |
| Amplifier closed-loop bandwidth | tap to tia_out, five corners | 799 | 1056 | 1288 | kHz | extracted |
| OTA gm over pump current | five corners | 36.0 | 45.2 | 53.4 | 1/V | extracted |
| **Fast oscillator** | | | | | | |
| FCLK at code 0 | five corners | 5.68 | 7.74 | 8.63 | MHz | schematic |
| FCLK at code 31 | five corners (specification: at most 125) | 22.73 | 33.60 | 42.01 | MHz | schematic |
| FCLK duty cycle | codes 0 and 31, five corners; typical at code 0 | 49.885 | 49.986 | 50.011 | % | schematic |
| FCLK duty cycle under mismatch | code 31, 30 samples at tt, ss_cold and ff_hot | 49.823 |  | 50.106 | % | schematic |
| FCLK of the ring driven by the logic against the fast oscillator, worst of codes 1, 2, 4 and 8 in bypass and 16 in the first calibration trial | tt |  | 0.19 |  | % | schematic with the logic |
| **Whole circuit** | | | | | | |
| Supply current, analog and logic | code 31, tt, FCLK 33.57 MHz (specification: at most 0.6 mA) |  | 0.361 |  | mA | schematic and flow |
| Analog supply current | code 31, tt |  | 0.084 |  | mA | schematic |
| Analog supply current | code 0, tt, ss_cold and ff_hot | 0.056 | 0.061 | 0.072 | mA | schematic |
| Supply current, analog and logic | code 0, tt, ss_cold and ff_hot | 0.109 | 0.125 | 0.125 | mA | schematic and flow |
| Logic power | tt library, FCLK 33.7 MHz (code 31 at tt), inputs at 10 % activity |  | 0.500 |  | mW | flow |
| Slow edges after ready strobing exactly one correct bit | bypass code 0, eight scored edges, tt, ss_cold and ff_hot | 1 | 1 | 1 |  | schematic with the logic |
| Raw bits unequal to FCLK just before their slow edge | bypass code 0, 10 to 11 scored edges, tt, ss_cold and ff_hot | 0 | 0 | 0 |  | schematic with the logic |
| **Calibration** | | | | | | |
| Counted jitter over FCLK period after calibration | 2^18 slow periods after ready, five corners (specification: 2 to 4) | 2.889 | 2.934 | 2.954 |  | model |
| Ones fraction of the raw bits | first 2^17 raw bits after ready (specification: 0.49 to 0.51) | 0.4985 | 0.4993 | 0.5002 |  | model |
| Lag-1 autocorrelation magnitude of the raw bits | first 2^17 raw bits after ready (stretch goal: at most 0.01) | 0.0000 | 0.0044 | 0.0044 |  | model |
| Most-common-value min-entropy estimate (SP 800-90B, 6.3.1) | first 2^17 raw bits after ready (at least 0.8) | 0.985 | 0.988 | 0.989 | bit per raw bit | model |
| Markov min-entropy estimate (SP 800-90B, 6.3.3) | first 2^17 raw bits after ready (at least 0.8) | 0.994 | 0.994 | 0.999 | bit per raw bit | model |
| Ones fraction of the output bits in XOR-2 | 2^17 output bits after ready (at least 0.49, at most 0.51) | 0.4991 | 0.5007 | 0.5015 |  | model |
| Lag-1 autocorrelation magnitude of the output bits in XOR-2 | 2^17 output bits after ready (at most 0.01) | 0.0008 | 0.0008 | 0.0031 |  | model |
| Model mean slow period against the transistor oscillator | five corners (specification: within 3 %) | 0.23 | 0.27 | 0.39 | % | model |
| Enable to the end of calibration | bypass low, five corners | 5.63 | 6.36 | 7.36 | ms | model |
| Enable to ready, after the start-up test | bypass low, five corners | 10.07 | 11.38 | 13.16 | ms | model |
| Slow periods from a collapse of the counted jitter to a tenth until the noise alarm | collapse at the end of the record, five corners (at most 518); the delay depends on where in the 256-period tracking window the collapse falls | 286 | 295 | 295 |  | model |
| **Control logic** | | | | | | |
| Setup slack at an 8 ns FCLK period | ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, 5 % derate | 0.695 |  |  | ns | flow |
| Hold slack | the same corners, 5 % derate | 0.101 |  |  | ns | flow |

## Timing

The macro starts when enable rises. Enable low is the only reset of the logic and of the noise amplifier's hold flops. With enable tied high or rising with the supply, the logic starts in an unknown state and the first SCLK edge can come later than the specification's 30 us. The charge pump ramps Cint from vss and the first rising SCLK edge comes when the triangle reaches the upper trip point. The noise amplifier's output is held off Cint until the second rising SCLK edge, so the first periods are set by the pump alone, and the period settles within 0.6 % over the five periods after that release.

| Event | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Enable to first rising SCLK edge | 9.36 | 11.04 | 13.18 | us | schematic |
| Enable to ready, bypass high (four SCLK edges) | 22.7 | 26.1 | 30.7 | us | schematic with the logic, tt, ss_cold and ff_hot |
| Enable to the end of calibration (1297 SCLK periods) | 5.63 | 6.36 | 7.36 | ms | model |
| Enable to ready, calibrating (1297 SCLK periods and the start-up test of 1024 raw bits) | 10.07 | 11.38 | 13.16 | ms | model |
| Rising SCLK edge to strobe | 2 | | 3 | FCLK cycles | RTL |
| Strobe width | 1 | 1 | 1 | FCLK cycles | RTL |

The raw bit is FCLK's level at the rising SCLK edge, taken by a kit flip-flop inside the macro. SCLK passes a two-flop synchroniser in the FCLK domain, and the logic loads bit from raw on the FCLK cycle in which it detects the edge, when raw has been stable for at least two cycles. strobe is then high for exactly one FCLK cycle and bit holds its value until the next strobe, so you can sample both on any rising FCLK edge. At most one strobe comes per SCLK period, and none before ready.

During calibration the logic tries codes 16, then 8 or 24, and so on down to the LSB. Each trial discards two SCLK periods and counts FCLK cycles over the next 257, so a trial lasts 259 SCLK periods and the search five trials. After ready, tracking evaluates a window every 256 SCLK periods and may move trim by one code, which changes FCLK by 3 to 6 % at the codes where calibration settles.

## Settled trim code

The search ends with the ring at the highest code whose window sum stays at or below three fast periods, and tracking then moves it to keep the window estimate between 2.5 and 3.5. The table gives, for each corner, the code at ready and at the end of the record of 2^18 slow periods after it, the ratio that the record counts, and the times of the end of calibration and of ready after enable.

| Corner | Trim at ready | Trim at the end | Trim steps after ready | Mean FCLK over the record (MHz) | Counted period sigma (ns) | Ratio | End of calibration (ms) | Ready (ms) |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 5 | 12 | 12.29 | 238.8 | 2.934 | 6.36 | 11.38 |
| ss_cold | 8 | 8 | 10 | 10.68 | 273.9 | 2.924 | 7.36 | 13.16 |
| ff_hot | 9 | 8 | 9 | 14.53 | 198.9 | 2.889 | 5.63 | 10.07 |
| ss_hot | 6 | 6 | 12 | 10.64 | 275.4 | 2.929 | 7.11 | 12.72 |
| ff_cold | 8 | 7 | 9 | 15.37 | 192.2 | 2.954 | 5.70 | 10.20 |

Note that the model draws its period noise from the counted period sigma of the .noise spectrum. A seeded-noise transient of the transistor slow oscillator on the extracted core counts 1.1 % more at tt and 1.7 % more at ff_cold (README, recorded runs), because the ramp current varies along each ramp, so the ratio on silicon is expected that much above the model's.

## Health tests and decorrelator

The raw bits pass the online health tests of NIST SP 800-90B (section 4.4) before they reach the XOR decorrelator, and the macro's bit, strobe and ready come from the decorrelator, gated by the health state. The tests assume a min-entropy of 0.8 per raw bit and a false-alarm probability of 2^-40 per test.

| Test | Runs | Alarm when | alarm_cause bit |
|---|---|---|---|
| Repetition count (RCT) | on every raw bit after calibration, and in bypass | a run of identical raw bits reaches 51 | 0 |
| Adaptive proportion (APT) | on consecutive windows of 1024 raw bits after calibration, and in bypass | a window holds 699 or more ones, or 325 or fewer | 1 |
| Noise monitor, window test | on every tracking window after calibration, never in bypass | the window sum falls below 433 (1.5 fast periods) | 2 |
| Noise monitor, saturation | from enable, in every mode | the 12-bit period counter reaches 4095, because SCLK has stopped or never started | 2 |

After the last calibration step the first 1024 raw bits form the start-up test. They are not sent out, and ready rises only when they raise no alarm. A healthy die sums 722 to 1011 in each window, because tracking holds the counted jitter between 2.5 and 3.5 fast periods, so a sum below 433 means that the noise itself has collapsed even when the bits still look balanced.

Every alarm is sticky until enable falls. While alarm is high, ready and strobe stay low and bit is held at 0, and alarm_cause keeps every cause that was seen. The raw bit that raises an alarm is never sent out.

In bypass, which is a test mode, ready rises after four SCLK edges without the start-up test, and the window test is off, because an untrimmed code can sit at a counted ratio near 1.5 (ss_hot, code 0), where a healthy window sums to about 460. Bits delivered in bypass are therefore covered by the RCT, the APT and the saturation check only.

Calibration also guards the ends of the trim range. When the search ends at code 31 with a window sum below 578 (two fast periods), or at code 0 with a sum above 1155 (four), ready is withheld. In tracking, a window that wants a step past code 0 or 31 drops ready until a later window does not, and the start-up test then runs again.

The logic bench (`benches/logic.py`, Icarus, with the real-number model where a jittered slow clock is needed) and the model bench show the tests at work.

| Case | Result | Source |
|---|---|---|
| Source with a ones probability of 0.75, or of 0.25 | APT alarm on the 1024th raw bit after calibration, ready never rises | logic bench |
| Source stuck at 0 from enable, or at 1 after ready | RCT alarm on the 51st identical raw bit | logic bench |
| SCLK stopping during the search, or never starting (also in bypass) | noise-monitor alarm 4099 FCLK cycles after the last edge, or 4098 after enable | logic bench |
| Dead noise source in bypass at code 0 | no alarm, as the window test is off (longest run 3, 512 to 515 ones a window) | logic bench |
| Counted jitter near 100 ns, search ending at code 31 with a sum of 666 | ready dropped by the first tracking window, never on the pin | logic bench |
| Counted jitter near 500 ns, search ending at code 0 with a sum of 1563 | ready withheld | logic bench |
| Counted jitter cut to a tenth at the end of the record | noise-monitor alarm after 286 to 295 slow periods, ready falling; the delay depends on where in the 256-period tracking window the collapse falls | model, five corners |
| Healthy source, 2^20 raw bits at ones probabilities of 0.503 and 0.498 | no alarm | logic bench, health tests alone |

xor_mode selects how many raw bits make one output bit.

| xor_mode | Output bit | Output rate |
|---|---|---|
| 0 | the raw bit | one bit per SCLK period |
| 1 | XOR of 2 raw bits | one bit per 2 SCLK periods |
| 2 | XOR of 4 raw bits | one bit per 4 SCLK periods |
| 3 | XOR of 8 raw bits | one bit per 8 SCLK periods |

Each bit of xor_mode passes a two-flop synchroniser, and a new value is taken only when the synchronised word has held for two successive FCLK cycles, so the word seen while its two bits resolve a cycle apart is never used. A change restarts the fold, and the next output bit is the XOR of fresh raw bits in the new mode. It restarts neither calibration nor the health tests. For raw bits with a bias e and no correlation, the XOR of n bits has a bias of 2^(n-1) e^n.

## Area and power

| Part | Area | Power | Source |
|---|---|---|---|
| Noise amplifier core (drawn) | 162.9 by 215.3 um, 35,041 um2 | part of the analog supply current | layout |
| Logic (davtrng_logic) | 812 cells, 8,167 um2 of standard cells | 0.500 mW at tt and FCLK 33.7 MHz | flow |
| Analog macro at code 31, tt | not drawn yet, apart from the noise amplifier core | 0.084 mA from 1.8 V (0.151 mW); with the logic at FCLK 33.57 MHz, 0.361 mA | schematic and flow |

The calibration logic alone took 540 cells, far above the first plan's budget of about 150, because the 12-bit period counter, the down-counting difference, the 16-bit sum, the window bookkeeping and the synchronisers come to about 90 flip-flops before the flow adds clock buffers and hold delay cells. The health tests and the decorrelator add 272 cells, so the logic stays inside the later budget of about 900 cells and 10,000 um2. The logic's power scales with FCLK, which calibration sets near 11 to 15 MHz, so in operation it draws less than half the figure above.

## Curves

The plots are written by `doc/plots.py` from the sign-off run named at the top.

![Slow oscillator from enable at tt](plots/slow_triangle_tt.png)

The triangle on Cint starts from vss after enable, and SCLK rises each time it reaches the upper trip point.

![Noise on Cint](plots/vint_noise.png)

The thermal noise on Cint of the open noise path peaks near the Cc/Rb high-pass corner and falls as the noise current integrates on Cint above it. The 1/f part, which the jitter figure leaves out, lies five to ten times lower from the slow-clock frequency upward.

![FCLK per trim code](plots/fclk_codes.png)

FCLK rises with code at every corner, from the model bench's block runs of the ring and divider.

![Calibration and tracking at tt](plots/calibration_tt.png)

The search tries five codes from 16 down, each over 259 SCLK periods, then tracking keeps the window estimate inside 2.5 to 3.5 fast periods. Each dot is one window's estimate (sum over 1.128 times 256). The last window, near 0.7, follows the cut of the counted jitter to a tenth at the end of the run, which raises the noise alarm.

![Raw bits](plots/raw_bits.png)

The ones fraction at each corner of the first 2^17 raw bits after ready and of the 2^17 XOR-2 output bits of the same run, and the autocorrelation of the raw bits at tt for lags 1 to 16 against three sampling sigmas (dotted).

![Drawn noise amplifier core](plots/noise_amp_layout.png)

## Open items

No item is open in `signoff/pending`. The analog blocks other than the noise amplifier core are not drawn, so their figures carry estimated wire loads only, and the macro's total area is not known yet.
