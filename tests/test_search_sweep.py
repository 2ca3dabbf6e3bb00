import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from camref import codes, studies


@pytest.mark.slow
def test_search_within_a_tenth_of_a_millivolt_of_the_sweep(tmp_path):
    # the schematic at the cross-check's three points, one ngspice process each and never
    # more processes than cores
    workers = min(len(studies.CROSS_CHECK_POINTS), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(lambda point: studies.search_against_sweep(*point, tmp_path),
                              studies.CROSS_CHECK_POINTS))
    misses = {point: misses for point, (misses, _, _) in zip(studies.CROSS_CHECK_POINTS, found)}
    assert misses == {point: {} for point in studies.CROSS_CHECK_POINTS}

    # the committed codes are the search's own at tt 27 C on the schematic, the same deck as
    # codes.pick(), so they are compared here rather than in a search of their own
    typical = studies.CROSS_CHECK_POINTS.index((codes.CORNER, codes.TEMPERATURE, "nominal"))
    picked = found[typical][2]
    assert codes.text({target: picked[target] for target in codes.TARGETS}) == codes.PATH.read_text()
