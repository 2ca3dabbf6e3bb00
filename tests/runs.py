"""The sizing's and the characterisation's simulation results, kept in tests/cases/ for tests.

    python -m tests.runs sizing characterise     rerun both and write their cases (make cases)
"""

import argparse
import contextvars
import hashlib
import inspect
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import astuple, fields, is_dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from camref import characterise, ngspice, sizing
from camref.blocks.current_reference import CurrentReference
from camref.kit import KitError, pdk_root
from camref.search import Code
from camref.sizing import Group, Sizes, choose
from camref.weak_inversion import Device, DiodeFit, Mismatch, StripMismatch

CASES = Path(__file__).resolve().parent / "cases"
COMMAND = "python -m tests.runs"
CLASSES = {kind.__name__: kind for kind in (Code, Device, DiodeFit, Group, Mismatch, Sizes,
                                            StripMismatch)}

# the functions that run ngspice, swapped where size() calls them
SIZING_RUNS = ("fit", "mismatch", "measure_kit", "trim_bank", "reference_currents",
               "reference_mismatch", "block_windows")
CHARACTERISE_RUNS = ("point_run", "mismatch_run")


class StaleCases(LookupError):
    """A run that the stored cases do not hold."""


def path(study):
    return CASES / f"{study}_runs.json"


# JSON with tuples, keys and dataclasses

def encode(value):
    if isinstance(value, (bool, str, type(None))):
        return value
    if isinstance(value, (int, float, np.generic)):
        return value.item() if isinstance(value, np.generic) else value
    if is_dataclass(value):
        return {"class": type(value).__name__,
                "fields": [encode(getattr(value, field.name)) for field in fields(value)]}
    if isinstance(value, tuple):
        return {"tuple": [encode(item) for item in value]}
    if isinstance(value, list):
        return [encode(item) for item in value]
    if isinstance(value, dict):
        return {"items": [[encode(key), encode(item)] for key, item in value.items()]}
    raise TypeError(f"cannot store a {type(value).__name__}")


def decode(value):
    if isinstance(value, list):
        return [decode(item) for item in value]
    if not isinstance(value, dict):
        return value
    if "class" in value:
        return CLASSES[value["class"]](*(decode(item) for item in value["fields"]))
    if "tuple" in value:
        return tuple(decode(item) for item in value["tuple"])
    return {decode(key): decode(item) for key, item in value["items"]}


def close(stored, fresh, within=1e-6):
    """Equal, with every float within `within` of its fresh value."""
    if is_dataclass(fresh):
        return type(stored) is type(fresh) and close(astuple(stored), astuple(fresh), within)
    if isinstance(fresh, float):
        return isinstance(stored, float) and math.isclose(stored, fresh, rel_tol=within)
    if isinstance(fresh, (list, tuple)):
        return (len(stored) == len(fresh)
                and all(close(a, b, within) for a, b in zip(stored, fresh)))
    if isinstance(fresh, dict):
        return (stored.keys() == fresh.keys()
                and all(close(stored[key], fresh[key], within) for key in fresh))
    return stored == fresh


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def arguments(function, args, keywords):
    """The arguments that choose a run's result: all but its folder and its job count. The
    characterisation's reference is taken by the netlist that it simulates."""
    bound = inspect.signature(function).bind(*args, **keywords)
    bound.apply_defaults()
    chosen = {name: value for name, value in bound.arguments.items()
              if name not in ("folder", "jobs")}
    if "reference" in chosen:
        reference = chosen.pop("reference")
        chosen["netlist"] = digest(chosen["netlist"] or reference.netlist())
    return json.dumps(encode(chosen), sort_keys=True)


# model headers

# .include "file", .inc file and .lib file section; a .lib with one word opens a section
_REFERENCE = re.compile(r'^[ \t]*\.(include|inc|lib)[ \t]+"?([^"\s]+)"?(?:[ \t]+(\S+))?',
                        re.IGNORECASE | re.MULTILINE)


def _section(text, name, where):
    match = re.search(rf"^[ \t]*\.lib[ \t]+{re.escape(name)}[ \t]*$(.*?)^[ \t]*\.endl\b",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"no section {name} in {where}")
    return match.group(1)


def _named(text, folder):
    """[(file, section or None)] that the lines of `text` name, relative to `folder`."""
    named = []
    for keyword, target, section in _REFERENCE.findall(text):
        if keyword.lower() != "lib":
            section = ""
        elif not section:
            continue
        named.append((os.path.normpath(Path(folder) / target), section or None))
    return named


@lru_cache(maxsize=None)
def _kit_file(name, section):
    """(digest, [(file, section)] that it names) of one kit file, or of one section of it."""
    path = Path(name)
    if not path.is_file():
        raise KitError(f"missing kit file {path}")
    text = path.read_text(errors="replace")
    if section is not None:
        text = _section(text, section, path)
    return digest(text), _named(text, path.parent)


