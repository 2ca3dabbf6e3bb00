import pytest

from camref import codes
from camref.search import Code


# tests/test_search_sweep.py compares the committed codes with the search at tt 27 C


def test_committed_file_loads_within_the_block_range():
    loaded = codes.load(codes.PATH, 8)
    assert sorted(loaded) == [0.5, 1.2]
    assert all(isinstance(code, Code) for code in loaded.values())


def test_committed_file_holds_every_target():
    loaded = codes.load(codes.PATH, 8, targets=codes.TARGETS)
    assert list(loaded) == list(codes.TARGETS) and len(loaded) == 71
    assert loaded[0.5] == codes.load(codes.PATH, 8)[0.5]


def entry(target, coarse, medium, fine):
    return f"[[code]]\ntarget = {target}\ncoarse = {coarse}\nmedium = {medium}\nfine = {fine}\n"


@pytest.mark.parametrize("content, says", [
    (None, "no codes file"),
    ("", "no \\[\\[code\\]\\]"),
    ("[[code]\ntarget = 0.5\n", "cannot read"),
    (entry(0.5, 0, 4, 45) + "[[code]]\ntarget = 1.2\ncoarse = 1\n", "incomplete"),
    (entry(0.5, 0, 4, 45) + entry(1.2, 1, 5, 256), "outside the block's code range"),
    (entry(0.5, 0, 4, 45) + entry(1.2, 4, 5, 118), "outside the block's code range"),
    (entry(0.5, 0, 4, 45) + entry(1.2, 1, 5.5, 118), "whole numbers"),
    (entry(0.5, 0, 4, 45), "no code for 1.2 V"),
    (entry(0.5, 0, 4, 45) + entry(1.2, 1, 3, 130) + entry(0.5, 0, 4, 46), "0.5 V has two entries"),
    (entry(0.5, 0, 4, 45) + entry(1.2, 1, 3, 130) + entry(0.505, 0, 4, 46),
     "0.505 V is not one of the search's targets"),
])
def test_bad_codes_file_fails(tmp_path, content, says):
    path = tmp_path / "codes.toml"
    if content is not None:
        path.write_text(content)
    with pytest.raises(codes.CodesError, match=says):
        codes.load(path, 8)


def test_highest_code_of_the_range_loads(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text(entry(0.5, 0, 0, 0) + entry(1.2, 3, 5, 255))
    assert codes.load(path, 8)[1.2] == Code(3, 5, 255)


def test_every_target_must_be_in_the_codes_file(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text("[[code]]\ntarget = 0.5\ncoarse = 0\nmedium = 4\nfine = 60\n"
                    "[[code]]\ntarget = 1.2\ncoarse = 1\nmedium = 3\nfine = 130\n")
    with pytest.raises(codes.CodesError, match="no code for 0.51 V, 0.52 V, 0.53 V, 0.54 V, "
                                               "0.55 V and 64 more targets"):
        codes.load(path, 8, targets=codes.TARGETS)
