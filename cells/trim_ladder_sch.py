#!/usr/bin/env python3
"""Write cells/trim_ladder.sch, the 5-bit rppd trim ladder in four quarters."""

from pathlib import Path

# strips are 2.6 um long, as in a plain series ladder of unit strips, so the heads (-950 ppm/K) take
# the same share of each and the ladder adds about +64 ppm/K at tt; values are set by width and count,
# about 738 Ohm per um of width. Group 0's fixed part and the top strips differ on purpose, see below
STRIP_L = "2.6e-6"

# one group a quarter, picked by trim4 and trim3; trim2..trim0 short 4, 2 and 1 unit strips of it
# the middle quarters step about 1.45%, where the tt, slow_cold and fast_hot dies land, and the
# end quarters about 2.05%, so that code 31 over code 0 stays at 1.67 or more at every corner
UNIT_W = ["0.987e-6", "1.536e-6", "1.672e-6", "1.330e-6"]
# fixed part of each group (strips, width, length), which sets the carry into the next quarter;
# 3.9 um strips in group 0 (about +95 ppm/K), since the dies that trim into quarter 0 (ss with bcs
# passives) need a larger resistor coefficient than the others
FIXED = [(16, "1.451e-6", "3.9e-6"), (11, "1.033e-6", "2.6e-6"), (6, "1.007e-6", "2.6e-6"), None]
# top of the ladder, which with the core's fixed strips sets code 31; 1.0 um strips (about -70 ppm/K),
# since it is most of the ladder at the top codes, where the dies with ff and wcs passives need a
# smaller resistor coefficient
TOP_STRIPS = (7, "0.938e-6", "1.0e-6")

# fine switches scale with their segment, the same in every group, so each group stays binary;
# 15 Ohm for a unit strip of 430 Ohm. Wider ones leak more from the gate (about 0.2 nA per um2),
# and in the shorted groups above the picked one that current runs down through the whole picked
# group, which made the steps uneven by up to 4% with 160 um
FINE_FINGERS = [4, 2, 1]
FINE_WIDTHS = ["40u", "20u", "10u"]
# group and half switches are thick-oxide: two of them sit open across the whole picked group, up
# to 0.17 V, where 50 um of thin oxide leaked enough at ff and 110 C to pull the resistance down
# by 200 Ohm. At 300 um they add 10 to 30 Ohm each, two in every path
GROUP_SWITCH = "l=0.45u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X"
NMOS = "model=sg13_lv_nmos spiceprefix=X"
PMOS = "model=sg13_lv_pmos spiceprefix=X"
PULL_UP = f"l=0.3u w=0.5u ng=1 m=1 {PMOS}"
PULL_DOWN = f"l=0.13u w=0.3u ng=1 m=1 {NMOS}"
INPUT_UP = f"l=0.13u w=0.3u ng=1 m=1 {PMOS}"

COLUMN_PITCH = 900
STRIP_PITCH = 120
TOP = -3000
LOGIC_Y = 1600


