import pytest

from camref import cells


@pytest.fixture(params=cells.CELLS, ids=lambda cell: cell.name)
def cell(request):
    return request.param
