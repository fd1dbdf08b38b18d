#!/usr/bin/env python3
# ring schematic generator

import sys
from pathlib import Path

from fast_sheet import Sheet, symbol

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1]

P = dict(
    reference_units=20,
    fixed_units=9,
    nmos_unit_w=1, nmos_unit_l=2,
    summing_units=4,
    pmos_unit_w=2, pmos_unit_l=2,
    bias_units=1,
    inverter_wn=0.42, inverter_wp=0.84, inverter_l=0.35,
    starve_units=4,
    load_side=2.5,
    wire_c="1f",
)

PORTS = [("io", "vdd"), ("io", "vss"), ("in", "ib_ring"), ("in", "enable"),
         ("in", "trim0"), ("in", "trim1"), ("in", "trim2"), ("in", "trim3"), ("in", "trim4"),
         ("out", "osc")]

nw, nl = P["nmos_unit_w"], P["nmos_unit_l"]
pw, pl = P["pmos_unit_w"], P["pmos_unit_l"]
wn, wp, l = P["inverter_wn"], P["inverter_wp"], P["inverter_l"]
starve = P["starve_units"]

sheet = Sheet()
sheet.title("current-starved ring oscillator")
sheet.stamp(__file__)
sheet.pins(PORTS)

# Reference diode
for i in range(P["reference_units"]):
    sheet.mos("n", f"MREF{i}", nw, nl, "ib_ring", "ib_ring", "vss", "vss", "unit device, L=2 for matching")
sheet.new_column()

# Fixed k branch
for i in range(P["fixed_units"]):
    sheet.mos("n", f"MK{i}", nw, nl, "nk", "ib_ring", "vss", "vss",
              f"unit device, fixed k={P['fixed_units']} branch")
sheet.mos("n", "MSK", 1, 0.15, "vbp", "vdd", "nk", "vss", "always on, copies the trim switch drop")
sheet.new_column()

# Binary trim branches
for bit in range(5):
    for i in range(2 ** bit):
        sheet.mos("n", f"MB{bit}_{i}", nw, nl, f"nb{bit}", "ib_ring", "vss", "vss", f"unit device, trim{bit} branch")
    sheet.mos("n", f"MSW{bit}", 1, 0.15, "vbp", f"trim{bit}", f"nb{bit}", "vss", "trim switch, drop under 20 mV")
    sheet.new_column()

# Summing diode and NMOS starving bias
for i in range(P["summing_units"]):
    sheet.mos("p", f"MPD{i}", pw, pl, "vbp", "vbp", "vdd", "vdd", "unit device, summing diode")
for i in range(P["bias_units"]):
    sheet.mos("p", f"MPC{i}", pw, pl, "vbn", "vbp", "vdd", "vdd", "unit device, copy for the NMOS bias")
for i in range(P["bias_units"]):
    sheet.mos("n", f"MND{i}", nw, nl, "vbn", "vbn", "vss", "vss", "unit device, NMOS starving bias")
sheet.new_column()

# Starved stages
# Stage 1 is a NAND with enable, so the ring stops with n1 high.
nodes = ["n1", "n2", "n3", "n4", "n5"]
for k in range(5):
    stage = k + 1
    before, after = nodes[k - 1], nodes[k]
    sheet.mos("p", f"MPS{stage}", pw * starve, pl, f"ps{stage}", "vbp", "vdd", "vdd",
              "four units wide, limits the rise current")
    sheet.mos("p", f"MP{stage}", wp, l, after, before, f"ps{stage}", "vdd",
              f"L={l} keeps f close to linear in current")
    if stage == 1:
        sheet.mos("n", "MN1", wn, l, after, before, "ne1", "vss", f"L={l} keeps f close to linear in current")
        sheet.mos("n", "MNE1", wn, l, "ne1", "enable", "ns1", "vss", "enable series switch")
        sheet.mos("p", "MPE1", wp, l, after, "enable", "vdd", "vdd", "unstarved, holds n1 high while disabled")
    else:
        sheet.mos("n", f"MN{stage}", wn, l, after, before, f"ns{stage}", "vss",
                  f"L={l} keeps f close to linear in current")
    sheet.mos("n", f"MNS{stage}", nw * starve, nl, f"ns{stage}", "vbn", "vss", "vss",
              "four units wide, limits the fall current")
    sheet.new_column()

# Stage loads
for node in nodes:
    sheet.wire_cap(f"C{node}", P["wire_c"], node, "vss", "estimated wire load")
for node in nodes:
    sheet.mim(f"CL{node}", P["load_side"], P["load_side"], node, "vss", "stage load, linear so f tracks the current")
sheet.new_column()

# Squaring buffer gated by enable
sheet.mos("p", "MPQ1", 0.84, 0.15, "sq1", "n5", "vdd", "vdd", "small, light load on the tap")
sheet.mos("n", "MNQ1", 0.42, 0.15, "sq1", "n5", "vss", "vss", "small, light load on the tap")
sheet.mos("p", "MPQ2", 0.84, 0.15, "sq2", "sq1", "vdd", "vdd", "gates osc low while disabled")
sheet.mos("p", "MPQ3", 0.84, 0.15, "sq2", "enable", "vdd", "vdd", "gates osc low while disabled")
sheet.mos("n", "MNQ2", 0.84, 0.15, "sq2", "sq1", "nq", "vss", "series pair, double W")
sheet.mos("n", "MNQ3", 0.84, 0.15, "nq", "enable", "vss", "vss", "series pair, double W")
sheet.new_column()

# Output driver
sheet.mos("p", "MPQ4", 2, 0.15, "osc", "sq2", "vdd", "vdd", "drives the divider clock")
sheet.mos("n", "MNQ4", 1, 0.15, "osc", "sq2", "vss", "vss", "drives the divider clock")
sheet.wire_cap("Cosc", "2f", "osc", "vss", "estimated wire load")

# Write the cell
OUT.mkdir(parents=True, exist_ok=True)
sheet.write(OUT / "ring.sch")
symbol(OUT / "ring.sym", "ring", PORTS)
