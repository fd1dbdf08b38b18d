# Netlist comparison

The leaf cells in `xschem/` are drawn and edited by hand. When you redraw a sheet, check that it still netlists to the same circuit before you simulate it. This page gives the check and the result for the redrawn sheets against the netlists of commit 014f8be, the last one with generated sheets.

## Running the check

Netlist the reference commit and keep its netlists, then netlist your own tree and compare:

```
git checkout 014f8be && make netlist
mkdir -p /tmp/schem_before && cp build/xschem/*.spice /tmp/schem_before/
git checkout - && make netlist
python3 runs/compare_netlists.py /tmp/schem_before build/xschem
```

To cross-check the connectivity with netgen, run for each cell:

```
netgen -batch lvs "/tmp/schem_before/CELL.spice CELL" "build/xschem/CELL.spice CELL" \
  $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl /tmp/CELL_lvs.txt
```

## What is compared

The script looks up every device of the reference netlist by name in the new one. A unit of a vector instance is matched to the old scalar name (XR3[7] to XR3_7, XMREF[7] to XMREF7), and a bus net to its scalar spelling (r3_[7] to r3_7). For each device it compares the model, the nets in pin order and every parameter apart from the copy count (m, mult). A reference device with m=N must appear as exactly N units, each with m=1 and otherwise identical. The subcircuit port lists must be equal.

Netgen compares connectivity only. The kit devices are subcircuit calls without a definition, so netgen treats them as black boxes, merges parallel and series devices and does not compare W or L. The sizes are therefore checked by the script alone.

## Result

Every cell matches. The bias and tspc_div2 netlists are identical to the reference byte for byte, and the other four differ only in the order of devices and in the vector names.

| Cell | Devices in the reference | Units compared | compare_netlists.py | netgen |
|---|---|---|---|---|
| bias | 14 | 14 | match | match uniquely |
| noise_amp | 130 | 148 | match | match uniquely |
| chargepump | 21 | 21 | match | match uniquely |
| comparator | 24 | 24 | match | match uniquely |
| ring | 113 | 113 | match | match uniquely |
| tspc_div2 | 19 | 19 | match | match uniquely |

Note that noise_amp contains the one intended difference. Its bias mirrors XMB0, XMB1 and XMB2 were single devices with m=5, 8 and 8, which share one mismatch draw. They are now the vector instances MB0[4:0], MB1[7:0] and MB2[7:0] of W=2 L=4 units, so each unit has its own draw. The script reports them as 5, 8 and 8 parallel units against m=5, 8 and 8, and netgen merges them back into the same devices.

## Simulation before and after

The three benches that use these cells were run at tt on both netlists, each with `signoff sim -j 2 --out build/signoff/NAME signoff/davtrng.toml BENCH --corner tt`, first on commit 014f8be and then on the redrawn sheets.

| Bench | Figure | 014f8be | Redrawn |
|---|---|---|---|
| fast | duty cycle at code 31 | 49.9288 % | 49.9288 % |
| fast | duty cycle under mismatch, worst of 30 | 49.7959 % | 49.7959 % |
| fast | frequency at code 31 | 33.7729 MHz | 33.7729 MHz |
| tia_loop | phase margin | 73.6471 deg | 73.6471 deg |
| tia_loop | loop crossing | 0.75944 MHz | 0.75944 MHz |
| slow | frequency | 203.122 kHz | 203.122 kHz |
| slow | first edge after enable | 10.9683 us | 10.9683 us |
| slow | frequency under mismatch, worst of 30 | 199.105 kHz | 199.736 kHz |
| slow | frequency under mismatch, range of 30 | 199.10 to 206.56 kHz | 199.74 to 208.33 kHz |

Every nominal figure is unchanged. The slow mismatch samples differ because the noise amplifier's bias mirrors now draw 21 unit mismatches in place of 3, so each sample is a different draw. The fast mismatch samples are unchanged, because the ring already had one instance a unit.

With tests/faults/miller_cap_small.patch applied, the same tia_loop run gives a loop crossing of 2.01 MHz and a phase margin of 39.72 deg, so the row misses its limit of 60 deg as the fault intends.
