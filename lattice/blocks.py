"""Block simulations behind the model, run inside a signoff command bench."""

import os
import pathlib
import re
import subprocess

from lattice.conv import MeasureError, read_values

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAILED = re.compile(r"(?mi)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|no such command|undefined parameter|failed!")


def corner_files():
    """The corner's header and the bench's cells, as signoff hands them over."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set: run this inside a signoff command bench")
        path = pathlib.Path(value)
        if not path.is_file():
            raise MeasureError(f"{name} names {path}, which does not exist")
        paths.append(path)
    return paths


def expand(lines, folder):
    """The project's files that a deck includes, put in line by line.

    They are put in, not included, so that $ROOT reaches the files that they
    include in turn (the trim controller's d_cosim names its image by it).
    """
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = pathlib.Path(words[1].replace("$ROOT", str(ROOT)))
            path = path if path.is_absolute() else folder / path
            if ROOT in path.resolve().parents:
                if not path.is_file():
                    raise MeasureError(f"{path} is included but does not exist")
                out += [f"* from {path.relative_to(ROOT)}"] + expand(path.read_text().splitlines(), path.parent)
                continue
            line = f".include {path}"
        out.append(line.replace("$ROOT", str(ROOT)))
    return out


def deck_text(source, header, netlist, params=None):
    """A bench deck with the corner and the cells put in after its title line.

    Decks name the project's files through $ROOT, as signoff's own decks do.
    Parameters that the caller hands over follow the corner, one .param line
    each.
    """
    source = pathlib.Path(source)
    lines = source.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{source} has no title line")
    body = "\n".join(expand(lines[1:], source.parent))
    foreign = re.search(r"\$[A-Z][A-Z_]+", body)
    if foreign:
        raise MeasureError(f"{source} names {foreign.group(0)}, which only signoff's own decks get")
    given = "".join(f".param {name}={value:.9g}\n" for name, value in (params or {}).items())
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{given}{body}\n"


def simulate(source, folder, name=None, params=None):
    """Run one block deck in its own folder and return every 'name = value' it printed."""
    header, netlist = corner_files()
    name = name or pathlib.Path(source).stem
    work = pathlib.Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "run.sp"
    deck.write_text(deck_text(source, header, netlist, params))
    log = work / "run.log"
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=work,
                          capture_output=True, text=True)
    text = log.read_text() if log.is_file() else ""
    found = FAILED.search(text)
    if done.returncode or not text or found:
        why = found.group(0) if found else f"exit {done.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({why}), see {log}")
    return read_values(text), work
