"""Pin-access report"""

import itertools
import random

import gdstk
import pytest

from icdualrail import pinaccess
from icdualrail.layers import LAYERS
from icdualrail.pinaccess import MISS, PinAccessError, access_points, main, misses, report
from icdualrail.rules import default as default_rules

RULES = default_rules()

# four sites by fourteen tracks, a pin bar on Metal1 track 6
WIDTH = 1.92
HEIGHT = 5.88
TRACK = 2.52
BAR = 0.21

# half sizes of Via1 with its Metal1 enclosure, across and along a bar
SIDE = round(RULES["V1.a"] / 2 + RULES["V1.c"], 6)
REACH = round(RULES["V1.a"] / 2 + RULES["V1.c1"], 6)


def write_cell(path, shapes, labels, boundary=True, rails=True):
    """Write a test cell; shapes are (layer, x0, y0, x1, y1), labels (layer, net, x, y)."""
    library = gdstk.Library("test", unit=1e-6, precision=1e-9)
    cell = library.new_cell(path.stem)
    shapes, labels = list(shapes), list(labels)
    if rails:
        shapes += [("Metal1", 0, -0.22, WIDTH, 0.22), ("Metal1", 0, HEIGHT - 0.22, WIDTH, HEIGHT + 0.22)]
        labels += [("Metal1", "VSS", WIDTH / 2, 0), ("Metal1", "VDD", WIDTH / 2, HEIGHT)]
    for layer, x0, y0, x1, y1 in shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    if boundary:
        number, datatype = LAYERS["prBoundary"]
        cell.add(gdstk.rectangle((0, 0), (WIDTH, HEIGHT), layer=number, datatype=datatype))
    for layer, net, x, y in labels:
        number, texttype = LAYERS[f"{layer}.text"]
        cell.add(gdstk.Label(net, (x, y), layer=number, texttype=texttype))
    library.write_gds(str(path))
    return path


def bar(x0, x1, y=TRACK, width=BAR):
    return ("Metal1", round(x0, 6), round(y - width / 2, 6), round(x1, 6), round(y + width / 2, 6))


def bar_cell(path, x0=0.48, x1=1.44, y=TRACK, width=BAR, extra=(), pin="A"):
    """Write a cell whose one signal pin is a horizontal Metal1 bar."""
    return write_cell(path, [bar(x0, x1, y, width), *extra], [("Metal1", pin, (x0 + x1) / 2, y)])


def points_of(path):
    found = access_points(path)
    print(f"pin-access: {path.stem} has {found}")
    return found


def by_hand(x0, x1, y0, y1):
    """Count the Metal2 tracks at which a bar placed across a Metal1 track holds a Via1 with its end enclosure."""
    tracks_x = [0.24 + 0.48 * column for column in range(4)]
    tracks_y = [0.42 * row for row in range(15)]
    count = 0
    for x in tracks_x:
        for y in tracks_y:
            if x0 <= x - REACH + 1e-9 and x + REACH <= x1 + 1e-9 and y0 <= y - SIDE + 1e-9 and y + SIDE <= y1 + 1e-9:
                count += 1
    return count


def pending(path, *rows):
    path.write_text("plan:router:pin_access    an unrelated row\n" + "".join(f"{MISS}{row}\n" for row in rows))
    return path


def library(folder, good, short=0):
    """Write cells with one pin each, good of them with two points and short of them with one."""
    paths = []
    for number in range(good):
        paths.append(bar_cell(folder / f"good_{number:02}.gds"))
    for number in range(short):
        paths.append(bar_cell(folder / f"short_{number:02}.gds", 0.72, 1.68))
    return paths


# check one pin

def test_bar_on_track_has_two_points(tmp_path):
    print("pin-access: a 0.21 um bar on track 6 from 0.48 to 1.44 um")
    assert RULES["V1.a"] + 2 * RULES["V1.c"] == pytest.approx(BAR)
    assert points_of(bar_cell(tmp_path / "bar.gds")) == {"A": [(0.72, 2.52), (1.2, 2.52)]}


def test_bar_half_a_track_off_has_none(tmp_path):
    print("pin-access: the bar moved 0.21 um up lies between two Metal1 tracks")
    assert points_of(bar_cell(tmp_path / "bar.gds", y=TRACK + 0.21)) == {"A": []}


