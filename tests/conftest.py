from pathlib import Path

import pytest

from camref import cells
from camref.build import built_from_this_source
from camref.build import main as build

MADE = Path(__file__).resolve().parents[1] / "build"


@pytest.fixture(params=cells.CELLS, ids=lambda cell: cell.name)
def cell(request):
    return request.param


@pytest.fixture(scope="session")
def built_library(tmp_path_factory):
    """Every netlist and layout, built once for the layout tests."""
    # `make build` has built them already where its stamp matches the code; the tests only
    # read that folder
    if built_from_this_source(MADE):
        return MADE
    out = tmp_path_factory.mktemp("library_build")
    assert build(["--out", str(out), "--jobs", "2"]) == 0
    return out
