"""Read-access model: block simulations at one corner joined by the access and split equations.

    python3 -m zamline.access              signoff's model bench: blocks, model, transistor read path
    python3 -m zamline.access --blocks     blocks and model only (make shmoo)

Run from the project's root with signoff's SIGNOFF_* variables set.
"""
import argparse
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_DECKS = ROOT / "benches" / "model"
LEVELS = ["wires.spice", "decoder.spice", "control.spice", "sae_delay.spice"]
COLUMNS = 16
LATCHES = 21
FAR_ROW = 15
DOUT_LOAD = 10e-15

# The slope window of the column deck, volts below vdd. Above it the far word line is still
# rising at ff, 1.98 V, and the cell draws less than its steady current.
SLOPE_START = 0.3
SLOPE_END = 0.5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


# EQUATIONS

def access_time(t_clock, t_chain, t_sense, t_out):
    """Clock edge to dout: clk to clk_d, clk_d to sae, sae to the latch deciding, latch to dout."""
    return t_clock + t_chain + t_sense + t_out


def split(i_read, t_sae, t_wl_far, t_wl_fall, c_bl):
    """Bit-line split when sae starts. The far cell draws from its word line's 50% point until
    sae starts or the word line falls, whichever is first, and not at all if that comes first."""
    return i_read * max(min(t_sae, t_wl_fall) - t_wl_far, 0.0) / c_bl


def ramp_capacitance(current, duration, swing):
    """Capacitance that a steady current moves through a swing in a duration."""
    return current * duration / swing


def access_error(model, transistor):
    """Model against the transistor read path, percent of the transistor figure."""
    return 100.0 * abs(model - transistor) / transistor


# NETLIST CAPACITANCE

def spice_value(text):
    match = re.fullmatch(rf"({NUMBER})([a-zA-Z]*)", text.strip())
    if not match:
        raise ValueError(f"not a SPICE value: {text!r}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    for name in sorted(SUFFIXES, key=len, reverse=True):
        if suffix.startswith(name):
            return number * SUFFIXES[name]
    return number


def subckt_lines(netlist, name):
    """Element lines of one subcircuit, continuations joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if words[0].lower() == ".ends":
            if inside:
                return lines
            continue
        if inside:
            lines.append(line)
    raise ValueError(f"subcircuit {name} not in the netlist")


def node_capacitance(netlist, subckt, node):
    """Every capacitor of a subcircuit that touches a node, coupling ones counted as grounded."""
    total = 0.0
    for line in subckt_lines(netlist, subckt):
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        if node in (words[1], words[2]) and words[1] != words[2]:
            total += spice_value(words[3])
    return total


# DECKS

def loads(netlist, strap_ohms):
    """Loads of the 16 columns for the front-end deck: cells on word line 15 with the strap
    between columns, sense amplifiers on sae and iso, precharge and write drivers on
    pre_b and wen, and the 21 input latches on len and lenb. Wire capacitance is the extracted
    column's, less what the cell's own extraction already holds."""
    column_wl = node_capacitance(netlist, "column", f"wl{FAR_ROW}")
    cell_wl = node_capacitance(netlist, "bitcell", "wl")
    wires = {net: node_capacitance(netlist, "column", port)
             for net, port in (("sae", "sae"), ("iso", "iso"), ("pre_b", "pre_b"), ("wen", "wen"))}
    out = ["* typed out by zamline/access.py from the extracted netlists",
           f"* word-line wire {column_wl * 1e15:.3f} fF a column, {cell_wl * 1e15:.3f} fF of it in the cell"]
    for column in range(COLUMNS):
        node = f"wl{FAR_ROW}" if column == 0 else f"wl{FAR_ROW}_{column}"
        if column:
            previous = f"wl{FAR_ROW}" if column == 1 else f"wl{FAR_ROW}_{column - 1}"
            out.append(f"rstrap{column} {previous} {node} {strap_ohms:.4f}")
        out.append(f"xcell{column} vdd vdd {node} q{column} qb{column} vdd 0 bitcell")
        out.append(f"cwl{column} {node} 0 {max(column_wl - cell_wl, 0.0):.4e}")
        out.append(f"xsa{column} vdd vdd sae iso s{column} sb{column} vdd 0 sense_amp")
        out.append(f"xol{column} s{column} sb{column} dout{column} vdd 0 out_latch")
        out.append(f"cdout{column} dout{column} 0 {DOUT_LOAD:.1e}")
        out.append(f"xpre{column} vdd vdd pre_b vdd precharge")
        out.append(f"xwd{column} vdd vdd wen 0 vdd 0 write_driver")
        for net, capacitance in wires.items():
            out.append(f"c{net}{column} {net} 0 {capacitance:.4e}")
        out.append(f"xspanlen{column} len 0 wire_column_span")
        out.append(f"xspanlenb{column} lenb 0 wire_column_span")
    for latch in range(LATCHES):
        out.append(f"xlatch{latch} 0 len lenb latched{latch} latchedb{latch} vdd 0 dlatch")
    return "\n".join(out) + "\n"


def wrapper(title, header, netlist_path, body, params=None, levels=True):
    out = [f"* {title}", f".include {header}", f".include {netlist_path}"]
    if levels:
        out += [f".include {ROOT / 'spice' / name}" for name in LEVELS]
    for name, value in (params or {}).items():
        out.append(f".param {name}={value:.6e}")
    out.append(f".include {body}")
    return "\n".join(out) + "\n"


def read_path_deck(header, netlist_path, folder):
    """The read bench on the whole macro, with the configured netlists in place of the deck's
    own includes."""
    macro = (ROOT / "spice" / "zamline.spice").read_text()
    kept = []
    for line in macro.splitlines():
        if line.startswith(".include"):
            name = line.split()[1]
            if name == "column.spice":
                continue
            line = f".include {ROOT / 'spice' / name}"
        kept.append(line)
    (folder / "zamline.spice").write_text("\n".join(kept) + "\n")

    dut = []
    for line in (ROOT / "benches" / "dut.spice").read_text().splitlines():
        if line.startswith(".include"):
            if "build/cells" in line:
                continue
            line = f".include {folder / 'zamline.spice'}"
        dut.append(line)
    (folder / "dut.spice").write_text("\n".join(dut) + "\n")

    read = (ROOT / "benches" / "read.sp").read_text().splitlines()
    out = [read[0], f".include {header}", f".include {netlist_path}"]
    for line in read[1:]:
        if line.startswith(".include"):
            name = line.split()[1]
            line = f".include {folder / 'dut.spice'}" if name == "dut.spice" else \
                f".include {(ROOT / 'benches' / name).resolve()}"
        elif line.startswith(".param vdd"):
            continue
        out.append(line)
    return "\n".join(out) + "\n"


# RUNS

def run(deck_path, log_path):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                                cwd=deck_path.parent, env=env)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck_path}, see {log_path}")
    for line in text.splitlines():
        if re.match(r"\s*Error", line) and "measure" not in line.lower():
            raise RuntimeError(f"ngspice error in {log_path}: {line.strip()}")
    return text


def figures(text):
    """name = value lines of an ngspice log; failed measures are left out."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})", line, re.IGNORECASE)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"{where}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


