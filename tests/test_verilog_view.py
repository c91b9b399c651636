# Behavioural Verilog view tests

import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from thaw.pending import pending_rows
from thaw.writers import liberty as writer
from thaw.writers import verilog
from thaw.writers.verilog import write_verilog

CASES = Path(__file__).parent / "cases" / "verilog"
BENCH = CASES / "read_write_bench.v"
CELL = "sky130_sram_1kbyte_1rw1r_32x256_8"
# Port 0 reads faster than it returns and port 1 the other way round, so a swap of either shows.
DELAYS_NS = {0: (1.5, 1.8), 1: (1.9, 1.85)}
ONES = "ffffffff"
ZEROS = "00000000"
UNKNOWN = "xxxxxxxx"
# bytes 0 and 2 of a5c33c5a over the zeros of address 1
MASKED_WORD = "00c3005a"
# words each port reads after cycle 0 (addresses 5 and 1, then 1 and 5, 255 on port 1, then 254 and 0)
CYCLE_WORDS = {0: {1: UNKNOWN, 2: ZEROS, 5: ONES}, 1: {1: ZEROS, 2: UNKNOWN, 3: ZEROS, 5: ONES}}
TOLERANCE_PS = 1
# pin levels of the first read (addresses 0 and 254), which the view holds at power-up
START_LEVELS = (
    {"csb0": 0, "web0": 1, "csb1": 0}
    | {f"wmask0[{bit}]": 0 for bit in range(4)}
    | {f"din0[{bit}]": 0 for bit in range(32)}
    | {f"addr0[{bit}]": 0 for bit in range(8)}
    | {f"addr1[{bit}]": (254 >> bit) & 1 for bit in range(8)}
)
EVENT = re.compile(r"(clk[01]|dout[01]) (\d+) ([0-9a-fxz]+)")
# the models' grids: input transition by output load, related by constrained pin transition
SLEWS_NS = [0.00125, 0.005, 0.04]
LOADS_PF = [0.0017225, 0.00689, 0.02756]
CONSTRAINT_SLEWS_NS = [0.00125, 0.005, 0.04]
# two points whose fastest delays differ per port and edge, as (read, return) by port
POINT_DELAYS_NS = {"hot": {0: (1.5, 1.9), 1: (2.0, 1.85)}, "aged": {0: (1.45, 2.0), 1: (2.1, 1.8)}}
NO_CHECK_VIEW = CASES / "no_constraint_view.v"


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def write_view(folder: Path, start_levels: dict[str, int] = START_LEVELS) -> Path:
    return write_verilog(
        folder / f"{CELL}.v",
        CELL,
        width=32,
        address_bits=8,
        masks=4,
        selected_rows=(0, 127),
        mux=2,
        delays_ns=DELAYS_NS,
        start_levels=start_levels,
    )


def shipped_library() -> SimpleNamespace:
    """Stands in for the kit Liberty, giving the three bus widths that write_view reads."""
    widths = {"dout0": 32, "addr0": 8, "wmask0": 4}
    return SimpleNamespace(cell=SimpleNamespace(pin=lambda name: name),
                           pin_bits=lambda name: [f"{name}[{bit}]" for bit in range(widths[name])])


def timing_cut() -> SimpleNamespace:
    return SimpleNamespace(macro=SimpleNamespace(name=CELL, mux=2), cut=SimpleNamespace(selected_rows=(0, 127)),
                           start=START_LEVELS)


def delay_arcs(delays_ns: dict[int, tuple[float, float]]) -> list[writer.Arc]:
    """Each port's falling_edge and rising_edge arcs, whose least cell_rise and cell_fall are the given delays."""
    arcs = []
    for port, (read_ns, return_ns) in sorted(delays_ns.items()):
        for edge, stem, least in (("falling_edge", "rise", read_ns), ("rising_edge", "fall", return_ns)):
            delays = [[least + 0.0123 * row + 0.0457 * column for column in range(3)] for row in range(3)]
            slews = [[0.02 + 0.0031 * row + 0.0107 * column for column in range(3)] for row in range(3)]
            tables = {f"cell_{stem}": writer.Table(SLEWS_NS, LOADS_PF, delays),
                      f"{stem}_transition": writer.Table(SLEWS_NS, LOADS_PF, slews)}
            arcs.append(writer.Arc(f"dout{port}", f"clk{port}", edge, "non_unate", tables))
    return arcs