class Sheet:
    def __init__(self):
        self.lines = [
            "v {xschem version=3.4.6 file_version=1.2}",
            "G {}",
            "K {}",
            "V {}",
            "S {}",
            "E {}",
        ]
        self.labels = 0

    def text(self, body, x, y, size=0.2):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def symbol(self, path, x, y, attributes, rotation=0, flip=0):
        self.lines.append(f"C {{{path}}} {x} {y} {rotation} {flip} {{{attributes}}}")

    def label(self, x, y, net, left=False):
        self.labels += 1
        flip = 0 if left else 1
        self.symbol("lab_pin.sym", x, y, f"name=l{self.labels} lab={net}", 0, flip)

    def strip(self, name, x, y, width, top, bottom, length=STRIP_L):
        self.symbol("sg13g2_pr/rppd.sym", x, y,
                    f"name={name} w={width} l={length} model=rppd body=vss spiceprefix=X b=0 m=1")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def chain(self, prefix, x, y, count, width, top, bottom, length=STRIP_L):
        """count strips in series from bottom up to top, stacked upwards from y; returns the next free y"""
        nodes = [bottom] + [f"{prefix.lower()}_{index}" for index in range(1, count)] + [top]
        for index in range(count):
            self.strip(f"{prefix}_{index}", x, y, width, nodes[index + 1], nodes[index], length)
            y -= STRIP_PITCH
        return y

    def mos(self, kind, name, x, y, size, drain, gate, source, body):
        symbol = {"n": "sg13g2_pr/sg13_lv_nmos.sym", "p": "sg13g2_pr/sg13_lv_pmos.sym",
                  "hv": "sg13g2_pr/sg13_hv_nmos.sym"}[kind]
        self.symbol(symbol, x, y, f"name={name} {size}")
        # the pmos symbol has its source on top
        upper, lower = (source, drain) if kind == "p" else (drain, source)
        self.label(x + 20, y - 30, upper)
        self.label(x + 20, y + 30, lower)
        self.label(x + 20, y, body)
        self.label(x - 20, y, gate, left=True)

    def wire_load(self, name, x, y, net, farads):
        self.symbol("sg13g2_pr/cap_cpara.sym", x, y, f"name={name} model=cparasitic C={farads} spiceprefix=X")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")

    def inverter(self, suffix, x, y, source, output):
        self.mos("p", f"MIP{suffix}", x, y, PULL_UP, output, source, "vdd", "vdd")
        self.mos("n", f"MIN{suffix}", x, y + 100, PULL_DOWN, output, source, "vss", "vss")

    def nand(self, suffix, x, y, first, second, output):
        self.mos("p", f"MNP{suffix}", x, y, INPUT_UP, output, first, "vdd", "vdd")
        self.mos("p", f"MNQ{suffix}", x + 200, y, INPUT_UP, output, second, "vdd", "vdd")
        self.mos("n", f"MNA{suffix}", x, y + 100, PULL_DOWN, output, first, f"stack{suffix}", "vss")
        self.mos("n", f"MNB{suffix}", x, y + 200, PULL_DOWN, f"stack{suffix}", second, "vss", "vss")


def group_nodes(group):
    """Group 3 sits on vss and group 0 under the top strips."""
    position = 3 - group
    bottom = "vss" if position == 0 else f"q{position}"
    return bottom, f"q{position + 1}"


