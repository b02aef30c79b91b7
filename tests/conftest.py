import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
AC_GRID = np.arange(1, 81) * 0.5e6


def write_ac(path, frequency, response):
    """A complex vector as `wrdata FILE v` writes it: frequency, real, imaginary."""
    with open(path, "w") as file:
        for f, h in zip(frequency, response):
            file.write(f" {f:.10e}  {h.real:.10e}  {h.imag:.10e} \n")
    return path


def write_transient(path, time, *vectors):
    """Real vectors as wrdata writes them: a time column before every vector."""
    with open(path, "w") as file:
        for k, t in enumerate(time):
            file.write("".join(f" {t:.10e}  {vector[k]:.10e} " for vector in vectors) + "\n")
    return path


def delay_line(frequency, delay):
    return np.exp(-2j * np.pi * frequency * delay)


def allpass(frequency, sections):
    s = 2j * np.pi * np.asarray(frequency)
    response = np.ones_like(s)
    for fr, q in sections:
        wr = 2 * np.pi * fr
        response *= (s**2 - wr / q * s + wr**2) / (s**2 + wr / q * s + wr**2)
    return response


def run_module(module, *args, cwd=ROOT, env=None):
    return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, env={**os.environ, **(env or {})})


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            found.setdefault(name, []).append(float(value))
    return found


def ngspice(deck, folder):
    """Run a small deck with signoff's start-up settings, in its own folder."""
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                          text=True, env=environment)
