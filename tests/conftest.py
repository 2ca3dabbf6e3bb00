import pytest

from camref import cells
from camref.build import main as build


@pytest.fixture(params=cells.CELLS, ids=lambda cell: cell.name)
def cell(request):
    return request.param


@pytest.fixture(scope="session")
def built_library(tmp_path_factory):
    """Every netlist and layout, built once for the layout tests."""
    out = tmp_path_factory.mktemp("library_build")
    assert build(["--out", str(out), "--jobs", "2"]) == 0
    return out