def _portable(text, root):
    return text.replace(str(root), "$PDK_ROOT")


def header_digest(text):
    """Digest of a model header and of every kit file that it names, directly or through other
    kit files, with the kit's path written as $PDK_ROOT."""
    root = pdk_root()
    parts = [_portable(text, root)]
    pending = _named(text, Path.cwd())
    seen = set()
    while pending:
        item = pending.pop()
        if item in seen:
            continue
        seen.add(item)
        content, named = _kit_file(*item)
        parts.append(f"{_portable(item[0], root)} {item[1]} {content}")
        pending.extend(named)
    return digest("\n".join(sorted(parts)))


def header_call(function, args, keywords):
    bound = inspect.signature(function).bind(*args, **keywords)
    bound.apply_defaults()
    return json.dumps(dict(bound.arguments), sort_keys=True)


# each run's model headers, carried into the worker threads that it starts
_ACTIVE = contextvars.ContextVar("active runs", default=())


@contextmanager
def noting_headers():
    """ngspice.header noting each header that it gives, with its digest, in the active runs."""
    original = ngspice.header
    submit = ThreadPoolExecutor.submit

    def noted(*args, **keywords):
        text = original(*args, **keywords)
        if _ACTIVE.get():
            call, found = header_call(original, args, keywords), header_digest(text)
            for headers in _ACTIVE.get():
                headers[call] = found
        return text

    # a worker thread starts with an empty context, so each task takes its caller's along
    def carried(self, function, /, *args, **keywords):
        return submit(self, contextvars.copy_context().run, function, *args, **keywords)

    ngspice.header = noted
    ThreadPoolExecutor.submit = carried
    try:
        yield
    finally:
        ngspice.header = original
        ThreadPoolExecutor.submit = submit


@contextmanager
def bounded_ngspice(count):
    """At most `count` ngspice processes at once, whatever the pools around them."""
    slots = threading.BoundedSemaphore(max(1, count))
    run, session = ngspice.run, ngspice.Session

    def bounded_run(*args, **keywords):
        with slots:
            return run(*args, **keywords)

    class BoundedSession(session):
        def __init__(self, *args, **keywords):
            slots.acquire()
            self.held = True
            try:
                super().__init__(*args, **keywords)
            except BaseException:
                self.release()
                raise

        def release(self):
            if self.held:
                self.held = False
                slots.release()

        def close(self):
            try:
                super().close()
            finally:
                self.release()

    ngspice.run, ngspice.Session = bounded_run, BoundedSession
    try:
        yield
    finally:
        ngspice.run, ngspice.Session = run, session


class Watched(dict):
    """A result dict that notes the keys read from it."""

    def __init__(self, *args):
        super().__init__(*args)
        self.read = set()

    def __getitem__(self, key):
        self.read.add(key)
        return super().__getitem__(key)


@contextmanager
def recording(module, names):
    """Run `names` of `module` as they are, and collect each call's arguments and result."""
    runs = []
    originals = {name: getattr(module, name) for name in names}

    def recorder(name, function):
        def run(*args, **keywords):
            headers = {}
            token = _ACTIVE.set(_ACTIVE.get() + (headers,))
            try:
                result = function(*args, **keywords)
            finally:
                _ACTIVE.reset(token)
            if not headers:
                raise KitError(f"the {name} run took no model header")
            key = arguments(function, args, keywords)
            # only the kit figures are read key by key, so only they are cut to what was read
            if name == "measure_kit":
                result = Watched(result)
                runs.append((name, key, headers, result))
            else:
                runs.append((name, key, headers, encode(result)))
            return result
        return run

    for name, function in originals.items():
        setattr(module, name, recorder(name, function))
    try:
        with noting_headers():
            yield runs
    finally:
        for name, function in originals.items():
            setattr(module, name, function)


@contextmanager
def replaying(module, study, names):
    """`names` of `module` answered from the stored cases of `study`, and never run."""
    stored = load(study)
    originals = {name: getattr(module, name) for name in names}

    def replayer(name, function):
        def run(*args, **keywords):
            key = (name, arguments(function, args, keywords))
            if key not in stored:
                raise StaleCases(f"{path(study)} holds no {name} run with these arguments; "
                                 f"run `{COMMAND} {study}`")
            return decode(stored[key])
        return run

    for name, function in originals.items():
        setattr(module, name, replayer(name, function))
    try:
        yield
    finally:
        for name, function in originals.items():
            setattr(module, name, function)


