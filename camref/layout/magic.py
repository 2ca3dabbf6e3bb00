"""Batch Magic with the kit's start-up file."""

import re
import shutil
import subprocess

from ..kit import magicrc
from .tcl import magic_box

DONE = "camref: script done"

# Magic reports a bad command and goes on, so its log is read for these
FAILURES = re.compile(r"Unrecognized|cannot be parsed|Unknown|[Ee]rror|not a valid|Usage:|"
                      r"invalid command|No such file or directory: .*\.tcl")


class MagicError(RuntimeError):
    pass


def run_magic(script, folder, timeout=600):
    """Run one Tcl script in `folder` with no display; return what Magic printed."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    rcfile = magicrc()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.tcl"
    path.write_text(script + f'puts "{DONE}"\nquit -noprompt\n')
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), path.name],
            cwd=folder, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"magic did not finish {path} within {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / "magic.log").write_text(log)

    if result.returncode != 0:
        raise MagicError(f"magic exited {result.returncode} on {path}; see {folder / 'magic.log'}")
    script_log = result.stdout.split(f'Loading "{path.name}" from command line.', 1)[-1]
    script_log += result.stderr
    failure = FAILURES.search(script_log)
    if failure:
        line = script_log[:failure.end()].rsplit("\n", 1)[-1] + script_log[failure.end():].split("\n", 1)[0]
        raise MagicError(f"magic reported '{line.strip()}' on {path}")
    if DONE not in script_log:
        raise MagicError(f"magic stopped before the end of {path}; see {folder / 'magic.log'}")
    return script_log


def draw_cell(name, script, layout, folder):
    """Run a cell's script in a fresh `folder` and return the .mag and .gds that Magic wrote,
    refused where Magic's cell box is not the drawn layout's."""
    shutil.rmtree(folder, ignore_errors=True)
    log = run_magic(script, folder)
    drawn = re.search(r"camref-bbox (-?\d+ -?\d+ -?\d+ -?\d+)", log)
    if not drawn or drawn.group(1) != magic_box(layout.bbox()):
        raise MagicError(f"{name}: Magic's cell box {drawn and drawn.group(1)} is not the "
                         f"drawn {magic_box(layout.bbox())}")
    views = [folder / f"{name}.{kind}" for kind in ("mag", "gds")]
    for view in views:
        if not view.is_file():
            raise MagicError(f"magic wrote no {view}")
    return views
