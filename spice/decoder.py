"""Types out spice/decoder.spice: python3 spice/decoder.py spice/decoder.spice"""
import sys
from pathlib import Path

LOW = {0: "a1b a0b", 1: "a1b a0", 2: "a1 a0b", 3: "a1 a0"}
HIGH = {0: "a3b a2b", 1: "a3b a2", 2: "a3 a2b", 3: "a3 a2"}
SIZES = {
    "pre_nand": "wn=0.84 wp=0.84 lnmos=0.15 lpmos=0.18",
    "pre_inv": "wn=0.84 wp=1.68 lnmos=0.15 lpmos=0.18",
    "row_nand": "wn=1.26 wp=1.1 lnmos=0.15 lpmos=0.18",
    "driver": "wn=2.4 wp=2.6 lnmos=0.15 lpmos=0.18",
}


def main(path, sizes=SIZES):
    ports = " ".join(f"wl{k}" for k in range(16))
    out = ["* Row decoder and word-line drivers, typed out by spice/decoder.py", "",
           ".subckt decoder a0 a0b a1 a1b a2 a2b a3 a3b wl_en", f"+ {ports} vdd vss", "",
           "* PREDECODERS",
           "* Each predecoded line drives four row gates and 51 um of wire. The address settles while",
           "* precharge is on, so these gates are off the clock path and stay small."]
    for name, table in (("low", LOW), ("high", HIGH)):
        for k in range(4):
            out.append(f"x{name}nand{k} {table[k]} {name}_n{k} vdd vss nand2 {sizes['pre_nand']}")
            out.append(f"x{name}inv{k} {name}_n{k} {name}{k} vdd vss inv {sizes['pre_inv']}")
    out += ["", "* ROWS",
            "* wl_en is at the top of each NAND3 stack, since it arrives last. The NAND3 drives the",
            "* driver gate through 10 um of row wire. The driver's 2.6 um pull-up lifts 32 access gates",
            "* and 38 um of word line. Its 2.4 um pull-down drops a read word line quickly on the cut:",
            "* with 1.0 um the far word line took about 0.2 ns to fall at sf, the low bit line reached",
            "* 0.79 V, and s and sb, which cannot follow a bit line below about 1.2 V there through",
            "* their pass PMOS, saw 53% of the split. Pull-ups are 0.18 um long, because the 16 idle",
            "* drivers leaked 3.2 uA at ff 105 C with 0.15 um ones."]
    for k in range(16):
        out.append(f"xrownand{k} wl_en low{k % 4} high{k // 4} row{k} vdd vss nand3 {sizes['row_nand']}")
        out.append(f"xwirerow{k} row{k} vss wire_row")
        out.append(f"xdriver{k} row{k} wl{k} vdd vss inv {sizes['driver']}")
    out += ["", "* VERTICAL WIRES",
            "* wl_en and the eight predecoded lines run the height of 16 rows (51 um), in five 10 um pieces."]
    for net in ["wl_en"] + [f"low{k}" for k in range(4)] + [f"high{k}" for k in range(4)]:
        for piece in range(5):
            out.append(f"xwire{net}_{piece} {net} vss wire_row")
    out.append(".ends")
    Path(path).write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