def point_model(name: str, delays_ns: dict[int, tuple[float, float]], constraints: list | tuple = ()):
    return writer.MacroModel(CELL, name, "tt", 1.8, 85.0, arcs=delay_arcs(delays_ns) + list(constraints))


def view_text(models: list, folder: Path) -> str:
    path = verilog.write_view(models, shipped_library(), timing_cut(), folder / f"{CELL}.v")
    print(f"wrote {path.name} from {', '.join(model.corner for model in models)}")
    return path.read_text()


def compile_bench(view: Path, image: Path, generation: str, bench: Path = BENCH) -> None:
    command = [tool("iverilog"), f"-g{generation}", "-o", str(image), str(bench), str(view)]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower(), output


def parse_log(text: str) -> dict[str, list[tuple[int, str]]]:
    """Each signal's changes as (ps, value), from a log that must end with the bench's last line."""
    lines = text.strip().splitlines()
    if not lines or lines[-1] != "bench done":
        raise ValueError(f"the bench did not finish:\n{text}")
    events: dict[str, list[tuple[int, str]]] = {"clk0": [], "clk1": [], "dout0": [], "dout1": []}
    for line in lines[:-1]:
        match = EVENT.fullmatch(line)
        if not match:
            raise ValueError(f"unparsed bench line {line!r}")
        events[match.group(1)].append((int(match.group(2)), match.group(3)))
    return events


def level(changes: list[tuple[int, str]], time_ps: int) -> str:
    """The value after the last change at or before time_ps."""
    before = [value for time, value in changes if time <= time_ps]
    if not before:
        raise ValueError(f"no value at {time_ps} ps")
    return before[-1]


def edges(events, port: int, value: str) -> list[int]:
    return [time for time, seen in events[f"clk{port}"] if seen == value]


def run_bench(view: Path, bench: Path = BENCH) -> dict[str, list[tuple[int, str]]]:
    print(f"running {bench.name} on {view.name} in Icarus Verilog (-g2012)")
    image = view.parent / f"{bench.stem}.vvp"
    compile_bench(view, image, "2012", bench)
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not result.stderr.strip(), result.stderr
    return parse_log(result.stdout)


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    return run_bench(write_view(tmp_path_factory.mktemp("verilog")))


def assert_change(changes, time_ps: int, before: str, after: str, label: str) -> None:
    """The output holds `before` up to one change to `after` within TOLERANCE_PS of time_ps."""
    near = [(time, value) for time, value in changes if abs(time - time_ps) <= TOLERANCE_PS]
    print(f"  {label}: expected {before} -> {after} at {time_ps} ps, seen {near}")
    assert level(changes, time_ps - TOLERANCE_PS - 1) == before, label
    assert level(changes, time_ps + TOLERANCE_PS) == after, label
    assert len(near) == 1 and near[0][1] == after, label


@pytest.mark.parametrize("port", [0, 1])
def test_read_and_return_delays(bench_log, port):
    read_ns, return_ns = DELAYS_NS[port]
    print(f"port {port}: read delay {read_ns} ns after the falling edge, return {return_ns} ns after the rising edge")
    changes = bench_log[f"dout{port}"]
    falls = edges(bench_log, port, "0")
    rises = [time for time in edges(bench_log, port, "1") if time > falls[0]]

    # check the read of the ones at address 0 or 254
    read_at = falls[0] + round(read_ns * 1000)
    assert_change(changes, read_at, ZEROS, ONES, f"dout{port} read")

    # check the return to zeros at the next rising edge
    return_at = rises[0] + round(return_ns * 1000)
    assert_change(changes, return_at, ONES, ZEROS, f"dout{port} return")
    assert [time for time, _ in changes if falls[0] < time < falls[1]] == [read_at, return_at]


