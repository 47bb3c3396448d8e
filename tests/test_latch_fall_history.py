# Latch data fall after a rise

from pathlib import Path

import pytest

from mocorr import kit as kitmod
from test_second_deck import agrees, read_measures, run_check_deck
from test_sequential_decks import difference, run_product, table_of

CELL = "sg13g2_dlhq_1"
TABLE = "sg13g2_dlhq_1.transparent_arc.D"
DECK = Path(__file__).parent / "cases" / "latch_fall_history.sp"

# Point of the deck as slew (ps), load (fF), supply (V), temperature (C)
POINT = (251.7, 3.8, 1.2, 25.0)

# Settled edges against the product's deck
TOLERANCE = 0.0005

# Fall 10 ns after a rise against the settled fall, in %, and its allowed spread in points
HISTORY_EFFECT = -0.89
HISTORY_SPREAD = 0.10

DELAYS = ["settled_fall_delay", "history_rise_delay", "history_fall_delay"]

# Output levels as a share of the supply
LEVELS = {"settled_one": 1, "settled_zero": 0, "history_zero": 0, "history_one": 1, "history_last": 0}


def near_effect(percent):
    return abs(percent - HISTORY_EFFECT) <= HISTORY_SPREAD


@pytest.fixture(scope="module")
def kit():
    return kitmod.find_kit()


@pytest.fixture(scope="module")
def measured(kit, tmp_path_factory):
    """The history deck and the product's deck at POINT, each run once."""
    folder = tmp_path_factory.mktemp("latch-fall-history")
    print(f"running {DECK.name} at {POINT}")
    log = run_check_deck(kit, DECK, folder / "history", CELL)
    delays = read_measures(log, DELAYS)
    levels = {name: value * 1e-12 for name, value in read_measures(log, list(LEVELS)).items()}
    print(f"running the product's transparent deck of {CELL} at {POINT}")
    _, product, failures, _ = run_product(kit, CELL, table_of(kit, CELL, TABLE), POINT, folder / "product")
    assert not failures, failures[0].reason
    return delays, levels, product


# Limits and readers

def test_limits():
    print("checking the 0.05 % agreement and the history spread just inside and just outside, in both orders")
    assert agrees(100.049, 100.0, TOLERANCE) and agrees(100.0, 100.049, TOLERANCE)
    assert not agrees(100.051, 100.0, TOLERANCE) and not agrees(100.0, 100.051, TOLERANCE)
    assert near_effect(-0.98) and near_effect(-0.80)
    assert not near_effect(-1.0) and not near_effect(-0.78)


HISTORY_LOG = """\
settled_fall_delay  =  2.241711e-10 targ=  2.433921e-09 trig=  2.209750e-09
history_rise_delay  =  garbled
"""


def test_garbled_log():
    print("checking a garbled and a missing delay of the history deck both fail")
    with pytest.raises(ValueError, match="history_rise_delay reads 'garbled'"):
        read_measures(HISTORY_LOG, DELAYS)
    with pytest.raises(ValueError, match="history_fall_delay is missing"):
        read_measures(HISTORY_LOG, ["settled_fall_delay", "history_fall_delay"])


def test_missing_deck(kit, tmp_path):
    print("checking a missing history deck is an error")
    with pytest.raises(FileNotFoundError, match="nohistory.sp is missing"):
        run_check_deck(kit, tmp_path / "nohistory.sp", tmp_path / "run", CELL)


# History deck against the product's deck

def test_levels(measured):
    _, levels, _ = measured
    vdd = POINT[2]
    print(f"checking the output levels of {DECK.name}")
    for name, share in LEVELS.items():
        print(f"  {name:14s} {levels[name]:.4g} V, expected {share * vdd:.4g} V")
        assert abs(levels[name] - share * vdd) <= 0.1 * vdd, f"{name} is not at its rail"


@pytest.mark.parametrize("delay, response", [("settled_fall_delay", "D-Q.cell_fall"),
                                             ("history_rise_delay", "D-Q.cell_rise")])
def test_settled_edges(measured, delay, response):
    delays, _, product = measured
    print(f"checking {delay} against the product's {response} within 0.05 %")
    print(f"  product {product[response]:9.6g} ps  history deck {delays[delay]:9.6g} ps  "
          f"difference {difference(product[response], delays[delay]):+.3f} %")
    assert agrees(product[response], delays[delay], TOLERANCE)


def test_fall_after_rise(measured):
    delays, _, product = measured
    effect = difference(delays["history_fall_delay"], product["D-Q.cell_fall"])
    print(f"checking the fall 10 ns after a rise is {HISTORY_EFFECT:+.2f} % against the product's fall, "
          f"within {HISTORY_SPREAD:.2f} points")
    print(f"  product {product['D-Q.cell_fall']:9.6g} ps  after a rise {delays['history_fall_delay']:9.6g} ps  "
          f"difference {effect:+.3f} %")
    assert near_effect(effect), f"the fall after a rise moved by {effect:+.3f} %"
