"""Types out spice/zamline.spice: python3 spice/zamline.py spice/zamline.spice"""
import sys
from pathlib import Path

WORDS = 16
BITS = 16

# WORD-LINE STRAP
# Extraction is capacitance only, so the strap's resistance between two columns is added here.
STRAP_SHEET_OHMS = 0.125  # metal1, ohm per square, from the kit's Magic technology file
STRAP_LENGTH_UM = 2.43    # column pitch along the word line
STRAP_WIDTH_UM = 0.23     # strap width in the bitcell
STRAP_OHMS = STRAP_SHEET_OHMS * STRAP_LENGTH_UM / STRAP_WIDTH_UM

SUPPLIES = ["vdd_latch", "vdd_control", "vdd_chain", "vdd_decoder", "vdd_array", "vdd_sense"]
# Control lines across the columns that the column's layout does not hold: pre_b, wen, sae and iso are
# drawn across each column and come with its extraction; the input-latch enables run outside it.
SPANNED = ["len", "lenb"]


def words(prefix):
    return " ".join(f"{prefix}{k}" for k in range(WORDS))


def bits(prefix):
    return " ".join(f"{prefix}{k}" for k in range(BITS))


def word_line(row, column):
    """Word line of a row at a column; column 0 abuts the driver."""
    return f"wl{row}" if column == 0 else f"wl{row}_{column}"


def core():
    out = [".subckt zamline_core clk we a0 a1 a2 a3",
           f"+ {bits('din')}",
           f"+ {bits('dout')}",
           f"+ {' '.join(SUPPLIES)} vss", ""]

    out.append("* INPUT LATCHES")
    out.append("xlwe we len lenb we_l we_lb vdd_latch vss dlatch")
    for bit in range(4):
        out.append(f"xla{bit} a{bit} len lenb la{bit} la{bit}b vdd_latch vss dlatch")
    for bit in range(BITS):
        out.append(f"xld{bit} din{bit} len lenb d{bit} db{bit} vdd_latch vss dlatch")

    out += ["", "* CLOCKS AND ENABLES",
            "xctl clk we_l clk_d wl_cut_n pre_b wl_en wen write_n len lenb vdd_control vss control",
            "xsae clk clk_d we_lb write_n wl_cut_n sae_n sae iso vdd_chain vss sae_delay"]

    out += ["", "* ROW DECODER",
            "xdec la0 la0b la1 la1b la2 la2b la3 la3b wl_en",
            f"+ {words('wl')} vdd_decoder vss decoder"]

    out += ["", "* COLUMNS", "* Column 0 abuts the word-line drivers, column 15 is the farthest."]
    for column in range(BITS):
        lines = " ".join(word_line(row, column) for row in range(WORDS))
        out.append(f"xcol{column} {lines}")
        out.append(f"+ pre_b wen d{column} db{column} sae iso dout{column} vdd_array vdd_sense vss column")

    out += ["", "* WORD-LINE STRAP BETWEEN COLUMNS",
            f"* metal1, {STRAP_SHEET_OHMS} ohm per square, {STRAP_LENGTH_UM} um long and {STRAP_WIDTH_UM} um wide"
            f" a column: {STRAP_OHMS:.2f} ohm"]
    for row in range(WORDS):
        for column in range(1, BITS):
            out.append(f"rstrap{row}_{column} {word_line(row, column - 1)} {word_line(row, column)} {STRAP_OHMS:.3f}")

    out += ["", "* CONTROL LINES ACROSS THE COLUMNS"]
    for net in SPANNED:
        for column in range(BITS):
            out.append(f"xw{net}{column} {net} vss wire_column_span")
    out.append(".ends")
    return out


def macro():
    return [".subckt zamline clk we a0 a1 a2 a3",
            f"+ {bits('din')}",
            f"+ {bits('dout')}",
            "+ vdd vss",
            "xcore clk we a0 a1 a2 a3",
            f"+ {bits('din')}",
            f"+ {bits('dout')}",
            f"+ {' '.join('vdd' for _ in SUPPLIES)} vss zamline_core",
            ".ends"]


def main(path):
    out = ["* Zamline 16 x 16 macro, typed out by spice/zamline.py",
           "* zamline_core brings out one supply per block for the power breakdown.",
           ".include wires.spice",
           ".include column.spice",
           ".include decoder.spice",
           ".include control.spice",
           ".include sae_delay.spice", ""]
    out += core() + [""] + macro()
    Path(path).write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