@pytest.mark.parametrize("port", [0, 1])
def test_stored_pattern_after_the_first_read(bench_log, port):
    read_ps = round(DELAYS_NS[port][0] * 1000)
    changes = bench_log[f"dout{port}"]
    falls = edges(bench_log, port, "0")

    # check each cycle's word just after its read
    for cycle, word in CYCLE_WORDS[port].items():
        seen = level(changes, falls[cycle] + read_ps + TOLERANCE_PS)
        print(f"  dout{port} in cycle {cycle}: {seen}, expected {word}")
        assert seen == word


def test_masked_write(bench_log):
    print(f"write a5c33c5a through port 0 under wmask0 0101 to address 1, then read {MASKED_WORD} on both ports")
    falls = edges(bench_log, 0, "0")

    # check that the write cycle drives no read data
    write_changes = [change for change in bench_log["dout0"] if falls[3] <= change[0] < falls[4]]
    print(f"  dout0 in the write cycle: {write_changes}")
    assert write_changes == []
    assert level(bench_log["dout0"], falls[3]) == ZEROS

    # check the written word on both ports
    for port in (0, 1):
        read_at = falls[4] + round(DELAYS_NS[port][0] * 1000)
        assert_change(bench_log[f"dout{port}"], read_at, ZEROS, MASKED_WORD, f"dout{port} read after the write")


def test_first_read_takes_the_start_levels(tmp_path):
    print("power up holding address 1 on port 0 while the bench drives 0 from the start")
    events = run_bench(write_view(tmp_path, START_LEVELS | {"addr0[0]": 1}))
    falls = edges(events, 0, "0")

    # check that port 0 reads the zeros of address 1 and port 1 still reads 254
    first = [change for change in events["dout0"] if 0 < change[0] < falls[1]]
    print(f"  dout0 changes in cycle 0: {first}")
    assert first == []
    assert level(events["dout1"], falls[0] + round(DELAYS_NS[1][0] * 1000) + TOLERANCE_PS) == ONES


@pytest.mark.xfail(strict=True, reason="the view takes both clocks as high at power-up whatever their level, so with "
                                       "the clocks starting low the first falling edge reads the start address "
                                       "although csb0 and csb1 are high")
def test_deselected_start_with_low_clocks(tmp_path):
    print("start with both clocks low and both ports deselected")
    events = run_bench(write_view(tmp_path), CASES / "low_start_bench.v")

    # check that neither output leaves its power-up zeros
    for port in (0, 1):
        changes = events[f"dout{port}"]
        print(f"  dout{port}: {changes}")
        assert changes == [(0, ZEROS)]


def test_view_compiles_as_verilog_2005(tmp_path):
    print("compile the bench and the view with iverilog -g2005")
    compile_bench(write_view(tmp_path), tmp_path / "bench.vvp", "2005")


def test_specify_block_gives_read_then_return(tmp_path):
    text = write_view(tmp_path).read_text()
    parameters = {name: float(value) for name, value in re.findall(r"parameter (\w+) = ([0-9.]+);", text)}
    blocks = re.findall(r"^\s*specify\n(.*?)^\s*endspecify", text, re.MULTILINE | re.DOTALL)
    assert len(blocks) == 1, text

    # parse every path of the block
    paths = {}
    for line in blocks[0].strip().splitlines():
        match = re.fullmatch(r"\s*\(clk(\d) \*> dout(\d)\) = \((\w+), (\w+)\);", line)
        assert match, f"unparsed specify line {line!r}"
        assert match.group(1) == match.group(2), line
        paths[int(match.group(1))] = (match.group(3), match.group(4))
    print(f"specify paths {paths}")
    assert sorted(paths) == sorted(DELAYS_NS)

    # check the order and the values behind the names
    for port, (read_ns, return_ns) in DELAYS_NS.items():
        rise, fall = paths[port]
        print(f"  clk{port} *> dout{port}: rise {rise} = {parameters[rise]}, fall {fall} = {parameters[fall]}")
        assert (rise, fall) == (f"READ_DELAY{port}", f"RETURN_DELAY{port}")
        assert parameters[rise] == pytest.approx(read_ns, abs=1e-4)
        assert parameters[fall] == pytest.approx(return_ns, abs=1e-4)


