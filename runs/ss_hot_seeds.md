# Model raw bits at ss_hot over eleven noise seeds

In the design review's run of the model bench of commit 4617012, the model's 2^17 raw bits at ss_hot failed three SP 800-22 tests: block frequency (p = 0.0015), runs (p = 0.0004) and serial (p = 0.0088), with a lag-1 autocorrelation of +0.0098 (3.5 sigma). The other four corners passed. The runs below look for the cause among the noise seed, the tracking steps and the model's random source.

Every p-value here comes from meas/bits.py: block frequency over blocks of 128 bits, runs, and serial over 3-bit patterns, taken as the smaller of its two p-values. The review's serial figure is the first p-value at m = 3 on its record. At m = 16 the same record gives 0.66 and 0.59, but 2^17 bits allow m up to 14 only (m < log2 n − 2).

## The bench at ss_hot today

`make seeds` (`signoff sim runs/seeds.toml model --corner ss_hot --samples 0`) on commit 9dff6fa ran the bench's own model run at seed 1 and then seeds 2 to 11, each in davtrng_logic in XOR-2 with its raw bits counted from ready. Seed 1's raw figures come from the first 2^17 of its 2^18 raw bits, and the further seeds record 2^17 raw bits each. Trim steps are the tracking steps after ready over each record. The bench printed only the magnitude of seed 1's lag-1. The run took 8 min 58 s of wall time and 14.7 CPU minutes.

| Seed | Runs p | Block frequency p | Serial p | Lag-1 | Ones fraction | MCV entropy | Markov entropy | Settled trim | Trim steps |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.9982 | 0.6052 | 0.5286 | magnitude 0.00001 | 0.4985 | 0.985 | 0.996 | 6 | 12 |
| 2 | 0.4390 | 0.4798 | 0.7727 | -0.0021 | 0.5006 | 0.988 | 0.997 | 6 | 2 |
| 3 | 0.2822 | 0.1364 | 0.5694 | -0.0030 | 0.4984 | 0.985 | 0.996 | 5 | 9 |
| 4 | 0.1737 | 0.7529 | 0.6581 | -0.0037 | 0.5010 | 0.987 | 0.995 | 5 | 3 |
| 5 | 0.2531 | 0.4377 | 0.7248 | +0.0032 | 0.5007 | 0.988 | 0.993 | 6 | 4 |
| 6 | 0.9244 | 0.2804 | 0.6076 | +0.0003 | 0.5018 | 0.985 | 0.995 | 6 | 6 |
| 7 | 0.7720 | 0.6129 | 0.3094 | -0.0008 | 0.5013 | 0.986 | 0.997 | 6 | 7 |
| 8 | 0.2155 | 0.4323 | 0.1604 | -0.0034 | 0.5029 | 0.981 | 0.995 | 6 | 6 |
| 9 | 0.1204 | 0.5820 | 0.1812 | -0.0043 | 0.5007 | 0.988 | 0.994 | 5 | 5 |
| 10 | 0.7830 | 0.8258 | 0.3374 | -0.0008 | 0.4973 | 0.982 | 0.993 | 6 | 5 |
| 11 | 0.8803 | 0.3413 | 0.2096 | -0.0004 | 0.5010 | 0.987 | 0.998 | 6 | 4 |

Every seed passes every test at the 0.01 level. The least p-value is 0.12 (runs, seed 9), and the largest lag-1 is 0.0043, 1.6 times the standard error of 0.0028 for 2^17 bits.

## The failing record and its parameters

The bench of commit 4617012 was rerun at ss_hot on a checkout of that commit (`signoff sim signoff/davtrng.toml model --corner ss_hot`). It gave the review's record again, with lag-1 +0.00979, runs p = 0.00040, block frequency p = 0.00146, serial p = 0.0088 and a ones fraction of 0.49911. Its parameter file, with the end line that the model has required since, was then run by the model testbench of commit 27309c4, which still wraps davtrng_ctrl alone and records 2^17 strobed raw bits from the end of calibration, as `vvp -n model_tb.vvp +params=PARAMS +seed=N +bits=131072 +record=FILE` for N = 1 to 11, two at a time. Seed 1 gave the review's record bit for bit.