def test_bar_half_a_site_off_loses_points(tmp_path):
    print("pin-access: the bar moved 0.24 um right keeps only the crossing at x 1.20")

    # at x 0.72 the bar would have to start at 0.575, and at x 1.68 end at 1.825
    x0, x1 = 0.48 + 0.24, 1.44 + 0.24
    expected = by_hand(x0, x1, TRACK - BAR / 2, TRACK + BAR / 2)
    assert expected == 1
    found = points_of(bar_cell(tmp_path / "bar.gds", x0, x1))
    assert found == {"A": [(1.2, 2.52)]}
    assert len(found["A"]) == expected


def test_narrow_wire_has_none(tmp_path):
    print("pin-access: a 0.16 um wire on a track is too narrow for Via1 with its enclosure")
    assert RULES["M1.a"] == pytest.approx(0.16)
    assert points_of(bar_cell(tmp_path / "wire.gds", 0.0, 1.92, width=RULES["M1.a"])) == {"A": []}


@pytest.mark.parametrize("shape", ["rectangles", "polygon"])
def test_hand_calculation(tmp_path, shape):
    print(f"pin-access: an L-shaped pin drawn as {shape}, against a hand calculation")
    assert (RULES["V1.a"], RULES["V1.c"], RULES["V1.c1"]) == (0.19, 0.01, 0.05)

    # draw two abutting halves along track 6 and a 0.22 um leg up over track 7
    path = tmp_path / "hand.gds"
    if shape == "rectangles":
        write_cell(path, [("Metal1", 0.095, 2.415, 0.80, 2.625), ("Metal1", 0.80, 2.415, 1.345, 2.625),
                          ("Metal1", 1.09, 2.415, 1.31, 3.50)], [("Metal1", "Y", 0.3, 2.52)])
    else:
        write_cell(path, [], [("Metal1", "Y", 0.3, 2.52)])
        library = gdstk.read_gds(str(path))
        number, datatype = LAYERS["Metal1"]
        outline = [(0.095, 2.415), (1.345, 2.415), (1.345, 2.625), (1.31, 2.625), (1.31, 3.50),
                   (1.09, 3.50), (1.09, 2.625), (0.095, 2.625)]
        library.top_level()[0].add(gdstk.Polygon(outline, layer=number, datatype=datatype))
        library.write_gds(str(path))

    # x 0.24 sits 0.145 inside the left end, x 0.72 needs both halves, x 1.20 ends exactly 0.145 short
    # of the right end, and at y 2.94 the leg gives 0.105 across and 0.145 along. At y 3.36 the leg
    # ends 0.14 above the crossing, 5 nm short.
    expected = [(0.24, 2.52), (0.72, 2.52), (1.2, 2.52), (1.2, 2.94)]
    assert points_of(path) == {"Y": expected}


def test_supply_nets_are_not_pins(tmp_path):
    print("pin-access: VSS, VDD, VBN and VREF are never reported")
    path = write_cell(tmp_path / "bias.gds", [bar(0.48, 1.44), ("Metal2", 0.62, 3.8, 0.82, 4.6)],
                      [("Metal1", "VBN", 1.0, TRACK), ("Metal2", "VREF", 0.72, 4.2)])
    assert points_of(path) == {}


def test_own_via_and_metal2_keep_the_point(tmp_path):
    print("pin-access: Via1 and Metal2 of the pin's own net at a crossing are no conflict")
    extra = [("Via1", 0.625, 2.425, 0.815, 2.615), ("Metal2", 0.62, 2.375, 0.82, 3.2)]
    assert points_of(bar_cell(tmp_path / "own.gds", extra=extra)) == {"A": [(0.72, 2.52), (1.2, 2.52)]}


def test_metal2_of_another_net(tmp_path):
    print("pin-access: Metal2 of another net to the left of the crossing at x 0.72")

    # the pad turned upright reaches 0.10 left of the crossing, and Metal2 must stay M2.b away
    edge = round(0.72 - RULES["V1.a"] / 2 - RULES["M2.c"] - RULES["M2.b"], 6)
    assert edge == pytest.approx(0.41)
    for offset, expected in [(0.0, [(0.72, 2.52), (1.2, 2.52)]), (0.005, [(1.2, 2.52)])]:
        right = round(edge + offset, 6)
        wire = ("Metal2", round(right - RULES["M2.a"], 6), 1.5, right, 3.5)
        print(f"pin-access: Metal2 edge at x {right}")
        assert points_of(bar_cell(tmp_path / "metal2.gds", extra=[wire])) == {"A": expected}


