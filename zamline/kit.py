"""Plain ngspice runs on the kit's models, for sizing searches outside sign-off."""

import os
import re
import subprocess
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"


def section(name, path=COMBINED):
    """The cards of one section of the combined library, with its includes written as whole paths.

    Reading the section's files directly skips the .lib call, which costs about 4 s a run.
    """
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise ValueError(f"{path} has no section {name}")
    lines = []
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += section(words[2], path.parent / words[1])
        elif line.startswith(".include "):
            lines.append(f".include {path.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def header(process, temp, vdd, seed=None):
    lines = section(process + ("_mm" if seed else ""))
    lines += [f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run(deck, folder):
    """Run one deck in its own folder and return the log. A failed run raises RuntimeError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        raise RuntimeError(f"ngspice failed in {folder}")
    return log