| Seed | Runs p | Block frequency p | Serial p | Lag-1 | Ones fraction | Settled trim | Trim steps |
|---|---|---|---|---|---|---|---|
| 1 | 0.0004 | 0.0015 | 0.0088 | +0.0098 | 0.4991 | 6 | 3 |
| 2 | 0.7791 | 0.6009 | 0.1092 | -0.0008 | 0.4967 | 7 | 5 |
| 3 | 0.3278 | 0.3369 | 0.8727 | -0.0027 | 0.5007 | 5 | 7 |
| 4 | 0.5644 | 0.3006 | 0.8241 | -0.0016 | 0.5011 | 5 | 4 |
| 5 | 0.3519 | 0.5697 | 0.1795 | -0.0026 | 0.5014 | 5 | 5 |
| 6 | 0.8227 | 0.5076 | 0.0606 | +0.0006 | 0.5023 | 6 | 7 |
| 7 | 0.6957 | 0.8364 | 0.7174 | -0.0011 | 0.5017 | 6 | 10 |
| 8 | 0.5659 | 0.9749 | 0.0915 | -0.0016 | 0.5019 | 7 | 5 |
| 9 | 0.3737 | 0.5357 | 0.1149 | -0.0024 | 0.4997 | 5 | 7 |
| 10 | 0.1463 | 0.4603 | 0.6005 | -0.0040 | 0.5001 | 6 | 8 |
| 11 | 0.2914 | 0.2163 | 0.1828 | -0.0029 | 0.5000 | 6 | 6 |

On the same parameters only seed 1 fails.

## Tracking steps

Seed 1's record holds three tracking steps, at raw bits 59138 (code 6 to 7), 68604 (7 to 6) and 81152 (6 to 7). They were placed from the testbench's trajectory lines at the record's mean period of 5471.77 ns.

| Raw bits | Count | Ones fraction | Lag-1 | Standard error of lag-1 | Runs p | Block frequency p |
|---|---|---|---|---|---|---|
| 0 to 59138 | 59138 | 0.4974 | +0.0123 | 0.0041 | 0.0029 | 0.0522 |
| 59138 to 68604 | 9466 | 0.4956 | -0.0019 | 0.0103 | 0.8472 | 0.4687 |
| 68604 to 81152 | 12548 | 0.5063 | +0.0159 | 0.0089 | 0.0771 | 0.1659 |
| 81152 to 131072 | 49920 | 0.5000 | +0.0074 | 0.0045 | 0.0977 | 0.0047 |

The first 59138 bits, before any step, already carry a lag-1 of +0.0123 (3.0 sigma) and a runs p of 0.003, so the steps are not the cause.

## Random source

The model's uniform() (splitmix64) and normal() (Box-Muller, using both values of each pair) were copied into Python with numpy's 64-bit integers. The copy gives the model's own first draws for seeds 1 and 7 to the last printed digit, as a small testbench that calls davtrng_macro's normal() prints them. Over 2^24 draws of seed 1 the normals have a mean of -0.00003, a variance of 1.00003 and autocorrelations from lag 1 to lag 4 within 5.1e-4 (standard error 2.4e-4). The sum of each pair, which is the noise of one slow period, has a lag-1 of -2.1e-4.

The copied normals then drove the model's phase arithmetic, with raw taken as FCLK's level at a 50 % duty at the sum of the periods and with the failing record's mean period (5471.77 ns), counted sigma (275.74 ns) and FCLK period (92.517 ns). Over 1000 seeds of 2^17 bits, runs p fell below 0.01 in 0.6 % of the records and block frequency p in 0.9 %. Both sets of p-values are uniform (Kolmogorov-Smirnov p = 0.73 and 0.44), lag-1 spreads by 0.0027 and the ones fraction is 0.50002 ± 0.00141.

## Cause

The failure belongs to seed 1 on the parameters of commit 4617012 and to nothing else that was tried. Ten further seeds on those parameters pass, seed 1 and ten further seeds on today's parameters pass, the deviation runs through a long stretch without a trim step, and the random source gives uniform p-values. Nothing in the model or the logic was changed for it.

Note that one draw failing two nearly independent tests is rare. The runs test follows lag-1, while the block frequency test saw the variance of the 128-bit block sums 14 % above a fair coin's (3.1 sigma), of which lag-1 accounts for 2 points. A fair source does both in well under one record in 10^4. The runs above show no mechanism behind it, so the record is taken as an unlucky draw, and you can repeat the check at any corner with `make seeds SEEDS_CORNER=...`.