def test_via1_of_another_net(tmp_path):
    print("pin-access: Via1 of another net to the left of the crossing at x 0.72")
    edge = round(0.72 - RULES["V1.a"] / 2 - RULES["V1.b"], 6)
    assert edge == pytest.approx(0.405)
    for offset, expected in [(0.0, [(0.72, 2.52), (1.2, 2.52)]), (0.005, [(1.2, 2.52)])]:
        right = round(edge + offset, 6)
        cut = ("Via1", round(right - RULES["V1.a"], 6), 2.425, right, 2.615)
        print(f"pin-access: Via1 edge at x {right}")
        assert points_of(bar_cell(tmp_path / "via1.gds", extra=[cut])) == {"A": expected}


def test_pad_stays_inside_the_boundary(tmp_path):
    print("pin-access: crossings on the top edge, whose Metal2 pads would stick out of the cell, are no points")
    path = write_cell(tmp_path / "edge.gds", [bar(0.0, 1.92, y=0.42 * 13, width=0.3), bar(0.0, 1.92, y=HEIGHT, width=0.3)],
                      [("Metal1", "A", 1.0, 0.42 * 13), ("Metal1", "B", 1.0, HEIGHT)], rails=False)
    assert points_of(path) == {"A": [(0.24, 5.46), (0.72, 5.46), (1.2, 5.46), (1.68, 5.46)], "B": []}


# read listed misses

def test_misses_are_read(tmp_path):
    print("pin-access: listed misses of a pending list")
    path = pending(tmp_path / "pending", "short_00/A   the pin sits half a site off")
    assert misses(path) == {("short_00", "A"): "the pin sits half a site off"}
    assert isinstance(misses(pinaccess.Path(__file__).resolve().parent.parent / "signoff" / "pending"), dict)


@pytest.mark.parametrize("row", ["short_00/A", "short_00/A   ", "short_00   no pin named", "/A   no cell named"])
def test_bad_miss_rows(tmp_path, row):
    print(f"pin-access: pending row '{row}' is refused")
    with pytest.raises(PinAccessError):
        misses(pending(tmp_path / "pending", row))


def test_missing_pending_list(tmp_path):
    print("pin-access: a missing pending list is refused")
    with pytest.raises(PinAccessError):
        misses(tmp_path / "pending")


# judge a library

def test_one_point_fails(tmp_path):
    print("pin-access: a pin with one point that is not listed")
    result = report(library(tmp_path, 19, 1), pending(tmp_path / "pending"))
    row = [row for row in result.rows if row.cell == "short_00"][0]
    assert (row.count, row.verdict, row.stale) == (1, "fail", False)
    assert not result.passed


def test_listed_miss_passes(tmp_path):
    print("pin-access: the same pin listed as a miss, with 19 of 20 pins at two points")
    result = report(library(tmp_path, 19, 1), pending(tmp_path / "pending", "short_00/A   half a site off"))
    row = [row for row in result.rows if row.cell == "short_00"][0]
    assert (row.count, row.verdict) == (1, "listed")
    assert result.share == pytest.approx(0.95)
    assert result.passed
    assert result.summary() == "pin-access: 19 of 20 pins (95.0 %) have two or more points; PASS"


def test_stale_miss_fails(tmp_path):
    print("pin-access: a listed miss whose pin has two points")
    result = report(library(tmp_path, 20), pending(tmp_path / "pending", "good_03/A   was half a site off"))
    row = [row for row in result.rows if row.cell == "good_03"][0]
    assert (row.count, row.verdict, row.stale) == (2, "fail", True)
    assert "stale" in row.line()
    assert not result.passed


@pytest.mark.parametrize("name", ["nand2_x1/A", "good_00/Z"])
def test_miss_naming_nothing_fails(tmp_path, name):
    print(f"pin-access: a listed miss {name} that names nothing in the library")
    result = report(library(tmp_path, 20), pending(tmp_path / "pending", f"{name}   not built"))
    assert all(row.verdict == "ok" for row in result.rows)
    assert len(result.problems) == 1 and name in result.problems[0]
    assert not result.passed


