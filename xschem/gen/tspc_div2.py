#!/usr/bin/env python3
# tspc_div2 schematic generator

import sys
from pathlib import Path

from fast_sheet import Sheet, symbol

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1]

P = dict(
    l=0.15, fall_l=0.15, leakage_l=0.5,
    m1_w=0.84, m2_w=0.84, m3_w=0.42,
    m4_w=0.84, m5_w=1.68, m6_w=0.84,
    m7_w=1.68, m8_w=0.42, m9_w=0.42,
    m10_w=0.42, m11_w=0.84, m12_w=0.42,
    m13_w=0.84, m14_w=0.42, m15_w=1.68, m16_w=0.84,
    m17_w=0.42, m17_l=1, m18_w=0.42, m18_l=2,
    wire_c="2f",
)

PORTS = [("io", "vdd"), ("io", "vss"), ("in", "enable"), ("in", "clk"), ("out", "out")]

l, fall_l, leakage_l = P["l"], P["fall_l"], P["leakage_l"]

sheet = Sheet()
sheet.title("TSPC divide-by-two")
sheet.stamp(__file__)
sheet.pins(PORTS)

# Stage 1, transparent while clk is low
sheet.mos("p", "M1", P["m1_w"], l, "a1", "q", "vdd", "vdd", "stage 1 pull-up, D = q")
sheet.mos("p", "M2", P["m2_w"], leakage_l, "s1", "clk", "a1", "vdd", "long L cuts leakage onto s1 at 125 C")
sheet.mos("n", "M3", P["m3_w"], l, "s1", "q", "vss", "vss", "stage 1 pull-down")
sheet.new_column()

# Stage 2, precharge and evaluate
sheet.mos("p", "M4", P["m4_w"], leakage_l, "s2", "clk", "vdd", "vdd", "precharge, long L cuts leakage onto s2")
sheet.mos("n", "M5", P["m5_w"], leakage_l, "s2", "s1", "a2", "vss", "evaluate, long L cuts leakage off s2")
sheet.mos("n", "M6", P["m6_w"], l, "a2", "clk", "vss", "vss", "evaluate, fast q rise")
sheet.new_column()

# Stage 3, output q
sheet.mos("p", "M7", P["m7_w"], l, "q", "s2", "vdd", "vdd", "q rise, two gate delays after clk")
sheet.mos("n", "M8", P["m8_w"], fall_l, "q", "clk", "a3", "vss", "q fall, weak to match the rise path")
sheet.mos("n", "M9", P["m9_w"], fall_l, "a3", "s2", "vss", "vss", "q fall, weak to match the rise path")
sheet.new_column()

# Hold q low while disabled
sheet.mos("p", "M11", P["m11_w"], l, "enable_b", "enable", "vdd", "vdd", "enable inverter")
sheet.mos("n", "M12", P["m12_w"], l, "enable_b", "enable", "vss", "vss", "enable inverter")
sheet.mos("n", "M10", P["m10_w"], l, "q", "enable_b", "vss", "vss", "holds q low while disabled")
sheet.new_column()

# Output buffer
sheet.mos("p", "M13", P["m13_w"], l, "qb", "q", "vdd", "vdd", "buffer, P/N ratio balances the delays")
sheet.mos("n", "M14", P["m14_w"], l, "qb", "q", "vss", "vss", "buffer, P/N ratio balances the delays")
sheet.mos("p", "M15", P["m15_w"], l, "out", "qb", "vdd", "vdd", "drives fclk load")
sheet.mos("n", "M16", P["m16_w"], l, "out", "qb", "vss", "vss", "drives fclk load")
sheet.new_column()

# Weak keeper on q
sheet.mos("p", "M17", P["m17_w"], P["m17_l"], "q", "qb", "vdd", "vdd", "weak keeper, holds q against hot leakage")
sheet.mos("n", "M18", P["m18_w"], P["m18_l"], "q", "qb", "vss", "vss", "weak keeper, holds q against hot leakage")
sheet.wire_cap("Cq", P["wire_c"], "q", "vss", "estimated wire load")

# Write the cell
OUT.mkdir(parents=True, exist_ok=True)
sheet.write(OUT / "tspc_div2.sch")
symbol(OUT / "tspc_div2.sym", "tspc_div2", PORTS)
