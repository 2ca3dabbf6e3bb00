import numpy as np
import pytest
from scipy import ndimage

from camref.geometry import Rect
from camref.layout.merge import MergeError, merged
from camref.layout.route import HOLE, SPACING, WIDTH

STEP = 5


def raster(rects, window):
    """The rectangles on a 5 nm raster over `window`, True for metal."""
    image = np.zeros(((window.x1 - window.x0) // STEP, (window.y1 - window.y0) // STEP), dtype=bool)
    for rect in rects:
        image[(rect.x0 - window.x0) // STEP:(rect.x1 - window.x0) // STEP,
              (rect.y0 - window.y0) // STEP:(rect.y1 - window.y0) // STEP] = True
    return image


def window_of(rects, margin):
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box.grown(margin)


def problems(rects, spacing, hole=0):
    """What a spacing check would find in one net's metal, worked out on a plain raster:
    pieces closer than `spacing` (corner to corner by distance), notches that no free square
    of side `spacing` reaches, and holes under `hole`."""
    window = window_of(rects, 3 * spacing)
    image = raster(rects, window)
    side = spacing // STEP
    found = []

    # every free pixel lies in a free square of side `spacing`
    def box_sums(image):
        sums = np.zeros((image.shape[0] + 1, image.shape[1] + 1), dtype=np.int64)
        sums[1:, 1:] = image.astype(np.int64).cumsum(0).cumsum(1)
        return sums

    sums = box_sums(~image)
    # fits[i, j]: the square with (i, j) as its lower left pixel is free
    fits = (sums[side:, side:] - sums[:-side, side:] - sums[side:, :-side]
            + sums[:-side, :-side]) == side * side
    corners = box_sums(np.pad(fits, side - 1))
    # a pixel is reached by a square whose corner lies up to side - 1 pixels below and left
    reached = (corners[side:, side:] - corners[:-side, side:] - corners[side:, :-side]
               + corners[:-side, :-side]) > 0
    if ((~image) & ~reached).any():
        found.append("notch")

    # pieces apart by at least the spacing, measured between pixel edges
    labels, count = ndimage.label(image)
    boxes = ndimage.find_objects(labels)
    # the nearest pixels of two pieces are on their edges
    pixels = [np.argwhere((labels == index + 1) & ~ndimage.binary_erosion(labels == index + 1))
              for index in range(count)]
    for first in range(count):
        for second in range(first + 1, count):
            a, b = pixels[first], pixels[second]
            dx = np.maximum(np.abs(a[:, None, 0] - b[None, :, 0]) - 1, 0) * STEP
            dy = np.maximum(np.abs(a[:, None, 1] - b[None, :, 1]) - 1, 0) * STEP
            if (dx * dx + dy * dy).min() < spacing * spacing:
                found.append(f"pieces {boxes[first]} and {boxes[second]}")

    if hole:
        holes, count = ndimage.label(~image)
        border = set(np.concatenate([holes[0], holes[-1], holes[:, 0], holes[:, -1]]).tolist())
        for index in range(1, count + 1):
            if index not in border and (holes == index).sum() * STEP * STEP < hole:
                found.append("hole")
    return found


def area(rects):
    window = window_of(rects, 0)
    return raster(rects, window).sum()


def covers(outer, inner):
    window = window_of(outer + inner, 0)
    return not (raster(inner, window) & ~raster(outer, window)).any()


WIRE = 300


def wires(gap, width=WIRE):
    """Two parallel runs of one net, `gap` apart."""
    return [Rect(0, 0, 3000, width), Rect(0, width + gap, 3000, 2 * width + gap)]


@pytest.mark.parametrize("layer", ["metal1", "metal2", "metal3"])
def test_a_gap_just_under_the_spacing_is_closed(layer):
    spacing = SPACING[layer]
    rects = wires(spacing - STEP, WIDTH[layer])
    assert problems(rects, spacing)
    out = merged(rects, spacing, WIDTH[layer])
    assert covers(out, rects)
    assert not problems(out, spacing)
    assert area(out) == area([Rect(0, 0, 3000, 2 * WIDTH[layer] + spacing - STEP)])


@pytest.mark.parametrize("layer", ["metal1", "metal2", "metal3"])
def test_a_gap_at_the_spacing_is_left_alone(layer):
    spacing = SPACING[layer]
    rects = wires(spacing, WIDTH[layer])
    assert not problems(rects, spacing)
    assert sorted(merged(rects, spacing, WIDTH[layer]), key=lambda rect: rect.y0) == rects


def test_via_pads_on_a_run_leave_no_notch():
    # two via pads 380 nm wide on a 300 nm run, 120 nm apart: their overhangs leave a notch
    rects = [Rect(0, 0, 4000, 300), Rect(1000, -40, 1380, 340), Rect(1500, -40, 1880, 340)]
    assert problems(rects, 300) == ["notch"]
    out = merged(rects, 300, 300)
    assert covers(out, rects)
    assert not problems(out, 300)
    # the notch and nothing else is painted over
    assert area(out) == area(rects) + 2 * (120 // STEP) * (40 // STEP)


def test_pads_that_overhang_far_apart_are_left_alone():
    rects = [Rect(0, 0, 4000, 300), Rect(1000, -40, 1380, 340), Rect(1680, -40, 2060, 340)]
    assert not problems(rects, 300)
    assert area(merged(rects, 300, 300)) == area(rects)


@pytest.mark.parametrize("offset, bridged", [(210, True), (215, False)])
def test_corners_just_inside_and_past_the_spacing(offset, bridged):
    # corner to corner: 210 nm each way is 297 nm apart, 215 nm is 304 nm
    rects = [Rect(0, 0, 490, 490), Rect(490 + offset, 490 + offset, 980 + offset, 980 + offset)]
    assert bool(problems(rects, 300)) == bridged
    out = merged(rects, 300, 300)
    assert covers(out, rects)
    assert not problems(out, 300)
    assert (area(out) > area(rects)) == bridged


def test_mirrored_corners_are_bridged():
    rects = [Rect(0, 600, 490, 1090), Rect(600, 0, 1090, 490)]
    out = merged(rects, 300, 300)
    assert not problems(out, 300)
    assert covers(out, rects)


def test_corners_that_touch_are_joined():
    rects = [Rect(0, 0, 500, 500), Rect(500, 500, 1000, 1000)]
    assert problems(rects, 300)
    out = merged(rects, 300, 300)
    assert not problems(out, 300)


@pytest.mark.parametrize("inside, filled", [(340, True), (420, False)])
def test_small_holes_are_filled(inside, filled):
    # a metal2 ring round a hole 350 nm wide and `inside` high: 0.119 um2 is under the
    # 0.14 um2 rule and filled, 0.147 um2 is not
    wall = 140
    rects = [Rect(0, 0, 350 + 2 * wall, wall), Rect(0, wall + inside, 350 + 2 * wall, 2 * wall + inside),
             Rect(0, 0, wall, 2 * wall + inside), Rect(wall + 350, 0, 2 * wall + 350, 2 * wall + inside)]
    hole = HOLE["metal2"]
    assert bool(problems(rects, 140, hole)) == filled
    out = merged(rects, 140, 140, hole)
    assert not problems(out, 140, hole)
    assert (area(out) > area(rects)) == filled


def test_fill_stays_a_spacing_from_what_kept_it():
    # another net 300 nm from both runs sees no metal added within 300 nm of itself
    rects = [Rect(0, 0, 3000, 300), Rect(0, 500, 1000, 800)]
    other = Rect(1300, 600, 3000, 900)
    out = merged(rects, 300, 300)
    assert not problems(out, 300)
    for rect in out:
        dx = max(other.x0 - rect.x1, rect.x0 - other.x1, 0)
        dy = max(other.y0 - rect.y1, rect.y0 - other.y1, 0)
        assert dx * dx + dy * dy >= 300 * 300


def test_spacing_off_the_grid_is_refused():
    with pytest.raises(MergeError, match="multiples"):
        merged([Rect(0, 0, 300, 300)], 301, 300)
