"""ngspice 45 runs against the kit's combined model library, batch or in pipe mode."""

import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from .kit import KitError, check_kit, pdk_root

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-20, 27, 85)

PREFIX = "camref_"
_VALUE = re.compile(rf"^{PREFIX}(\w+) = (\S+)$")
# a singular matrix in the first Newton pass, or a failed gmin stepping, is only a warning:
# ngspice steps on, and the analysis fails only when it gives up
_FAILURE = re.compile(r"^(Error|Fatal|ERROR)|[Ee]rror:|simulation\(s\) aborted|"
                      r"[Tt]imestep too small|iteration limit reached|"
                      r"could not find a valid modelname")
_END = "camref-end"


class NgspiceError(RuntimeError):
    pass


def library(kit="sky130A"):
    check_kit(kit)
    path = pdk_root() / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"missing model library {path}")
    return path


RESISTORS = ("nominal", "low", "high")


def header(corner, temperature, kit="sky130A", mismatch=False, seed=1, resistor="nominal"):
    """Model section, temperature and options for one corner point.

    The seed goes into the deck as an option, because ngspice draws the kit's AGAUSS
    parameters while it parses and ignores rndseed from .spiceinit there. The kit pairs a
    resistor corner only with tt transistors, so a low or high resistor is a section of our
    own that includes the kit's files, with the capacitors at the same corner as the resistor.
    """
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}; the kit's sections are {', '.join(CORNERS)}")
    if resistor not in RESISTORS:
        raise KitError(f"unknown resistor corner {resistor!r}; use {', '.join(RESISTORS)}")
    options = (f".temp {temperature}\n"
               f".option seed={int(seed)} gmin=1e-15 reltol=1e-5 abstol=1e-16\n")
    if resistor == "nominal":
        section = f"{corner}_mm" if mismatch else corner
        return f".lib {library(kit)} {section}\n" + options
    root = library(kit).parent
    lines = [f".param MC_MM_SWITCH={int(bool(mismatch))}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = ([f"continuous/parameters_fet_{corner}.spice", f"continuous/parameters_res_{resistor}.spice",
              f"continuous/parameters_cap_{resistor}.spice"]
             + [f"continuous/models_{name}.spice"
                for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
             + [f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice",
                f"rescap/res_{resistor}__cap_{resistor}.spice",
                f"rescap/res_{resistor}__cap_{resistor}__lin.spice"])
    for name in files:
        if not (root / name).is_file():
            raise KitError(f"missing kit file {root / name}")
        lines.append(f".include {root / name}")
    return "\n".join(lines) + "\n" + options


def spiceinit(seed=1):
    return ("set ngbehavior=hsa\n"
            "set num_threads=1\n"
            "set skywaterpdk\n"
            "set noaskquit\n"
            "set numdgt=10\n"
            f"set rndseed={int(seed)}\n")


def emit(name, expression):
    """Control lines that print `expression` as a value named `name`."""
    return f"let {PREFIX}{name} = {expression}\nprint {PREFIX}{name}\n"


def parse(lines):
    """Values printed by emit(); raise on ngspice's failures and on a garbled value line."""
    values = {}
    for line in lines:
        line = line.strip()
        if _FAILURE.search(line):
            raise NgspiceError(f"ngspice failed: {line}")
        if not line.startswith(PREFIX):
            continue
        match = _VALUE.match(line)
        if not match:
            raise NgspiceError(f"cannot parse ngspice line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NgspiceError(f"cannot parse ngspice line {line!r}") from None
        if not math.isfinite(value):
            raise NgspiceError(f"ngspice printed a non-finite value: {line!r}")
        values.setdefault(match.group(1), []).append(value)
    return values


def _prepare(folder, seed):
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(seed))
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    return folder, environment


def run(deck, folder, seed=1, timeout=900):
    """One batch run of a whole deck in its own folder; returns {name: [values]}."""
    folder, environment = _prepare(folder, seed)
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout,
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise NgspiceError(f"ngspice did not finish {folder / 'deck.sp'} in {timeout} s") from error
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    values = parse(output.splitlines())
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited {result.returncode} on {folder / 'deck.sp'}")
    return values


class Session:
    """One ngspice process in pipe mode that keeps the kit loaded between commands."""

    def __init__(self, deck, folder, seed=1, timeout=900):
        folder, environment = _prepare(folder, seed)
        (folder / "deck.sp").write_text(deck)
        self.folder = folder
        self.timeout = timeout
        self.count = 0
        self.lines = []
        self._log = open(folder / "ngspice.out", "w")
        self._process = subprocess.Popen(
            ["ngspice", "-p", "deck.sp"], cwd=folder, env=environment, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1,
        )

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def command(self, text):
        """Send control lines, wait for them to finish, and return what they printed."""
        self.count += 1
        marker = f"{_END} {self.count}"
        lines = []
        found = []
        finished = threading.Event()

        def read():
            for line in self._process.stdout:
                self._log.write(line)
                if line.strip() == marker:
                    found.append(marker)
                    break
                lines.append(line)
            finished.set()

        try:
            self._process.stdin.write(text.rstrip("\n") + f"\necho {marker}\n")
            self._process.stdin.flush()
        except BrokenPipeError:
            raise NgspiceError(f"ngspice in {self.folder} has exited") from None
        reader = threading.Thread(target=read, daemon=True)
        reader.start()
        if not finished.wait(self.timeout):
            self._process.kill()
            raise NgspiceError(f"ngspice in {self.folder} gave no answer in {self.timeout} s")
        reader.join()
        self.lines = lines
        values = parse(lines)
        if not found:
            raise NgspiceError(f"ngspice in {self.folder} exited before answering")
        return values

    def close(self):
        if self._process.poll() is None:
            try:
                self._process.stdin.write("quit\n")
                self._process.stdin.close()
                self._process.wait(60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self._process.kill()
        self._log.close()
