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
                                    davtrng_ctrl (SystemVerilog, FCLK domain)
                                    bypass or calibration, ready, bit, strobe, trim
```

The leaf cells are xschem schematics in `xschem/` (bias, noise_amp, chargepump, comparator, ring, tspc_div2), and the levels above them are hand-written SPICE in `spice/` (slow_osc, fast_osc, davtrng). The control logic is `rtl/davtrng_ctrl.sv`. The calibration search is not built yet, so the macro runs in bypass only (see Open items).

## Results

RESULTS_TABLE

## Use

You need the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository, together with ngspice (with d_cosim and Icarus's libvvp), xschem, Icarus Verilog, Python 3 with numpy and scipy, and the sky130A PDK under `$PDK_ROOT`. Only a sign-off run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the cells, compiles the logic and runs the whole circuit at tt in bypass at code 0, then prints the bits it strobed |
| `make test` | Runs the measurement tests (pytest), the logic testbench in Icarus and then `signoff run signoff/davtrng.toml` whole, and prints `signoff/pending` |

`signoff sim signoff/davtrng.toml BENCH --corner tt` runs one bench at one corner while you work. `.ci/run` installs the Python packages and runs `make test` on a clean build.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 5 uA from the bench into an NMOS diode |
| vref | in | 0.90 V from the bench |
| enable | in | high runs the macro, low powers it down and resets the logic |
| bypass | in | high skips calibration and uses bypass_trim |
| bypass_trim[4:0] | in | trim code used in bypass |
| bit | out | raw bit, valid from strobe until the next strobe (bit_out in the RTL, because bit is a SystemVerilog keyword) |
| strobe | out | one FCLK cycle per new bit, never before ready |
| ready | out | calibration finished, or bypass settled after four slow edges |
| trim[4:0] | out | settled trim code |
| fclk | out | fast clock, for a consumer that samples bit and strobe |

## Operation

After enable rises the charge pump ramps Cint from vss, and the first rising SCLK edge comes when the triangle reaches VREF + 0.15 V. The OTA input is held at VREF and its output is disconnected from Cint until the second rising SCLK edge, so Cc is precharged before noise current reaches Cint and the first ramp starts from vss on the pump current alone. The ring runs at FCLK of about 7.8 MHz at code 0 to 33.8 MHz at code 31 at tt. The sampler flop takes FCLK on every rising SCLK edge, and the logic loads bit from raw on the FCLK cycle in which its synchronised SCLK edge is detected, because raw has then been stable for two cycles.

The jitter figure is the specification's .noise estimate: the thermal noise on Cint from the open noise path, integrated from the slow-clock frequency upward, times sqrt(2), over the triangle slope from a transient. The period that the logic counts is about 3.3 times that estimate, because it integrates the noise current over both half periods, and the jitter bench prints it as period_sigma_ns.

The calibration, when built, must keep tracking after ready. The estimate keeps running, and trim steps by one code whenever it leaves 2.5 to 3.5 fast periods, because jitter falls by about a quarter from -40 to 125 C and the starved ring moves with the supply.

## Recorded runs

These runs are not part of CI. The runs in the table were made on commit 591c4a2 with the command given, and their configurations are in `runs/`.

| Check | Command | Result |
|---|---|---|
| Comparator trip points and tail headroom, slow ramps both ways | `signoff sim runs/slow.toml comparator_trip --corner tt,ss_cold,ff_hot --samples 0` | upper/lower trips 1.055/0.757 V at tt, 1.054/0.752 V at ss_cold, 1.052/0.765 V at ff_hot; tail node at the lower trip 0.19, 0.14 and 0.27 V; delay 3.5 to 39 ns |
| Restart after 10 us of enable low, ff_hot | `signoff sim runs/slow.toml slow_restart --corner ff_hot --samples 0` | first edge 9.26 us after enable, first three periods 4.06, 4.36 and 4.23 us |
| Slow oscillator at the crossings at 1.62 V | `signoff sim runs/slow.toml slow --corner ff_hot_1v62,ss_cold_low_rc,ss_hot --samples 0` | 242.5, 282.3 and 155.7 kHz, first edge 9.5, 10.7 and 12.3 us |
| Jitter at the crossings | `signoff sim runs/crossings.toml jitter --corner ff_hot_1v62,ss_cold_1v98` | sigma_ns 57.1 and 84.6, period_sigma_ns 196.9 and 275.3, loop bandwidth 1067 and 1201 kHz, high-pass 44.0 and 31.9 kHz |
| Loop phase margin at the crossings | `signoff sim runs/crossings.toml tia_loop --corner ff_hot_1v62,ss_cold_1v98` | 76.5 and 72.8 degrees |

The fast oscillator's crossings (ff at 1.62 V and 125 C, ss at 1.98 V and -40 C, ff at 1.98 V and -40 C) gave 49.88 to 50.00 % duty and 6.2 to 43.1 MHz at codes 0 and 31 (`signoff sim runs/fast.toml fast --corner ...`), and the FCLK sweep over the 32 codes rises monotonically at tt, ss_cold and ff_hot (`signoff sim runs/fast.toml sweep --corner ...`, 7.78 to 33.77 MHz at tt). These were run before the slow cells and the OTA output switch changed, which the fast oscillator does not use.

The period sigma was checked once against a transient of the transistor slow oscillator driven by a seeded noise current sized from the .noise spectrum (`benches/jitter_pwl.py`, bench pwl of `runs/crossings.toml`, 19 minutes at tt). Over 1993 periods it measured 245.5 ns against 245.0 ns from the spectrum. That run used the earlier comparator, pump and OTA output, and it has not been repeated on commit 591c4a2.

## Run times

RUN_TABLE

## Open items

Every row and part that is not met or not built is listed in `signoff/pending`, which `make test` prints. Design failures met so far are kept in `doc/failures.rst`, and the review of the plan in `doc/design_review.rst`.
