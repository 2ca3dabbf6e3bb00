"""The sizing's and the characterisation's simulation results, kept in tests/cases/ for tests.

    python -m tests.runs sizing characterise     rerun both and write their cases (make cases)
"""

import argparse
import hashlib
import inspect
import json
import math
import sys
from contextlib import contextmanager
from dataclasses import astuple, fields, is_dataclass
from pathlib import Path

import numpy as np

from camref import characterise, sizing
from camref.blocks.current_reference import CurrentReference
from camref.search import Code
from camref.sizing import Group, Sizes
from camref.weak_inversion import Device, DiodeFit, Mismatch, StripMismatch

CASES = Path(__file__).resolve().parent / "cases"
COMMAND = "python -m tests.runs"
CLASSES = {kind.__name__: kind for kind in (Code, Device, DiodeFit, Group, Mismatch, Sizes,
                                            StripMismatch)}

# the functions that run ngspice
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
            result = function(*args, **keywords)
            key = arguments(function, args, keywords)
            # only the kit figures are read key by key, so only they are cut to what was read
            if name == "measure_kit":
                result = Watched(result)
                runs.append((name, key, result))
            else:
                runs.append((name, key, encode(result)))
            return result
        return run

    for name, function in originals.items():
        setattr(module, name, recorder(name, function))
    try:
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
    """{(run name, arguments): encoded result} of one study's stored cases."""
    data = json.loads(path(study).read_text())
    return {(run["run"], run["arguments"]): run["result"] for run in data["runs"]}


def stored_runs(study, name):
    """[(arguments, result)] of one kind of run, decoded."""
    return [(decode(json.loads(key)), decode(result))
            for (kind, key), result in load(study).items() if kind == name]


def write(study, runs):
    lines = []
    for name, key, result in sorted(runs, key=lambda run: run[:2]):
        if isinstance(result, Watched):
            result = encode({item: result[item] for item in sorted(result.read, key=repr)})
        lines.append(json.dumps({"run": name, "arguments": key, "result": result}))
    note = f"Generated by `{COMMAND} {study}` (make cases); do not edit."
    CASES.mkdir(exist_ok=True)
    path(study).write_text(f'{{"generated": {json.dumps(note)},\n"runs": [\n'
                           + ",\n".join(lines) + "\n]}\n")


# replayed for the tests

def sized(folder):
    """The sizing on the stored runs: Sizes with its figures."""
    with replaying(sizing, "sizing", SIZING_RUNS):
        return sizing.size(folder)


def characterised(folder, netlist=None):
    """The characterisation on the stored runs, of the schematic or of an extracted `netlist`."""
    with replaying(characterise, "characterise", CHARACTERISE_RUNS):
        return characterise.characterise(folder, netlist=netlist)


# rerun and store

def rerun_sizing(folder, jobs):
    with recording(sizing, SIZING_RUNS) as runs:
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
    parser.add_argument("--jobs", type=int, default=5)
    options = parser.parse_args(argv)
    rerun = {"sizing": rerun_sizing, "characterise": rerun_characterise}
    status = 0
    for study in options.studies:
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
