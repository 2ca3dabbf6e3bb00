import json
import subprocess
from pathlib import Path

from camref.cells import FAMILIES, library
from camref.cells.ring import check_gds

README = Path(__file__).resolve().parents[1] / "README.md"
SECTION = "## Primitives at any size"
COMMAND = "python -m camref.cells "


def section():
    text = README.read_text()
    start = text.index(SECTION)
    return text[start:text.index("\n## ", start)]


def commands():
    """Every command line of the section, each once, in order; an error line has no --out."""
    found = []
    for line in section().splitlines():
        if line.startswith("    " + COMMAND) and " --out " in line and line.strip() not in found:
            found.append(line.strip())
    return found


def python_example():
    """The indented block that starts with an import from camref.cells."""
    lines = section().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("    from camref.cells"))
    block = []
    for line in lines[start:]:
        if line and not line.startswith("    "):
            break
        block.append(line[4:])
    return "\n".join(block).strip() + "\n"


def signoff_configuration(names):
    cells = ", ".join(f'"{name}"' for name in names)
    return (f'name = "readme_cells"\nkind = "analog"\nkit = "sky130"\n\n'
            f'[library]\ncells = [{cells}]\nlayout = "cells/{{cell}}.gds"\n'
            f'schematic = "cells/{{cell}}.spice"\n')


def test_readme_has_one_example_a_family():
    assert sorted({command.split()[3] for command in commands()}) == sorted(FAMILIES)
    assert "make(" in python_example() and "write(" in python_example()


def test_readme_examples_pass_drc_and_lvs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    names = []
    for command in commands():
        assert library.main(command.removeprefix(COMMAND).split()) == 0, command
        names.append(capsys.readouterr().out.splitlines()[-1])
    assert len(set(names)) == len(names)
    for name in names:
        assert all((tmp_path / "cells" / f"{name}.{suffix}").is_file() for suffix in ("spice", "tcl", "gds"))

    # the Python example writes the mirror of the command line once more, file for file
    mirror = next(name for name in names if name.startswith("mirror_"))
    before = {suffix: (tmp_path / "cells" / f"{mirror}.{suffix}").read_text() for suffix in ("spice", "tcl")}
    exec(python_example(), {})
    assert {suffix: (tmp_path / "cells" / f"{mirror}.{suffix}").read_text() for suffix in before} == before

    (tmp_path / "readme_cells.toml").write_text(signoff_configuration(names))
    result = subprocess.run(["signoff", "run", "readme_cells.toml", "--only", "drc,lvs"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=900)
    lines = result.stdout.strip().splitlines()
    assert lines and lines[-1].startswith("SIGNOFF "), result.stdout[-3000:]
    report = json.loads((tmp_path / "build" / "signoff" / "readme_cells" / "report.json").read_text())
    items = {check: {item["name"]: (item["status"], item["text"]) for item in report["checks"][check]["items"]}
             for check in ("drc", "lvs")}
    assert {name: items["drc"].get(name, ("missing",))[0] for name in names} == dict.fromkeys(names, "pass")

    # signoff's lvs refuses a schematic without a device, so a lone ring gets its own check
    rings = {name: command for name, command in zip(names, commands()) if command.split()[3] == "ring"}
    assert rings
    for name, command in rings.items():
        assert items["lvs"].get(name) == ("fail", "the schematic holds no device")
        family, _, sizes = library.parse(command.removeprefix(COMMAND).split())
        assert check_gds(library.primitive(family, **sizes), tmp_path / "cells" / f"{name}.gds") is None
    others = [name for name in names if name not in rings]
    assert {name: items["lvs"].get(name, ("missing",))[0] for name in others} == dict.fromkeys(others, "pass")
