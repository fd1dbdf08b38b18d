# Bench sources: kit parts in place of ideal ones

The review of the calibrated design found that some benches fed the blocks from ideal parts (shared design review, item G1). The benches now use the parts that the slow bench and the macro use:

| Bench | Before (commit c172ab9) | Now |
|---|---|---|
| jitter.py, transient and noise decks, and jitter_pwl.py | enable from an ideal source; sclk loaded by 10 fF; the ring's bias diode replaced by 100 kOhm from ib_ring | enable through a kit buf_2 on the bench supply; sclk loaded by the sampler's and the logic's dfxtp_1 and 10 fF of wire; an nfet_01v8 diode (L 4 um, W 8 um) on ib_ring, as in benches/slow.sp |
| fast.sp | ib_ring from an ideal 5 uA source and 10 MOhm | ib_ring from the bias cell, fed with 5 uA through 10 MOhm at its ibias pin as in the other benches, its other outputs into the slow blocks' input diodes, and enabled from the operating point through a buf_2 |
| model.py, fast circuit of the block runs | as fast.sp | as fast.sp |

`tests/test_bench_sources.py` fails if an ideal source drives a block input in these decks, if ib_ring does not come from the bias cell into a diode, or if sclk does not drive the sampler and the logic flop.

## The bias cell's start in the fast bench

With the bias cell enabled together with the ring, the ring waits for its bias. A variant of benches/fast.sp with one enable for both, at tt and code 31 over 3 us (`signoff sim` of that variant, commit e2237fa; the variant is not kept), gave the first FCLK rise 1.022 us after enable and FCLK of 24.0 MHz at rise 2, 28.1 at rise 3, 30.5 at rise 5, 32.1 at rise 8, 33.05 at rise 12, 33.38 at rise 16, 33.51 at rise 20 and 33.59 MHz from about rise 28 (1.86 us) on. The bench's window of rises 3 to 13 would then read 31.88 MHz. The bench therefore enables the bias cell from the operating point and the ring at 5 ns, so that it measures the ring on a settled bias, as it runs in operation.

## Figures before and after

Before: the clean-clone CI of commit c172ab9. After: the clean-clone CI of commit 56193a2, which also carries the hold flops' clock gate and the 2 ns cap of the slow oscillator's transients (runs/bench_time.md), so the differences are not all from the sources.

| Figure | Corner | Before (c172ab9) | After (56193a2) |
|---|---|---|---|
| jitter sigma_ns | tt | 71.1 | 70.99 |
| jitter sigma_ns | ss_cold | 82.8 | 82.73 |
| jitter sigma_ns | ff_hot | 57.5 | 57.44 |
| jitter sigma_ns | ss_hot | 79.5 | 79.45 |
| jitter sigma_ns | ff_cold | 58.4 | 58.28 |
| jitter_mismatch, least of 60 samples | ss_cold and ff_cold | 55.674 ns (ff_cold sample 11) | 55.589 ns (ff_cold sample 20) |
| jitter_mismatch, greatest | ss_cold and ff_cold | 87.123 ns | 87.599 ns |
| fast, FCLK at code 31 | five corners | 23.258 to 41.758 MHz | 22.726 to 42.006 MHz |
| fast, FCLK at code 31 | tt | 33.75 MHz | 33.60 MHz |
| fast, FCLK at code 0 | five corners | 5.61 to 8.88 MHz | 5.68 to 8.63 MHz |
| fast, FCLK at code 0 | tt | 7.78 MHz | 7.74 MHz |
| fast, duty at codes 0 and 31 | five corners | 49.880 to 50.005 % | 49.885 to 50.011 % |
| fast, duty under mismatch at code 31 | 90 samples | 49.792 to 50.126 % | 49.823 to 50.106 % |
| model, calibrated ratio | five corners | 2.880 to 2.980 | 2.893 to 2.963 |
| model, mean slow period against the transistors | five corners | 0.217 to 0.394 % | 0.216 to 0.381 % |

The jitter estimate moved by at most 0.2 %. the least FCLK at code 31 over the corners moved by 2.3 % (23.258 to 22.726 MHz, at ss_cold now) and the greatest at code 0 by 2.8 % (8.88 to 8.63 MHz, at ff_cold now): the ring now runs from the bias cell's ib_ring output instead of an ideal 5 uA, and that current was not measured apart in these runs. Every row still meets its limit, and the margins changed by no more than these amounts.