def build():
    sheet = Sheet()
    sheet.text("generated by cells/trim_ladder_sch.py, edit the script and rerun it", -200, TOP - 300, 0.3)
    sheet.text("trim4 and trim3 pick one of four groups, the other three are shorted; trim2..trim0 short unit "
               "strips of the picked group, so a higher code gives more current", -200, TOP - 260, 0.3)
    sheet.text("each quarter has its own step, finer in the middle quarters, and its fixed part sets the carry "
               "into the next quarter", -200, TOP - 225, 0.3)

    # ports
    sheet.symbol("iopin.sym", -160, TOP - 150, "name=p1 lab=vrb")
    sheet.symbol("iopin.sym", -160, TOP - 120, "name=p2 lab=vss")
    for bit in range(5):
        sheet.symbol("ipin.sym", -160, TOP - 90 + 30 * bit, f"name=p{bit + 3} lab=trim{bit}")
    sheet.symbol("iopin.sym", -160, TOP + 90, "name=p8 lab=vdd")
    sheet.symbol("ipin.sym", -160, TOP + 120, "name=p9 lab=ena")

    # top strips
    count, width, length = TOP_STRIPS
    sheet.chain("RT", -200, TOP + 300 + STRIP_PITCH * (count - 1), count, width, "vrb", "q4", length)
    sheet.text("top strips", -260, TOP + 300 + STRIP_PITCH * count)
    sheet.wire_load("CW0", -400, TOP + 300, "vrb", "20f")

    # group 3 sits on vss and group 0, the largest, under the top strips, and in each group the fine
    # strips lie below the fixed part: the switches that a code closes then lie below the picked
    # strips where they can, and the charge that their gates couple from a supply step, and their gate
    # leakage, reach vss through little resistance
    for group in range(4):
        x = COLUMN_PITCH * group + 200
        bottom, top = group_nodes(group)
        y = TOP + 1300
        below = bottom
        for bit in range(3):
            strips = 2 ** bit
            above = top if bit == 2 and not FIXED[group] else f"f{group}_{bit + 1}"
            y = sheet.chain(f"R{group}_{bit}", x, y, strips, UNIT_W[group], above, below)
            switch = f"l=0.13u w={FINE_WIDTHS[bit]} ng={FINE_FINGERS[bit]} m=1 {NMOS}"
            sheet.mos("n", f"M{group}_{bit}", x + 200, y + STRIP_PITCH * strips // 2 + 60, switch,
                      above, f"gate{bit}", below, "vss")
            below = above
        if FIXED[group]:
            count, width, length = FIXED[group]
            sheet.chain(f"RF{group}", x, y, count, width, top, below, length)
        # trim3 shorts groups 0 and 2, its complement groups 1 and 3
        short = "sel3" if group % 2 == 0 else "gaten3"
        sheet.mos("hv", f"MG{group}", x + 450, TOP + 700, GROUP_SWITCH, top, short, bottom, "vss")
        sheet.wire_load(f"CW{group + 1}", x + 650, TOP + 700, top, "10f")
        sheet.text(f"group {group}: unit strips {UNIT_W[group]} wide", x - 60, TOP + 1400)

    # trim4 shorts the upper half (groups 0 and 1), its complement the lower half
    sheet.mos("hv", "MHL", 4000, TOP + 700, GROUP_SWITCH, "q2", "gaten4", "vss", "vss")
    sheet.mos("hv", "MHU", 4300, TOP + 700, GROUP_SWITCH, "q4", "sel4", "q2", "vss")
    sheet.text("fine switches 40u, 20u, 10u: 15, 30 and 60 Ohm, scaled to their segment so each group "
               "stays binary, and small for little gate leakage into the picked group", 200, TOP + 1450)
    sheet.text("group and half switches sg13_hv 300u: two conduct in every path, 20 to 60 Ohm in all, and "
               "the open ones, across the picked group, leak little", 200, TOP + 1480)

    # fine bits gated by the buffered enable, so the pins see only small gates in power-down
    for bit in range(3):
        x = COLUMN_PITCH * bit
        sheet.nand(bit, x, LOGIC_Y, f"trim{bit}", "ena", f"gaten{bit}")
        sheet.inverter(bit, x + 400, LOGIC_Y, f"gaten{bit}", f"gate{bit}")
        sheet.wire_load(f"CG{bit}", x + 600, LOGIC_Y, f"gate{bit}", "20f")
    sheet.text("each fine gate drives its switch in all four groups", 0, LOGIC_Y + 300)

    # quarter bits, gated like the fine bits, on the group and half switches in true and complement
    for bit in (3, 4):
        x = COLUMN_PITCH * (bit - 3) + 2700
        sheet.nand(bit, x, LOGIC_Y, f"trim{bit}", "ena", f"gaten{bit}")
        sheet.inverter(bit, x + 400, LOGIC_Y, f"gaten{bit}", f"sel{bit}")
        sheet.wire_load(f"CQ{bit}", x + 600, LOGIC_Y, f"sel{bit}", "10f")
        sheet.wire_load(f"CN{bit}", x + 600, LOGIC_Y + 200, f"gaten{bit}", "10f")
    sheet.text("in power-down gaten3 and gaten4 stay high, so group 0 is picked, with no current in the ladder",
               2700, LOGIC_Y + 500)

    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).with_name("trim_ladder.sch")
    target.write_text(build())
