# Behavioural Verilog view tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from thaw.pending import pending_rows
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
