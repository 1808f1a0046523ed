"""Chain timing"""

import shutil
from pathlib import Path

import pytest

from icdualrail.char import chain, liberty
from icdualrail.char.chain import Chain, ChainError, Edge, Stage
from support import extracted, true_rail_only

ROOT = Path(__file__).resolve().parent.parent

# pending rows of cells whose chains are optimistic beyond the limit
MISS = "miss:chain:"
TYPICAL = ROOT / "lib" / "vbn" / "icdr_vbn_typ.lib"

BUFFERS = [Stage("dcvsl_buf_x1"), Stage("dcvsl_buf_x1")]

# figures of the two buffers measured on the library before it had complement arcs, ngspice and
# OpenSTA (ps)
EARLIER = {
    ("u2/Y", "rise"): (334.0, 329.0),
    ("u2/Y", "fall"): (198.8, 127.2),
    ("u2/Y_N", "rise"): (339.6, 266.2),
}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    cells = ("dcvsl_buf_x1", "dcvsl_maj3_x1", "dcvsl_fa_x1", "cpl_fa_x1", "cpl_fa_nokeeper_x1")
    return {name: extracted(folder / name, name)[1] for name in cells}


@pytest.fixture(scope="module")
def buffers(netlists, tmp_path_factory):
    """The two-buffer chain and its ngspice delays, shared by the cases that differ only in the Liberty."""
    folder = tmp_path_factory.mktemp("buffers")
    buffer_chain = Chain(BUFFERS, netlists)
    print("chain: ngspice on two dcvsl_buf_x1")
    return buffer_chain, buffer_chain.run_spice(folder / "ngspice", TYPICAL), folder


def show(edges):
    print(f"chain: {'pin':8} {'edge':5} {'input':6} {'ngspice':>9} {'OpenSTA':>9} {'error':>8}")
    for edge in edges:
        print(f"chain: {edge.pin:8} {edge.edge:5} {edge.cause:6} {edge.spice * 1e3:6.1f} ps "
              f"{edge.sta * 1e3:6.1f} ps {edge.error * 100:+7.1f} %")


def listed_misses():
    """Return the cells whose chains the pending list holds as misses."""
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0][len(MISS):] for row in rows if row.startswith(MISS)}


def check(edges, cell=None):
    show(edges)
    worst, failing = chain.judge(edges)
    print(f"chain: worst edge {worst.pin} {worst.edge}, {worst.error * 100:+.1f} %")
    text = ", ".join(f"{edge.pin} {edge.edge} ({edge.error * 100:+.1f} %)" for edge in failing)

    # a listed miss must still fail, so that its row goes once it is mended
    if cell in listed_misses():
        print(f"chain: {cell} is a listed miss: {text}")
        assert failing, f"the chain of {cell} passes now; drop its miss row"
        return
    assert not failing, "OpenSTA is optimistic beyond the limit on " + text


# the four cases

def test_buffer_chain(buffers):
    print("chain: two dcvsl_buf_x1, OpenSTA from the committed typical Liberty against ngspice")
    buffer_chain, spice, folder = buffers
    edges = chain.compare(spice, buffer_chain.run_sta(folder / "sta_typical", TYPICAL))
    assert len(edges) == 8
    check(edges)


@pytest.mark.parametrize("a, b", [(1, 0), (0, 1)])
def test_carry_chain(netlists, tmp_path, a, b):
    print(f"chain: dcvsl_maj3_x1 into the C pair of a second one, with A={a} and B={b} held in both")
    carry = Chain([Stage("dcvsl_maj3_x1", "C", {"A": a, "B": b}) for _ in range(2)], netlists)
    edges = carry.time(tmp_path, TYPICAL)
    assert len(edges) == 8
    check(edges)


# the full adder's carry drives the next full adder's carry-in; the sum pair is timed unloaded
ADDER = ("CO", "CO_N", "S", "S_N")


@pytest.mark.parametrize("a, b", [(1, 0), (0, 1)])
def test_full_adder_ripple(netlists, tmp_path, a, b):
    print(f"chain: dcvsl_fa_x1 CO into the CI pair of a second one, with A={a} and B={b} held in both")
    ripple = Chain([Stage("dcvsl_fa_x1", "CI", {"A": a, "B": b}, outputs=ADDER) for _ in range(2)], netlists)
    edges = ripple.time(tmp_path, TYPICAL)
    assert len(edges) == 16
    check(edges)


def test_full_adder_late_carry(netlists, tmp_path):
    print("chain: two dcvsl_fa_x1 with the second one's CI_N 120 ps behind the first one's CO_N")
    late = Chain([Stage("dcvsl_fa_x1", "CI", {"A": 1, "B": 0}, outputs=ADDER),
                  Stage("dcvsl_fa_x1", "CI", {"A": 1, "B": 0}, late=0.12, outputs=ADDER)], netlists)
    assert "set_assigned_delay -net -from [get_pins u1/CO_N] -to [get_pins u2/CI_N] 0.12" in late.sta_script(TYPICAL)
    edges = late.time(tmp_path, TYPICAL)
    assert len(edges) == 16
    check(edges)