def test_pending_rows(tmp_path):
    print("pending rows with comments, blank lines and spaced reasons")
    path = tmp_path / "pending"
    path.write_text(
        "# parts not built yet\n"
        "thaw-unbuilt:report        The report is  not written.\n"
        "\n"
        "   # an indented comment\n"
        "  thaw:liberty:tt_025C_1v80/present   misses the kit check, delay median 40 %\n"
        "\n"
    )
    rows = pending_rows(path)
    print(f"  {rows}")
    assert rows == {
        "thaw-unbuilt:report": "The report is  not written.",
        "thaw:liberty:tt_025C_1v80/present": "misses the kit check, delay median 40 %",
    }

    print("missing pending file")
    with pytest.raises(FileNotFoundError):
        pending_rows(tmp_path / "absent")


def test_pending_row_with_tab(tmp_path):
    print("pending row whose key is followed by a tab")
    path = tmp_path / "pending"
    path.write_text("thaw-unbuilt:report\tThe report is not written.\n")
    assert pending_rows(path) == {"thaw-unbuilt:report": "The report is not written."}


def test_pending_row_without_reason(tmp_path):
    print("pending row without a reason")
    path = tmp_path / "pending"
    path.write_text("thaw-unbuilt:report\n")
    with pytest.raises(ValueError):
        pending_rows(path)


# Each setup and hold arc spreads its entries from the range's least to its greatest, the greatest at the
# centre of fall_constraint on port 0 and of rise_constraint on port 1, so a pick of the tables' corners or of
# one table shows.
RISE_RANKS = [[3, 0, 7], [5, 8, 1], [6, 2, 4]]
FALL_RANKS = [[12, 9, 16], [14, 17, 10], [15, 11, 13]]
TOP_RANK = 17
CHECK_LABEL = "address setup and hold, the largest values inside every point's constraint tables"
# (port, kind): (least, greatest) entry in ns, the two ports apart so that a swap shows
HOT_RANGES_NS = {(0, "setup"): (-0.3113, -0.2204), (0, "hold"): (0.2312, 0.2547),
                 (1, "setup"): (-0.2941, -0.2156), (1, "hold"): (0.2403, 0.2611)}
# the smallest maximum of each check falls in either point
AGED_RANGES_NS = {(0, "setup"): (-0.3050, -0.2251), (0, "hold"): (0.2405, 0.2688),
                  (1, "setup"): (-0.2807, -0.2098), (1, "hold"): (0.2502, 0.2580)}


def constraint_arc(port: int, kind: str, least: float, greatest: float,
                   tables: tuple[str, ...] = ("rise_constraint", "fall_constraint")) -> writer.Arc:
    def table(ranks):
        values = [[greatest if rank == TOP_RANK else least + (greatest - least) * rank / TOP_RANK for rank in row]
                  for row in ranks]
        return writer.Table(CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS, values, writer.CONSTRAINT_VARIABLES)
    ranks = (RISE_RANKS, FALL_RANKS) if port == 0 else (FALL_RANKS, RISE_RANKS)
    found = {"rise_constraint": table(ranks[0]), "fall_constraint": table(ranks[1])}
    return writer.Arc(f"addr{port}", f"clk{port}", f"{kind}_rising", None, {name: found[name] for name in tables})


def constrained_model(name: str, ranges_ns: dict[tuple[int, str], tuple[float, float]]):
    arcs = [constraint_arc(port, kind, *ranges_ns[(port, kind)]) for port, kind in sorted(ranges_ns)]
    return point_model(name, POINT_DELAYS_NS[name], arcs)


