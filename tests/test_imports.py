import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "camref"


class WalkError(RuntimeError):
    """An import that the walk cannot place."""


def modules(root):
    """{dotted name: file} of every module under the package folder `root`."""
    root = Path(root)
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = list(path.relative_to(root.parent).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    if not found:
        raise FileNotFoundError(f"no Python module under {root}")
    return found


def is_package(name, found):
    return found[name].name == "__init__.py"


def targets(name, node, found):
    """Dotted names that one import statement in module `name` reaches: each module named, or
    the module that a name is taken from."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    stem = node.module
    if node.level:
        base = name.split(".") if is_package(name, found) else name.split(".")[:-1]
        if node.level > len(base):
            raise WalkError(f"{found[name]}:{node.lineno}: relative import beyond the package")
        base = base[:len(base) - node.level + 1]
        stem = ".".join(base + ([node.module] if node.module else []))
    # a name after `from X import` is a module of X when there is one
    return [f"{stem}.{alias.name}" if f"{stem}.{alias.name}" in found else stem
            for alias in node.names]


def graph(root):
    """{module: set of modules it imports}, with imports inside functions and branches counted.

    Importing a.b.c also runs a/__init__.py and a/b/__init__.py, so those are edges too, except
    for packages that the importer itself lies in, which are running already.
    """
    found = modules(root)
    edges = {name: set() for name in found}
    for name, path in found.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        own = {".".join(name.split(".")[:end]) for end in range(1, name.count(".") + 2)}
        for node in ast.walk(tree):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            for target in targets(name, node, found):
                parts = target.split(".")
                for end in range(1, len(parts) + 1):
                    step = ".".join(parts[:end])
                    if step in found and step not in own:
                        edges[name].add(step)
    return edges


def circles(edges):
    """Each set of modules that import one another, round and round, as a sorted list of names."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for other in sorted(edges[node]):
            if other not in index:
                visit(other)
                low[node] = min(low[node], low[other])
            elif other in on_stack:
                low[node] = min(low[node], index[other])
        if low[node] == index[node]:
            group = []
            while True:
                other = stack.pop()
                on_stack.discard(other)
                group.append(other)
                if other == node:
                    break
            if len(group) > 1:
                found.append(sorted(group))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return sorted(found)


def path_round(group, edges):
    """One way round a circle, from its first module back to it."""
    members = set(group)
    start = group[0]
    before = {start: None}
    queue = [start]
    while queue:
        node = queue.pop(0)
        for other in sorted(edges[node] & members):
            if other == start:
                path = [node]
                while before[path[-1]] is not None:
                    path.append(before[path[-1]])
                return path[::-1] + [start]
            if other not in before:
                before[other] = node
                queue.append(other)
    raise WalkError(f"no way round {', '.join(group)}")


def one_way(root):
    """The import graph under `root`, failing on any circle with a way round it named."""
    edges = graph(root)
    found = [f"{' -> '.join(path_round(group, edges))} (one way round {', '.join(group)})"
             for group in circles(edges)]
    assert not found, "import circles: " + "; ".join(found)
    return edges


def test_camref_imports_run_one_way():
    one_way(PACKAGE)


def reached(edges, start):
    seen, pending = set(), [start]
    while pending:
        for other in edges[pending.pop()] - seen:
            seen.add(other)
            pending.append(other)
    return seen


def test_camref_layers_import_only_downwards():
    edges = one_way(PACKAGE)
    assert "camref.records" in edges["camref.cells"]
    assert "camref.sizing" in edges["camref.characterise"]

    # the size records below the cells, the sizing runs above the blocks and the search
    below_sizing = [name for name in edges if name.startswith(("camref.cells", "camref.blocks"))]
    below_sizing += ["camref.records", "camref.search", "camref.reference_bench"]
    for name in below_sizing:
        assert not {other for other in reached(edges, name) if other.startswith("camref.sizing")}, name
    assert not {other for other in reached(edges, "camref.records")
                if other.startswith(("camref.cells", "camref.blocks"))}

    # the shared drawing steps below both the transistor and the guard ring
    assert "camref.cells.drawing" in edges["camref.cells.guard_ring"]
    assert "camref.cells.drawing" in edges["camref.cells.transistor"]
    assert not reached(edges, "camref.cells.drawing") & {"camref.cells.guard_ring",
                                                         "camref.cells.transistor"}


# the walk on small packages of its own

def package(folder, files):
    root = Path(folder) / "pkg"
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_two_module_circle_fails(tmp_path):
    root = package(tmp_path, {"__init__.py": "", "a.py": "from . import b\n",
                              "b.py": "def late():\n    from .a import x\n"})
    assert circles(graph(root)) == [["pkg.a", "pkg.b"]]
    with pytest.raises(AssertionError, match=r"pkg\.a -> pkg\.b -> pkg\.a"):
        one_way(root)


def test_three_module_circle_fails(tmp_path):
    root = package(tmp_path, {"__init__.py": "", "a.py": "import pkg.b\n",
                              "b.py": "from .inner.c import y\n",
                              "inner/__init__.py": "", "inner/c.py": "from ..a import z\n"})
    assert circles(graph(root)) == [["pkg.a", "pkg.b", "pkg.inner.c"]]
    with pytest.raises(AssertionError, match=r"pkg\.a -> pkg\.b -> pkg\.inner\.c -> pkg\.a"):
        one_way(root)


def test_circle_through_a_package_init_fails(tmp_path):
    root = package(tmp_path, {"__init__.py": "", "low/__init__.py": "from .. import high\n",
                              "low/cell.py": "", "high.py": "from .low.cell import x\n"})
    assert circles(graph(root)) == [["pkg.high", "pkg.low"]]
    with pytest.raises(AssertionError, match=r"pkg\.high -> pkg\.low -> pkg\.high"):
        one_way(root)


def test_clean_package_passes(tmp_path):
    root = package(tmp_path, {"__init__.py": "from .b import x\n", "a.py": "import math\n",
                              "b.py": "from . import a\nfrom .a import math\n",
                              "sub/__init__.py": "from .c import y\n",
                              "sub/c.py": "from ..b import x\nfrom . import d\n", "sub/d.py": ""})
    edges = one_way(root)
    assert edges["pkg.sub.c"] == {"pkg.b", "pkg.sub.d"}
    assert edges["pkg.b"] == {"pkg.a"}


def test_failure_names_a_way_round_the_circle(tmp_path):
    root = package(tmp_path, {"__init__.py": "", "a.py": "from . import b\n",
                              "b.py": "from . import c\n", "c.py": "from . import a, b\n"})
    edges = graph(root)
    assert circles(edges) == [["pkg.a", "pkg.b", "pkg.c"]]
    assert path_round(["pkg.a", "pkg.b", "pkg.c"], edges) == ["pkg.a", "pkg.b", "pkg.c", "pkg.a"]


def test_file_that_does_not_parse_fails(tmp_path):
    root = package(tmp_path, {"__init__.py": "", "a.py": "from . import\n"})
    with pytest.raises(SyntaxError):
        graph(root)


def test_relative_import_beyond_the_package_fails(tmp_path):
    root = package(tmp_path, {"__init__.py": "", "a.py": "from ... import b\n"})
    with pytest.raises(WalkError, match="beyond the package"):
        graph(root)


def test_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        graph(tmp_path / "nothing")