@pytest.mark.parametrize("cell", ["cpl_fa_x1", "cpl_fa_nokeeper_x1"])
@pytest.mark.parametrize("a, b", [(1, 0), (0, 1)])
def test_cpl_ripple(netlists, tmp_path, cell, a, b):
    print(f"chain: {cell} CO into the CI pair of a second one, with A={a} and B={b} held in both")
    ripple = Chain([Stage(cell, "CI", {"A": a, "B": b}, outputs=ADDER) for _ in range(2)], netlists)
    edges = ripple.time(tmp_path, TYPICAL)
    assert len(edges) == 16
    check(edges, cell)


@pytest.mark.parametrize("cell", ["cpl_fa_x1", "cpl_fa_nokeeper_x1"])
def test_cpl_late_carry(netlists, tmp_path, cell):
    print(f"chain: two {cell} with the second one's CI_N 120 ps behind the first one's CO_N")
    late = Chain([Stage(cell, "CI", {"A": 1, "B": 0}, outputs=ADDER),
                  Stage(cell, "CI", {"A": 1, "B": 0}, late=0.12, outputs=ADDER)], netlists)
    edges = late.time(tmp_path, TYPICAL)
    assert len(edges) == 16
    check(edges, cell)


def test_late_complement_rail(netlists, tmp_path):
    print("chain: two dcvsl_buf_x1 with the second stage's A_N 120 ps behind the first stage's Y_N")

    # In ngspice, Y_N reaches A_N through an ideal 120 ps line and carries the Liberty capacitance of A_N.
    # In OpenSTA, the net arc from u1/Y_N to u2/A_N gets 120 ps and Y_N keeps the pin load.
    late = Chain([Stage("dcvsl_buf_x1"), Stage("dcvsl_buf_x1", late=0.12)], netlists)
    assert "set_assigned_delay -net -from [get_pins u1/Y_N] -to [get_pins u2/A_N] 0.12" in late.sta_script(TYPICAL)
    edges = late.time(tmp_path, TYPICAL)
    assert len(edges) == 8
    check(edges)


def test_true_rail_liberty_fails(buffers):
    print("chain: two dcvsl_buf_x1 timed from a Liberty without the arcs of the complement rails")
    buffer_chain, spice, folder = buffers
    text, removed = true_rail_only(TYPICAL.read_text())
    cells = liberty.read(text).cells
    assert removed > 0
    assert not [arc for cell in cells.values() for arc in cell.arcs if arc.related.endswith("_N")]
    assert len(cells["dcvsl_buf_x1"].arcs) == 2
    print(f"chain: removed {removed} timing groups of complement rails")
    old = folder / "true_rails.lib"
    old.write_text(text)

    edges = chain.compare(spice, buffer_chain.run_sta(folder / "sta_true_rails", old))
    show(edges)
    worst, failing = chain.judge(edges)
    print("chain: the same edges beside the earlier figures")
    print(f"chain: {'pin':8} {'edge':5} {'now ngspice':>12} {'now OpenSTA':>12} {'earlier ngspice':>16} "
          f"{'earlier OpenSTA':>16}")
    for edge in edges:
        spice_then, sta_then = EARLIER.get((edge.pin, edge.edge), (None, None))
        then = f"{spice_then:13.1f} ps {sta_then:13.1f} ps" if spice_then else f"{'-':>16} {'-':>16}"
        print(f"chain: {edge.pin:8} {edge.edge:5} {edge.spice * 1e3:9.1f} ps {edge.sta * 1e3:9.1f} ps {then}")
    print("chain: failing edges: " + ", ".join(f"{edge.pin} {edge.edge} ({edge.error * 100:+.1f} %)"
                                               for edge in failing))
    assert failing, "the Liberty without complement-rail arcs should be optimistic beyond the limit"
    assert worst in failing


# the judge

@pytest.mark.parametrize("error, passes", [(-0.101, False), (-0.099, True), (0.8, True)])
def test_limit(error, passes):
    print(f"chain: an edge {error * 100:+.1f} % from ngspice {'passes' if passes else 'fails'}")
    edge = Edge("u2/Y", "fall", "fall", 0.2, 0.2 * (1 + error))
    worst, failing = chain.judge([edge])
    assert worst is edge
    assert (not failing) == passes


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_edge_in_both_orders(order):
    print(f"chain: the most optimistic edge is picked with the edges in order {order}")
    edges = [Edge("u1/Y", "rise", "rise", 0.1, 0.095),
             Edge("u2/Y", "fall", "fall", 0.2, 0.15),
             Edge("u2/Y_N", "rise", "fall", 0.3, 0.36)]
    worst, failing = chain.judge([edges[index] for index in order])
    assert worst is edges[1]
    assert failing == [edges[1]]
    with pytest.raises(ChainError, match="no edge"):
        chain.judge([])