def specify_checks(text: str) -> tuple[dict[tuple[int, str], str], list[str]]:
    """Each $setup and $hold of the specify block with its parameter's text, and the block's other comments."""
    parameters = dict(re.findall(r"parameter (\w+) = (-?[0-9.]+);", text))
    blocks = re.findall(r"^\s*specify\n(.*?)^\s*endspecify", text, re.MULTILINE | re.DOTALL)
    assert len(blocks) == 1, text
    checks, comments = {}, []
    for line in blocks[0].splitlines():
        line = line.strip()
        setup = re.fullmatch(r"\$setup\(addr(\d), posedge clk\1, SETUP\1\);", line)
        hold = re.fullmatch(r"\$hold\(posedge clk(\d), addr\1, HOLD\1\);", line)
        if setup or hold:
            kind, port = ("setup", setup[1]) if setup else ("hold", hold[1])
            checks[(int(port), kind)] = parameters[f"{kind.upper()}{port}"]
        elif line.startswith("// "):
            comments.append(line.removeprefix("// "))
        elif line and not re.fullmatch(r"\(clk(\d) \*> dout\1\) = \(READ_DELAY\1, RETURN_DELAY\1\);", line):
            raise ValueError(f"unparsed specify line {line!r}")
    limits = {name for name in parameters if re.fullmatch(r"(SETUP|HOLD)\d", name)}
    assert limits == {f"{kind.upper()}{port}" for port, kind in checks}, f"parameters {limits}, checks {checks}"
    if checks or comments:
        assert comments[:1] == [CHECK_LABEL], comments
    print(f"  checks {checks}, comments {comments[1:]}")
    return checks, comments[1:]


def without_checks(text: str) -> str:
    """The view with its setup and hold parameters, checks and their comments taken out."""
    kept = []
    for line in text.splitlines(keepends=True):
        if re.match(r"\s*(parameter (SETUP|HOLD)\d|\$setup|\$hold|// no \$)", line):
            continue
        if line.strip() == f"// {CHECK_LABEL}":
            assert kept and kept.pop() == "\n", "no blank line above the checks"
            continue
        kept.append(line)
    return "".join(kept)


def test_one_point_view_takes_the_table_maxima(tmp_path):
    print("one point: each check is its arc's greatest entry, in fall_constraint on port 0, rise_constraint on 1")
    text = view_text([constrained_model("hot", HOT_RANGES_NS)], tmp_path)
    checks, comments = specify_checks(text)
    assert checks == {key: f"{greatest:.4f}" for key, (_, greatest) in HOT_RANGES_NS.items()}
    assert comments == []

    # check that the delays are those of the point without its constraint arcs
    assert without_checks(text) == view_text([point_model("hot", POINT_DELAYS_NS["hot"])], tmp_path)


def test_several_points_take_the_smallest_maximum(tmp_path):
    print("two points whose ranges overlap, the smallest maximum of each check in either point")
    hot, aged = constrained_model("hot", HOT_RANGES_NS), constrained_model("aged", AGED_RANGES_NS)
    text = view_text([hot, aged], tmp_path)
    checks, comments = specify_checks(text)
    expected = {(0, "setup"): "-0.2251", (0, "hold"): "0.2547", (1, "setup"): "-0.2156", (1, "hold"): "0.2580"}
    assert checks == expected
    assert comments == []

    # check the other order and the delays of the two points
    assert view_text([aged, hot], tmp_path) == text
    assert without_checks(text) == NO_CHECK_VIEW.read_text()


@pytest.mark.parametrize("aged_least, written", [(0.2547, "0.2547"), (0.2548, None)])
def test_ranges_that_just_meet_or_miss(tmp_path, aged_least, written):
    print(f"hot holds addr0 from 0.2312 to 0.2547 ns, aged from {aged_least} ns")
    ranges = AGED_RANGES_NS | {(0, "hold"): (aged_least, 0.2688)}
    hot, aged = constrained_model("hot", HOT_RANGES_NS), constrained_model("aged", ranges)
    text = view_text([hot, aged], tmp_path)
    checks, comments = specify_checks(text)
    assert view_text([aged, hot], tmp_path) == text

    # check that only the hold of addr0 depends on the overlap
    assert {key: value for key, value in checks.items() if key != (0, "hold")} == {
        (0, "setup"): "-0.2251", (1, "setup"): "-0.2156", (1, "hold"): "0.2580"}
    if written is None:
        assert (0, "hold") not in checks
        assert len(comments) == 1 and comments[0].startswith("no $hold of addr0: the points' hold ranges do not "
                                                             "overlap"), comments
    else:
        assert checks[(0, "hold")] == written
        assert comments == []