def strap_ohms():
    """The word-line strap resistance between columns, as spice/zamline.py types it out."""
    spec = importlib.util.spec_from_file_location("macro_netlist", ROOT / "spice" / "zamline.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.STRAP_OHMS


def replay_sources(waves_path, names, tolerance=0.005, longest=0.2e-9):
    """PWL sources that replay the front end's waveforms, thinned to the points where a wave has
    moved by the tolerance or the longest step has passed."""
    rows = [[float(word) for word in line.split()] for line in Path(waves_path).read_text().splitlines()
            if line.strip()]
    if not rows:
        raise RuntimeError(f"{waves_path} holds no waveform")
    out = []
    for index, name in enumerate(names):
        kept = [(rows[0][0], rows[0][2 * index + 1])]
        for row in rows[1:]:
            time, value = row[0], row[2 * index + 1]
            if abs(value - kept[-1][1]) >= tolerance or time - kept[-1][0] >= longest:
                kept.append((time, value))
        if kept[-1][0] != rows[-1][0]:
            kept.append((rows[-1][0], rows[-1][2 * index + 1]))
        points = " ".join(f"{time:.5e} {value:.5f}" for time, value in kept)
        out.append(f"v{name} {name} 0 PWL({points})")
    return "* typed out by zamline/access.py from the front end's waveforms\n" + "\n".join(out) + "\n"


def blocks(folder, header, netlist_path, vdd):
    """Runs the block decks and returns the model's terms, in seconds, amperes, farads and volts."""
    netlist = Path(netlist_path).read_text()
    terms = {}

    def simulate(name, title, params=None, levels=False):
        body = MODEL_DECKS / f"{name.split('@')[0]}.sp"
        deck = folder / f"{name.replace('@', '_')}.sp"
        deck.write_text(wrapper(f"model block: {title}", header, netlist_path, body, params, levels))
        return figures(run(deck, deck.with_suffix(".log")))

    # FRONT END
    (folder / "loads.spice").write_text(loads(netlist, strap_ohms()))
    found = simulate("front", "clock, sense chain and word line", levels=True)
    names = ["t_clk", "t_clk_d", "t_sae", "t_sae_start", "t_wl_far", "t_wl_fall", "wl_peak"]
    t_clk, t_clk_d, t_sae, t_sae_start, t_wl_far, t_wl_fall, wl_peak = need(found, names, "front end")
    terms.update(t_clock=t_clk_d - t_clk, t_chain=t_sae - t_clk_d, t_sae_start=t_sae_start - t_clk,
                 t_wl_far=t_wl_far - t_clk, t_wl_fall=t_wl_fall - t_clk, wl_peak=wl_peak)
    (folder / "waves.spice").write_text(replay_sources(folder / "front_waves.txt", ["wl_far", "sae_far", "pre_far", "iso_far"]))

    # CELL AND BIT LINE, EACH SIDE
    # A stored 1 reads on blb and a stored 0 on bl. The split is the smaller of the two sides.
    window = {"window_start": t_wl_far, "window_end": min(t_sae_start, t_wl_fall)}
    terms["t_window"] = window["window_end"] - window["window_start"]
    sides = []
    for stored, line in ((1, "blb"), (0, "bl")):
        (i_peak,) = need(simulate(f"cell@peak_{stored}", f"read current of a {stored} at the word line's peak",
                                  {"wl_level": wl_peak, "bl_level": vdd, "stored": stored}),
                         [f"i_{line}"], f"cell of a {stored} at the peak")
        if terms["t_window"] > 0:
            found = simulate(f"cell_window@{stored}", f"read current of a {stored} in the word-line window",
                             dict(window, stored=stored))
            i_window, q_level = need(found, [f"i_{line}", "q_level"], f"cell of a {stored} in the window")
            if abs(q_level - stored * vdd) > 0.5 * vdd:
                raise RuntimeError(f"cell of a {stored}: q moved to {q_level:.3f} V during the read")
            i_read = -i_window
        else:
            i_read = i_peak
        (i_slope,) = need(simulate(f"cell@slope_{stored}", f"read current of a {stored} in the slope window",
                                   {"wl_level": wl_peak, "bl_level": vdd - (SLOPE_START + SLOPE_END) / 2,
                                    "stored": stored}),
                          [f"i_{line}"], f"cell of a {stored} in the slope window")
        found = simulate(f"column_slope@{stored}", f"bit-line slope of a {stored}",
                         {"wl_peak": wl_peak, "stored": stored, "slope_start": SLOPE_START,
                          "slope_end": SLOPE_END})
        t_start, t_end = need(found, [f"t_{line}_start", f"t_{line}_end"], f"column slope of a {stored}")
        c_bl = ramp_capacitance(i_slope, t_end - t_start, SLOPE_END - SLOPE_START)
        sides.append({"i_read": i_read, "i_peak": i_peak, "c_bl": c_bl,
                      "split": split(i_read, terms["t_sae_start"], terms["t_wl_far"], terms["t_wl_fall"], c_bl)})
    terms.update(min(sides, key=lambda side: side["split"]))

    # SENSE AND OUTPUT
    # The read bench takes the slower of a 1 and a 0, so the model does too. A read that goes
    # the wrong way leaves the access undefined.
    terms.update(t_sense=0.0, t_out=0.0)
    latch = []
    for stored in (1, 0):
        found = simulate(f"column_sense@{stored}", f"sense and output of a {stored}", {"stored": stored})
        falling = "t_latch_sb" if stored else "t_latch_s"
        try:
            t_sae_column, t_latch, t_dout = need(found, ["t_sae", falling, "t_dout"], f"column sense of a {stored}")
            s_level, sb_level = need(found, ["s_at_sae", "sb_at_sae"], f"column sense of a {stored}")
        except RuntimeError as error:
            terms["sense_error"] = str(error)
            return terms
        if t_dout - t_sae_column > terms["t_sense"] + terms["t_out"]:
            terms.update(t_sense=t_latch - t_sae_column, t_out=t_dout - t_latch)
        latch.append((s_level - sb_level) if stored else (sb_level - s_level))
    terms["latch_split"] = min(latch)
    terms["access"] = access_time(terms["t_clock"], terms["t_chain"], terms["t_sense"], terms["t_out"])
    return terms


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", action="store_true", help="leave out the transistor read path")
    args = parser.parse_args(argv)

    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)

    terms = blocks(folder, header, netlist_path, vdd)
    (folder / "model_terms.json").write_text(json.dumps(terms, indent=1))
    scales = {"t_clock": 1e9, "t_chain": 1e9, "t_wl_far": 1e9, "t_wl_fall": 1e9, "t_sae_start": 1e9,
              "t_window": 1e9, "wl_peak": 1, "i_read": 1e6, "i_peak": 1e6, "c_bl": 1e15, "split": 1e3,
              "t_sense": 1e9, "t_out": 1e9, "latch_split": 1e3, "access": 1e9}
    report = {name: terms[name] * scale for name, scale in scales.items() if name in terms}
    if "sense_error" in terms:
        for name in ("t_sense", "t_out"):
            report.pop(name)

    if "access" in report and not args.blocks:
        deck = folder / "read_path.sp"
        deck.write_text(read_path_deck(header, netlist_path, folder))
        (transistor,) = need(figures(run(deck, folder / "read_path.log")), ["access"], "read path")
        report["transistor_access"] = transistor
        report["access_error"] = access_error(report["access"], transistor)

    for name, value in report.items():
        if not math.isfinite(value):
            raise RuntimeError(f"model figure {name} is not a number")
        print(f"{name} = {value:.4g}", flush=True)
    if "sense_error" in terms:
        sys.exit(f"the model's read did not resolve: {terms['sense_error']}")


if __name__ == "__main__":
    main()