# missing and garbled results

@pytest.fixture(scope="module")
def sta_log(buffers):
    buffer_chain, _, folder = buffers
    buffer_chain.run_sta(folder / "sta_sample", TYPICAL)
    return (folder / "sta_sample" / "sta.log").read_text(), buffer_chain.pins()


def drop_block(text, pin, edge):
    lines = text.splitlines()
    start = lines.index(f"chain: {pin} {edge}")
    end = next(index for index in range(start + 1, len(lines)) if lines[index].startswith("chain: "))
    return "\n".join(lines[:start] + lines[end:])


def garble_arrival(text):
    lines = text.splitlines()
    start = lines.index("chain: u2/Y fall")
    index = next(index for index in range(start, len(lines)) if " v u2/Y (" in lines[index])
    lines[index] = lines[index].replace(" v u2/Y (", " v u2/Y#garbled (")
    return "\n".join(lines)


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "stops before the end"),
    (lambda text: text.replace("chain: done", ""), "stops before the end"),
    (lambda text: drop_block(text, "u1/Y_N", "rise"), "no report for u1/Y_N rise"),
    (lambda text: text.replace("Path Type: max", "Path Type: min", 1), "not a max path"),
    (garble_arrival, "no v line for u2/Y"),
    (lambda text: "Warning 160: chain.tcl line 9, port 'u2_q' not found.\n" + text, "OpenSTA reported"),
    (lambda text: text.replace("chain: u2/Y rise\n", "chain: u2/Y rise\nNo paths found.\n"), "no path found"),
])
def test_missing_or_garbled_sta_report(sta_log, change, message):
    print(f"chain: a damaged OpenSTA log is refused ({message})")
    text, pins = sta_log
    assert chain.parse_sta(text, pins)
    with pytest.raises(ChainError, match=message):
        chain.parse_sta(change(text), pins)


def test_sta_without_liberty(buffers, tmp_path):
    print("chain: OpenSTA without its Liberty fails")
    buffer_chain, _, _ = buffers
    with pytest.raises(ChainError, match="OpenSTA reported: Error"):
        buffer_chain.run_sta(tmp_path / "sta", tmp_path / "none.lib")


@pytest.fixture()
def waves(buffers, tmp_path):
    buffer_chain, _, folder = buffers
    _, saved = buffer_chain.deck(TYPICAL)
    nets = {f"v({net})": f"{buffer_chain.name(index)}/{output}" for index in range(2)
            for output, net in buffer_chain.outputs(index).items()}
    path = tmp_path / "waves.txt"
    shutil.copy(folder / "ngspice" / "waves.txt", path)
    return path, saved, nets


def flat_output(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows:
        row[5] = "0"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


@pytest.mark.parametrize("change, message", [
    (lambda path: path.unlink(), "missing or garbled"),
    (lambda path: path.write_text(path.read_text().replace("e", "#", 40)), "missing or garbled"),
    (lambda path: path.write_text("\n".join(" ".join(line.split()[:-2]) for line in path.read_text().splitlines())),
     "garbled"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[:200]) + "\n"), "stops at"),
    (flat_output, "does not switch"),
])
def test_missing_or_garbled_waves(waves, change, message):
    print(f"chain: a damaged ngspice output is refused ({message})")
    path, saved, nets = waves
    assert len(chain.parse_waves(path, saved, nets, 1.2)) == 8
    change(path)
    with pytest.raises(ChainError, match=message):
        chain.parse_waves(path, saved, nets, 1.2)


def test_failing_simulation(netlists, tmp_path):
    print("chain: a netlist that does not simulate fails the run")
    broken = tmp_path / "broken.spice"
    broken.write_text(netlists["dcvsl_buf_x1"].read_text().replace("sg13_lv_nmos", "nosuchmodel"))
    with pytest.raises(ChainError, match="ngspice failed"):
        Chain(BUFFERS, {"dcvsl_buf_x1": broken}).run_spice(tmp_path / "ngspice", TYPICAL)


@pytest.mark.parametrize("stages, message", [
    ([Stage("dcvsl_maj3_x1", "C", {"A": 1})], "neither driven nor held"),
    ([Stage("dcvsl_maj3_x1", "C", {"A": 1, "B": 0, "C": 1})], "switched and held"),
    ([Stage("dcvsl_buf_x1", late=0.12)], "no stage before it"),
    ([Stage("dcvsl_xor2_x1", held={"B": 0})], "no extracted netlist"),
    ([Stage("dcvsl_fa_x1", "CI", {"A": 1, "B": 0})], "neither driven nor held"),
    ([Stage("dcvsl_fa_x1", "CI", {"A": 1, "B": 0}, outputs=("CO",))], "driving pair"),
])
def test_chain_refused(netlists, stages, message):
    print(f"chain: a chain that cannot be built is refused ({message})")
    with pytest.raises(ChainError, match=message):
        Chain(stages, netlists)