def test_rounding_stays_inside_the_range(tmp_path):
    ranges = HOT_RANGES_NS | {(0, "setup"): (-0.3113, -0.22004), (0, "hold"): (0.2312, 0.25337),
                              (1, "hold"): (0.25331, 0.25337)}
    print("greatest entries -0.22004 and 0.25337 ns, which plain rounding takes past the range, and a hold range "
          "of addr1 with no 4-decimal value in it")
    assert float(f"{-0.22004:.4f}") > -0.22004 and float(f"{0.25337:.4f}") > 0.25337
    checks, comments = specify_checks(view_text([constrained_model("hot", ranges)], tmp_path))
    assert checks == {(0, "setup"): "-0.2201", (0, "hold"): "0.2533", (1, "setup"): "-0.2156"}
    assert len(comments) == 1 and comments[0].startswith("no $hold of addr1: no value of 4 decimals"), comments


def test_view_without_constraint_arcs_is_unchanged(tmp_path):
    print(f"two points without setup and hold arcs against {NO_CHECK_VIEW.name}, which the writer wrote before "
          "it took constraint arcs")
    expected = NO_CHECK_VIEW.read_text()
    assert "$setup" not in expected and "$hold" not in expected
    models = [point_model(name, delays) for name, delays in POINT_DELAYS_NS.items()]
    assert view_text(models, tmp_path) == expected
    assert view_text(models[::-1], tmp_path) == expected


@pytest.mark.parametrize("carrier", ["hot", "aged"])
def test_mixed_set_is_refused(tmp_path, carrier):
    print(f"only {carrier} carries setup and hold arcs")
    models = [constrained_model(name, HOT_RANGES_NS) if name == carrier else point_model(name, delays)
              for name, delays in POINT_DELAYS_NS.items()]
    bare = next(model.corner for model in models if model.corner != carrier)
    for order in (models, models[::-1]):
        with pytest.raises(ValueError, match=rf"^{bare} has no setup and hold arcs, which {carrier} carry"):
            view_text(order, tmp_path)

    print("aged carries the arcs of addr0 only")
    partial = {key: value for key, value in AGED_RANGES_NS.items() if key[0] == 0}
    models = [constrained_model("hot", HOT_RANGES_NS), constrained_model("aged", partial)]
    with pytest.raises(ValueError, match=r"^aged has no addr1 setup, addr1 hold arcs, which hot carry"):
        view_text(models, tmp_path)


# the part of each refusal that names its cause
GARBLED = {
    "addr1 to clk0": "the view checks only addr0 against clk0",
    "hold of addr0 missing": "addr0 has a setup or a hold arc but not both",
    "no fall_constraint": "hold_rising arc of addr1 from clk1 has no fall_constraint",
    "recovery arc": "recovery_rising arc of addr0 from clk0 has no cell_rise or cell_fall",
    "setup of addr1 twice": "setup_rising arc of addr1 from clk1 is given twice",
    "setup of csb0": "setup_rising arc of csb0 from clk0: the view checks only addr0",
    "value not finite": "hold_rising arc of addr1 from clk1: the constraint tables are empty or hold a value that is "
                        "not finite",
}


def garbled_arcs() -> dict[str, list]:
    arcs = {key: constraint_arc(key[0], key[1], *value) for key, value in HOT_RANGES_NS.items()}
    not_finite = constraint_arc(1, "hold", *HOT_RANGES_NS[(1, "hold")])
    not_finite.tables["rise_constraint"].values[1][2] = float("nan")
    chip_select = constraint_arc(0, "setup", -0.3, -0.2)
    chip_select.pin = "csb0"
    crossed = writer.Arc("addr1", "clk0", "hold_rising", None, arcs[(1, "hold")].tables)
    recovery = writer.Arc("addr0", "clk0", "recovery_rising", None, arcs[(0, "hold")].tables)
    return {
        "hold of addr0 missing": [arc for key, arc in arcs.items() if key != (0, "hold")],
        "setup of addr1 twice": [*arcs.values(), arcs[(1, "setup")]],
        "no fall_constraint": [arc for key, arc in arcs.items() if key != (1, "hold")]
        + [constraint_arc(1, "hold", 0.24, 0.26, ("rise_constraint",))],
        "value not finite": [arc for key, arc in arcs.items() if key != (1, "hold")] + [not_finite],
        "setup of csb0": [*arcs.values(), chip_select],
        "addr1 to clk0": [*arcs.values(), crossed],
        "recovery arc": [*arcs.values(), recovery],
    }


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_constraint_arcs_are_refused(tmp_path, case):
    print(f"constraint arcs with {case}")
    assert sorted(garbled_arcs()) == sorted(GARBLED)
    model = point_model("hot", POINT_DELAYS_NS["hot"], garbled_arcs()[case])
    with pytest.raises(ValueError, match=rf"^hot: .*{re.escape(GARBLED[case])}"):
        view_text([model], tmp_path)


