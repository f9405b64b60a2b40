#!/usr/bin/env python3
# =============================================================================
# command_deck.py  Decks and ngspice runs for the command benches
# =============================================================================
"""Turns a bench deck into one that a command bench can run itself.

signoff gives a command bench a header (models, temperature, seed, vdd) and
the netlist of the cells that the bench lists, kit cells included, but no
inlined includes, so those are added here. The macro's own files under ip/
are never read: the cells come from the netlist, which holds the extracted
core where it is drawn.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from fit import read_all as figures  # noqa: E402,F401


def inline(path, skip_ip=True):
    """A deck's text with its .include lines replaced by the files' text."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not found:
            lines.append(line)
            continue
        target = (Path(path).parent / found.group(1)).resolve()
        if skip_ip and target.parent == (ROOT / "ip").resolve():
            continue
        lines.append(inline(target, skip_ip))
    return "\n".join(lines)


def macro_subcircuit():
    """ember_latch without its includes; its leaf cells come from the netlist."""
    return inline(ROOT / "ip" / "ember_latch.spice")


def assemble(title, body):
    """A whole deck: title, signoff's header and cells, the macro, the body."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    body = body.replace("$ROOT", str(ROOT))
    return "\n".join([title, header, netlist, macro_subcircuit(), body, ".end", ""])


def run(deck_text, name):
    """Run one deck in the bench's folder; a failed run raises."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    problems = [line for line in output.splitlines()
                if re.match(r"\s*(Error|error:|.*\bfailed!)", line) or "Warning: mismatched" in line]
    if done.returncode != 0 or problems:
        raise RuntimeError(f"{name}: ngspice failed ({done.returncode}): " + "; ".join(problems[:3]))
    return output