def load(study):
    """{(run name, arguments): encoded result} of one study's stored cases. A run whose model
    headers differ from those that ngspice.header gives now is refused."""
    data = json.loads(path(study).read_text())
    current = {}
    stored = {}
    for run in data["runs"]:
        if not run.get("headers"):
            raise StaleCases(f"{path(study)} holds a {run['run']} run without its model headers; "
                             f"run `{COMMAND} {study}`")
        for call, made in run["headers"]:
            if call not in current:
                current[call] = header_digest(ngspice.header(**json.loads(call)))
            if current[call] != made:
                point = ", ".join(f"{name} {value}" for name, value in json.loads(call).items())
                raise StaleCases(f"{path(study)} holds a {run['run']} run made with another model "
                                 f"header at {point}; run `{COMMAND} {study}`")
        stored[(run["run"], run["arguments"])] = run["result"]
    return stored


def stored_runs(study, name):
    """[(arguments, result)] of one kind of run, decoded."""
    return [(decode(json.loads(key)), decode(result))
            for (kind, key), result in load(study).items() if kind == name]


def write(study, runs):
    lines = []
    for name, key, headers, result in sorted(runs, key=lambda run: run[:2]):
        if isinstance(result, Watched):
            result = encode({item: result[item] for item in sorted(result.read, key=repr)})
        lines.append(json.dumps({"run": name, "arguments": key,
                                 "headers": sorted([call, made] for call, made in headers.items()),
                                 "result": result}))
    note = f"Generated by `{COMMAND} {study}` (make cases); do not edit."
    CASES.mkdir(exist_ok=True)
    path(study).write_text(f'{{"generated": {json.dumps(note)},\n"runs": [\n'
                           + ",\n".join(lines) + "\n]}\n")


# replayed for the tests

def sized(folder):
    """The sizing on the stored runs: Sizes with its figures."""
    with replaying(choose, "sizing", SIZING_RUNS):
        return sizing.size(folder)


def characterised(folder, netlist=None):
    """The characterisation on the stored runs, of the schematic or of an extracted `netlist`."""
    with replaying(characterise, "characterise", CHARACTERISE_RUNS):
        return characterise.characterise(folder, netlist=netlist)


# the replay with a patched copy of the package

PACKAGE = Path(__file__).resolve().parents[1] / "camref"


def patched_copy(patch, folder):
    """A copy of the camref package under `folder` with `patch` applied."""
    folder = Path(folder)
    shutil.copytree(PACKAGE, folder / "camref", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(patch)], cwd=folder, check=True, capture_output=True)
    return folder


def replay_in(copy, replay, folder, timeout=600):
    """Run `replay` of this module (sized or characterised) in a Python that imports camref
    from `copy`; returns the finished process."""
    script = (f"import sys\n"
              f"sys.path[:0] = [{str(copy)!r}, {str(Path(__file__).parent)!r}]\n"
              f"from camref import ngspice\n"
              f"assert ngspice.__file__.startswith({str(copy)!r}), ngspice.__file__\n"
              f"import runs\n"
              f"runs.{replay}(runs.Path({str(folder)!r}))\n")
    return subprocess.run([sys.executable, "-c", script], cwd=PACKAGE.parent, capture_output=True,
                          text=True, timeout=timeout)


# rerun and store

def rerun_sizing(folder, jobs):
    with recording(choose, SIZING_RUNS) as runs:
        sizes = sizing.size(folder / "sizing", jobs=jobs)
        # the document and the sizes file read the kit figures too
        sizing.document(sizes)
        sizing.sizes_toml(sizes)
    write("sizing", runs)
    return (sizing.sizes_toml(sizes) == sizing.SIZES.read_text()
            and sizing.document(sizes) == sizing.DOCUMENT.read_text())


def rerun_characterise(folder, jobs):
    if not characterise.EXTRACTED.is_file():
        raise FileNotFoundError(f"no extracted netlist at {characterise.EXTRACTED}; "
                                f"run {characterise.EXTRACT}")
    netlist = characterise.EXTRACTED.read_text()
    with recording(characterise, CHARACTERISE_RUNS) as runs:
        results = characterise.characterise(folder / "characterise", jobs=jobs)
        extracted = characterise.characterise(folder / "characterise" / "extracted", jobs=jobs,
                                              netlist=netlist)
    write("characterise", runs)
    line = characterise.strip_line(folder=folder / "characterise" / "strip")
    reference = CurrentReference.from_sizes()
    return (characterise.document(results, reference, line, extracted)
            == characterise.DOCUMENT.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("studies", nargs="+", choices=("sizing", "characterise"))
    parser.add_argument("--out", type=Path, default=Path("build/cases"))
    parser.add_argument("--jobs", type=int, default=5, help="ngspice processes at once")
    options = parser.parse_args(argv)
    rerun = {"sizing": rerun_sizing, "characterise": rerun_characterise}
    status = 0
    for study in options.studies:
        with bounded_ngspice(options.jobs):
            same = rerun[study](options.out, options.jobs)
        print(f"wrote {path(study)}")
        # the cases come from the design as it is now; a committed document made earlier
        # fails its test until its own target writes it again
        if not same:
            print(f"{study}: the document from this run differs from the committed one",
                  file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
