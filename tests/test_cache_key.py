# Result cache key checks

from dataclasses import replace

import pytest

from mocorr import decks, runner
from mocorr import kit as kitmod

CELL = "sg13g2_dfrbp_1"
PINS = {"clock": "CLK", "true": "Q", "false": "Q_N"}

# Slew (ps), load (fF), supply (V) and temperature (C) of the reference sample
POINT = {"slew_ps": 329.4, "load_ff": 23.4, "vdd": 1.2, "temp": 25.0}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    print(f"writing the {CELL} netlist from the kit")
    path, ports = kitmod.prepare_netlist(kitmod.find_kit(), CELL, tmp_path_factory.mktemp("netlists"))
    return path, ports


def sample(index=0, **changes):
    point = dict(POINT, **changes)
    return decks.clock_arc_sample(index, point["slew_ps"], point["load_ff"], point["vdd"], point["temp"], PINS)


def job(netlist, samples, **changes):
    path, ports = netlist
    fields = {"corner": "tt", "clock": "CLK", "data": "D", "clear": "RESET_B",
              "loads": "Cq Q 0 {load}\nCqn Q_N 0 {load}", "holds": "* none", "cell": CELL,
              "ports": " ".join(ports)}
    fields.update(changes)
    return runner.Job("clock_arc", fields, path, samples)


def test_index_ignored(netlist, tmp_path):
    print("checking two samples that differ only in index share a key")
    cache = runner.Cache(tmp_path / "cache", "inputs-digest")
    first, second = sample(3), sample(117)
    assert first.index != second.index
    key = cache.key(job(netlist, [first, second]), first)
    assert key == cache.key(job(netlist, [first, second]), second)
    assert key == cache.key(job(netlist, [second]), replace(first, index=0))

    # a stored result is found again under the other index
    cache.put(key, {"CLK-Q.cell_rise": 2.8e-10})
    assert cache.get(cache.key(job(netlist, [second]), second)) == {"CLK-Q.cell_rise": 2.8e-10}


@pytest.mark.parametrize("name, value", [
    ("slew_ps", 640.8),
    ("load_ff", 39.0),
    ("vdd", 1.13),
    ("temp", 47.0),
])
def test_parameter_changes_key(netlist, tmp_path, name, value):
    print(f"checking a change of {name} from {POINT[name]} to {value} changes the key")
    cache = runner.Cache(tmp_path / "cache", "inputs-digest")
    reference = sample(5)
    changed = sample(5, **{name: value})
    assert cache.key(job(netlist, [reference]), reference) != cache.key(job(netlist, [changed]), changed)


@pytest.mark.parametrize("name, value", [("corner", "ss"), ("clear", "D"), ("cell", "sg13g2_dfrbp_2")])
def test_field_changes_key(netlist, tmp_path, name, value):
    print(f"checking a change of the deck field {name} to {value} changes the key")
    cache = runner.Cache(tmp_path / "cache", "inputs-digest")
    reference = sample(5)
    assert cache.key(job(netlist, [reference]), reference) != cache.key(
        job(netlist, [reference], **{name: value}), reference)


def test_inputs_change_key(netlist, tmp_path):
    print("checking a change of the kit digest or of the netlist text changes the key")
    reference = sample(5)
    key = runner.Cache(tmp_path / "cache", "inputs-digest").key(job(netlist, [reference]), reference)
    assert key != runner.Cache(tmp_path / "cache", "other-digest").key(job(netlist, [reference]), reference)

    # copy the netlist with one extra comment line
    path, ports = netlist
    edited = tmp_path / path.name
    edited.write_text(path.read_text() + "* edited\n")
    other = runner.Cache(tmp_path / "cache", "inputs-digest").key(job((edited, ports), [reference]), reference)
    assert key != other


def test_missing_netlist_fails(netlist, tmp_path):
    print("checking a key of a job whose netlist is missing fails")
    _, ports = netlist
    cache = runner.Cache(tmp_path / "cache", "inputs-digest")
    with pytest.raises(FileNotFoundError):
        cache.key(job((tmp_path / "nonetlist.sp", ports), [sample()]), sample())


def test_garbled_entry_fails(netlist, tmp_path):
    print("checking a garbled cache entry fails instead of reading as a miss")
    cache = runner.Cache(tmp_path / "cache", "inputs-digest")
    key = cache.key(job(netlist, [sample()]), sample())
    cache.path(key).parent.mkdir(parents=True)
    cache.path(key).write_text("{not json")
    with pytest.raises(ValueError):
        cache.get(key)
