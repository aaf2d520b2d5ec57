"""ngspice runs in a folder of their own"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|no such|unknown (subckt|model)|simulation\(s\) aborted|singular matrix|timestep too small", re.I)


class NgspiceError(RuntimeError):
    pass


def execute(deck: str, folder: Path, timeout_s: float = 120.0, name: str = "deck.sp") -> str:
    """Run one deck in batch mode in folder; return what ngspice printed, or raise on any error"""
    binary = shutil.which("ngspice")
    if binary is None:
        raise NgspiceError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # one thread for every run, because two threads made parallel runs far slower
    try:
        kit_init = kit.spiceinit().read_text()
    except OSError as error:
        raise NgspiceError(f"cannot read the kit's .spiceinit at {kit.spiceinit()} ({error.strerror}); set PDK_ROOT") from error
    (folder / ".spiceinit").write_text(kit_init + "\nset num_threads=1\n")
    (folder / name).write_text(deck)

    # the kit named for .spiceinit
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([binary, "-b", name], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise NgspiceError(f"ngspice timed out after {timeout_s:g} s in {folder}") from error
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    check(output, result.returncode, folder)
    return output


def run(deck: str, folder: Path, timeout_s: float = 120.0, name: str = "deck.sp") -> dict:
    """Run one deck in batch mode and return its 'name = number' figures"""
    return parse(execute(deck, folder, timeout_s, name), 0, folder)


def check(output: str, returncode: int = 0, folder: Path | str = "") -> None:
    for line in output.splitlines():
        if ERROR.search(line):
            raise NgspiceError(f"ngspice error in {folder}: {line.strip()}")
    if returncode != 0:
        raise NgspiceError(f"ngspice exited {returncode} in {folder}")


def parse(output: str, returncode: int = 0, folder: Path | str = "") -> dict:
    check(output, returncode, folder)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise NgspiceError(f"ngspice printed no figure in {folder}")
    return figures


def corner_lib(process: str) -> str:
    if process not in kit.MOS_HV_SECTIONS:
        raise ValueError(f"unknown process corner '{process}'; allowed: {', '.join(kit.MOS_HV_SECTIONS)}")
    return f".lib {kit.MOS_HV_LIB} {kit.MOS_HV_SECTIONS[process]}"
