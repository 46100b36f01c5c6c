import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

from sasprim.matching import KitModelError

# a failed step inside a control loop still exits 0, so these lines fail the run
ERROR_STARTS = ("error", "warning from checkvalid", "doanalyses:")
ERROR_PHRASES = ("simulation(s) aborted",)


class BenchError(RuntimeError):
    pass


# spice text

def logical_lines(text, error=BenchError):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise error(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# runs

def pdk_root(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitModelError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(root)


def check_log(log, output):
    complaints = [
        line for line in log.splitlines()
        if line.lstrip().lower().startswith(ERROR_STARTS) or any(phrase in line.lower() for phrase in ERROR_PHRASES)
    ]
    if complaints:
        raise BenchError(f"ngspice reported {len(complaints)} errors, the first {complaints[0]!r}, see {output}")


def run(deck, root=None):
    root = pdk_root(root)
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"no deck {deck}")
    try:
        shutil.copyfile(root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", deck.parent / ".spiceinit")
    except OSError as error:
        raise KitModelError(f"cannot copy the kit's .spiceinit: {error.strerror or error}") from None

    environment = dict(os.environ, PDK_ROOT=str(root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        completed = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=deck.parent, env=environment, capture_output=True, text=True
        )
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    log = completed.stdout + completed.stderr
    output = deck.with_suffix(".out")
    output.write_text(log)
    if completed.returncode != 0:
        raise BenchError(f"ngspice exited with {completed.returncode}, see {output}")
    check_log(log, output)
    return log


def template(path):
    """A deck template, strict about undefined names and keeping its last newline."""
    return jinja2.Template(Path(path).read_text(), undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def version():
    try:
        completed = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    match = re.search(r"\b(ngspice-\S+)", completed.stdout + completed.stderr)
    if not match:
        raise BenchError("ngspice -v printed no version")
    return match.group(1)


# figures

def finite(name, text):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"ngspice printed {name} = {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"ngspice printed {name} = {text}")
    return value


def read_values(log, name):
    return [finite(name, text) for text in re.findall(rf"^{re.escape(name)}\s+=\s+(.*?)\s*$", log, re.MULTILINE)]


def read_figures(log, names):
    figures = {}
    for name in names:
        values = read_values(log, name)
        if not values:
            raise BenchError(f"ngspice printed no {name}")
        if len(values) != 1:
            raise BenchError(f"ngspice printed {name} {len(values)} times, not once")
        figures[name] = values[0]
    return figures


def figure_lines(figures):
    return [f"{name} = {value}" if isinstance(value, bool) else f"{name} = {value:.6g}"
            for name, value in figures.items()]