def test_share_below_limit_fails(tmp_path):
    print("pin-access: 18 of 20 pins at two points, the other two listed")
    result = report(library(tmp_path, 18, 2),
                    pending(tmp_path / "pending", "short_00/A   half a site off", "short_01/A   half a site off"))
    assert not any(row.failed for row in result.rows)
    assert not result.passed
    assert result.summary() == "pin-access: 18 of 20 pins (90.0 %) have two or more points; FAIL"


def test_least_count_in_any_order(tmp_path):
    print("pin-access: the least count does not depend on the order of pins and cells")

    # draw pins with 3, 0, 2 and 1 points on tracks 3, 5, 7 and 9
    counts = {"P3": 3, "P0": 0, "P2": 2, "P1": 1}
    shapes, labels = [], []
    for row, (pin, count) in zip((3, 5, 7, 9), counts.items()):
        y = round(0.42 * row, 6)
        if count:
            shapes.append(bar(0.24 - REACH, 0.24 + 0.48 * (count - 1) + REACH, y))
        else:
            shapes.append(bar(0.24 - REACH, 1.68 + REACH, y, RULES["M1.a"]))
        labels.append(("Metal1", pin, 0.2, y))
    for order in itertools.permutations(range(4), 4):
        write_cell(tmp_path / "mixed.gds", [shapes[index] for index in order], [labels[index] for index in order])
        found = access_points(tmp_path / "mixed.gds")
        assert {pin: len(points) for pin, points in found.items()} == counts
    paths = library(tmp_path, 2) + [tmp_path / "mixed.gds"]
    for order in itertools.permutations(paths):
        result = report(list(order), pending(tmp_path / "pending"))
        assert (result.least, result.least_pins) == (0, [("mixed", "P0")])
    print("pin-access: least 0 points at mixed/P0 in every order")


# refuse bad input

def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4096))


def truncated(path):
    write_cell(path, [bar(0.48, 1.44)], [("Metal1", "A", 1.0, TRACK)])
    path.write_bytes(path.read_bytes()[:300])


def no_boundary(path):
    write_cell(path, [bar(0.48, 1.44)], [("Metal1", "A", 1.0, TRACK)], boundary=False)


def label_off_shape(path):
    write_cell(path, [bar(0.48, 1.44)], [("Metal1", "A", 1.0, 4.5)])


def metal3_pin(path):
    write_cell(path, [("Metal3", 0.2, 4.0, 1.6, 4.4)], [("Metal3", "A", 1.0, 4.2)])


def fill_purpose(path):
    write_cell(path, [bar(0.48, 1.44)], [("Metal1", "A", 1.0, TRACK)])
    library = gdstk.read_gds(str(path))
    library.top_level()[0].add(gdstk.rectangle((0.2, 4.0), (1.6, 4.4), layer=LAYERS["Metal1"][0], datatype=22))
    library.write_gds(str(path))


def two_tops(path):
    library = gdstk.Library("test", unit=1e-6, precision=1e-9)
    library.new_cell("first")
    library.new_cell("second")
    library.write_gds(str(path))


BAD = {
    "missing": lambda path: None,
    "garbled": garbled,
    "truncated": truncated,
    "no_boundary": no_boundary,
    "label_off_shape": label_off_shape,
    "metal3_pin": metal3_pin,
    "fill_purpose": fill_purpose,
    "two_tops": two_tops,
}


@pytest.mark.parametrize("case", BAD)
def test_bad_cell_is_refused(tmp_path, case, capsys):
    print(f"pin-access: bad cell ({case})")
    folder = tmp_path / "build" / "vbn" / "gds"
    folder.mkdir(parents=True)
    path = folder / "bad.gds"
    BAD[case](path)
    with pytest.raises(PinAccessError) as error:
        access_points(path)
    assert "\n" not in str(error.value)

    # expect exit 2 whether the cell is named or found in the folder
    pending_path = pending(tmp_path / "pending")
    capsys.readouterr()
    for cells in (["bad"],) if case == "missing" else (["bad"], []):
        code = main(["--build", str(tmp_path / "build"), "--pending", str(pending_path), *cells])
        output = capsys.readouterr()
        assert code == 2
        assert len(output.err.splitlines()) == 1
        assert "PASS" not in output.out


