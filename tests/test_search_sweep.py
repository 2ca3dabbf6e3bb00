from concurrent.futures import ThreadPoolExecutor

import pytest

from camref import studies


@pytest.mark.slow
def test_search_within_a_tenth_of_a_millivolt_of_the_sweep(tmp_path):
    # the schematic at the cross-check's three points, one ngspice process each
    with ThreadPoolExecutor(max_workers=len(studies.CROSS_CHECK_POINTS)) as pool:
        found = list(pool.map(lambda point: studies.search_against_sweep(*point, tmp_path),
                              studies.CROSS_CHECK_POINTS))
    misses = {point: misses for point, (misses, _) in zip(studies.CROSS_CHECK_POINTS, found)}
    assert misses == {point: {} for point in studies.CROSS_CHECK_POINTS}
