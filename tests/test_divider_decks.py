import importlib.util
import re

import pytest

from gerspan import deck
from gerspan.spice import SimulationError

ENV = {"header": "/models/header.spice", "netlist": "/cells/cells.spice", "vdd": 1.2, "vdd33": 3.3}


def bench(name):
    specification = importlib.util.spec_from_file_location(f"{name}_bench", deck.ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def written_vectors(text, file_name):
    """The vectors of the deck's wrdata lines into file_name, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = [line.split()[2:] for line in joined.splitlines() if line.strip().startswith(f"wrdata {file_name}")]
    assert lines, f"no wrdata {file_name}"
    return lines


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")


def test_divider_clocked_writes_every_column():
    divider = bench("divider")
    text = deck.fill("divider_clocked", ENV, frequency=divider.FREQUENCY, amplitude="0.2000", tank_dc="2.9000",
                     tstep="4.545e-12", tstop="1.2e-07")
    [vectors] = written_vectors(text, "divider.dat")
    assert len(vectors) == len(divider.COLUMNS)
    assert vectors[0] == "v(clkp)-v(clkn)" and vectors[-1] == "i(vdivider)"
    assert ".include snapshot.ic" in text
    assert f".include {deck.ROOT}/circuits/divider.sp" in text


INSTANCE = re.compile(r"^([xrcvia]\S*|\.if\b.*|\.elseif\b.*|\.else|\.endif)", re.IGNORECASE)


def instances(name):
    """The instance names and conditional lines of a deck, in order."""
    text = (deck.DECKS / f"{name}.cir").read_text().split(".control")[0]
    return [match.group(1).split()[0] if not match.group(1).startswith(".") else match.group(1)
            for match in map(INSTANCE.match, text.splitlines()) if match]


@pytest.mark.parametrize("bench_name", ["divider", "prescaler"])
def test_power_up_and_clocked_keep_one_instance_list(bench_name):
    # A mismatch sample is the same in both runs only with the same instances in the same order.
    power_up, clocked = instances(f"{bench_name}_power_up"), instances(f"{bench_name}_clocked")
    assert len(power_up) > 20
    assert power_up == clocked


def test_prescaler_clocked_writes_every_column():
    prescaler = bench("prescaler")
    for buffered, sequence in ((0, "v(sequence)"), (1, "v(mc)")):
        values = prescaler.values(ENV, prescaler.FREQUENCY, 1e-7, buffered)
        text = deck.fill("prescaler_clocked", ENV, amplitude="0.1600", tstep="4.545e-12", **values)
        vectors = written_vectors(text, "prescaler.dat")
        assert [len(line) for line in vectors] == [len(prescaler.COLUMNS)] * 2
        assert sequence in vectors[1 - buffered]
        assert f".param buffered = {buffered}" in text


def test_prescaler_values():
    prescaler = bench("prescaler")
    plain = prescaler.values(ENV, 4.4e9, 1e-7, False)
    assert plain["sequence_delay"] == "5.455e-10" and plain["tank_dc"] == "2.9000"
    assert prescaler.values(ENV, 4.4e9, 1e-7, True)["sequence_delay"] == "1e-11"


def snapshot_lines(count):
    lines = [f".ic v(n{index})=0.5" for index in range(count)]
    lines += [".ic v(pout)=0.6", ".ic v(clkp)=2.9", ".ic v(xdivider.xprescaler.basep)=2.1",
              ".ic v(xdivider.xbias.q1.t)=27", ".ic v(xdivider.xprescaler.ckp)=2.5"]
    return "\n".join(lines) + "\n"


def test_divider_snapshot_leaves_free_nodes(tmp_path):
    divider = bench("divider")
    startup = tmp_path / "startup.ic"
    startup.write_text(snapshot_lines(120))
    out = divider.snapshot(startup, tmp_path / "clocked" / "snapshot.ic").read_text().splitlines()
    assert len(out) == 120
    assert all(line.startswith(".ic v(n") for line in out)


def test_divider_snapshot_too_short_fails(tmp_path):
    divider = bench("divider")
    startup = tmp_path / "startup.ic"
    startup.write_text(snapshot_lines(20))
    with pytest.raises(SimulationError):
        divider.snapshot(startup, tmp_path / "snapshot.ic")