def test_command_passes_and_fails(tmp_path, capsys):
    print("pin-access: the command over a whole build folder")
    folder = tmp_path / "build" / "vbn" / "gds"
    folder.mkdir(parents=True)
    library(folder, 19, 1)
    pending_path = pending(tmp_path / "pending", "short_00/A   half a site off")
    arguments = ["--build", str(tmp_path / "build"), "--body", "vbn", "--pending", str(pending_path)]

    code = main(arguments)
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert "pin-access: short_00/A 1 points (listed)" in lines
    assert "pin-access: good_00/A 2 points (ok)" in lines
    assert lines[-1] == "pin-access: 19 of 20 pins (95.0 %) have two or more points; PASS"

    # add one more pin without two points
    bar_cell(folder / "short_01.gds", 0.72, 1.68)
    code = main(arguments)
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert "pin-access: short_01/A 1 points (fail)" in lines
    assert lines[-1] == "pin-access: 19 of 21 pins (90.5 %) have two or more points; FAIL"

    # run over named cells, which judges only their own listed misses
    assert main([*arguments, "good_00", "short_00"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].endswith("; FAIL")
    assert main([*arguments, "good_00"]) == 0


@pytest.mark.parametrize("case", ["no_build", "no_gds"])
def test_command_without_cells(tmp_path, case, capsys):
    print(f"pin-access: the command with {case.replace('_', ' ')}")
    if case == "no_gds":
        (tmp_path / "build" / "vbn" / "gds").mkdir(parents=True)
    code = main(["--build", str(tmp_path / "build"), "--pending", str(pending(tmp_path / "pending"))])
    output = capsys.readouterr()
    assert code == 2
    assert len(output.err.splitlines()) == 1


def test_polygon_distance():
    print("pin-access: Euclidean distance between polygons, with an L whose corner is empty")
    square = gdstk.rectangle((0, 0), (10, 10))
    assert pinaccess.gap(square, gdstk.rectangle((13, 14), (20, 20))) == pytest.approx(5.0)
    assert pinaccess.gap(square, gdstk.rectangle((10, 0), (20, 10))) == 0.0
    assert pinaccess.gap(square, gdstk.rectangle((2, 2), (4, 4))) == 0.0
    assert pinaccess.gap(square, gdstk.rectangle((5, -5), (6, 20))) == 0.0
    ell = gdstk.Polygon([(0, 0), (100, 0), (100, 10), (10, 10), (10, 100), (0, 100)])
    assert pinaccess.gap(ell, gdstk.rectangle((40, 40), (50, 50))) == pytest.approx(30.0)
    assert pinaccess.keeps(gdstk.rectangle((40, 40), (50, 50)), [ell], 30.0)
    assert not pinaccess.keeps(gdstk.rectangle((40, 40), (50, 50)), [ell], 30.005)


@pytest.mark.parametrize("other", ["B", "VSS"])
def test_shorted_pin_has_no_point(tmp_path, other):
    print(f"pin-access: a pin sharing metal with {other} counts no point and names the short")
    shapes = [bar(0.1, 1.82)]
    labels = [("Metal1", "A", 0.5, TRACK)]
    if other == "B":
        labels.append(("Metal1", "B", 1.5, TRACK))
    else:
        shapes.append(("Metal1", 0.2, 0.0, 0.36, TRACK))
    path = write_cell(tmp_path / "short.gds", shapes, labels)
    assert points_of(path)["A"] == []
    assert pinaccess.shorts(path)["A"] == [other]
    result = report([path], pending(tmp_path / "pending"))
    assert not result.passed
    assert "shorted to" in result.rows[0].line()


def test_apart_pins_keep_their_points(tmp_path):
    print("pin-access: the same two pins 0.18 um apart keep their points")
    path = write_cell(tmp_path / "apart.gds", [bar(0.09, 0.87), bar(1.05, 1.83)],
                      [("Metal1", "A", 0.5, TRACK), ("Metal1", "B", 1.5, TRACK)])
    assert pinaccess.shorts(path) == {}
    assert points_of(path) == {"A": [(0.24, TRACK), (0.72, TRACK)], "B": [(1.2, TRACK), (1.68, TRACK)]}