def test_checks_of_a_port_without_delays_are_refused(tmp_path):
    print("setup and hold arcs of both ports, delay arcs of port 0 only")
    arcs = [constraint_arc(port, kind, *value) for (port, kind), value in sorted(HOT_RANGES_NS.items())]
    model = point_model("hot", {0: POINT_DELAYS_NS["hot"][0]}, arcs)
    with pytest.raises(ValueError, match="^hot: addr1 has setup and hold arcs but its port has no delay arcs"):
        view_text([model], tmp_path)


def constrained_view(folder: Path) -> Path:
    """The view of both points with every check, and the note of a hold of addr0 whose ranges miss."""
    ranges = AGED_RANGES_NS | {(0, "hold"): (0.2548, 0.2688)}
    models = [constrained_model("hot", HOT_RANGES_NS), constrained_model("aged", ranges)]
    path = verilog.write_view(models, shipped_library(), timing_cut(), folder / f"{CELL}.v")
    assert "$setup" in path.read_text() and "// no $hold" in path.read_text()
    return path


def test_constrained_view_parses_in_icarus(tmp_path):
    view = constrained_view(tmp_path)
    print(f"iverilog -o /dev/null {view.name}")
    result = subprocess.run([tool("iverilog"), "-o", "/dev/null", str(view)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(output, end="")
    assert result.returncode == 0, output
    assert "warning" not in output.lower(), output


def test_constrained_view_parses_in_yosys(tmp_path):
    view = constrained_view(tmp_path)
    checks, _ = specify_checks(view.read_text())
    print(f'yosys -q -p "read_verilog -specify {view.name}"')
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog -specify {view}"], capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "error" not in output.lower(), output

    # accept only the notes on the memory and on real-valued parameters
    for line in output.splitlines():
        assert re.search(r"Warning: Replacing (memory \\mem with list of registers|floating point parameter "
                         r"\$specify\$\d+\.T_\w+ = -?[0-9.]+ with string)", line), line

    # read the timing checks back from Yosys's cells
    rules = tmp_path / "rules.il"
    command = f"read_verilog -specify {view}; dump -o {rules} t:$specrule"
    result = subprocess.run([tool("yosys"), "-q", "-p", command], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    seen = {}
    for cell in re.findall(r"^\s*cell \$specrule .*?^\s*end$", rules.read_text(), re.MULTILINE | re.DOTALL):
        kind = re.search(r'parameter \\TYPE "\$(setup|hold)"', cell)[1]
        limit = float(re.search(r'parameter real \\T_LIMIT_TYP "(-?[0-9.]+)"', cell)[1])
        source, destination = re.findall(r"connect \\(?:SRC|DST) \\(\w+)", cell)
        data, clock, side = (source, destination, "DST") if kind == "setup" else (destination, source, "SRC")
        port = int(clock.removeprefix("clk"))
        assert data == f"addr{port}", cell
        assert f"parameter \\{side}_PEN 1'1" in cell and f"parameter \\{side}_POL 1'1" in cell, f"no posedge {cell}"
        seen[(port, kind)] = limit
    print(f"  Yosys limits {seen}")
    assert seen.keys() == checks.keys()
    for key, value in checks.items():
        assert seen[key] == pytest.approx(float(value), abs=1e-6), key
