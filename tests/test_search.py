import numpy as np
import pytest

from model import search


def test_search_finds_known_best():
    units = np.linspace(1.0, 2.5, 16)[np.random.default_rng(3).permutation(16)]
    fitness = lambda mask: search.model_power(mask, 0.5, units)
    best_mask, best = search.enumerate_best(fitness)
    assert best_mask == search.bits_mask(units <= np.sort(units)[9])
    mask, value = search.search(fitness, seed=1)
    assert value == pytest.approx(best) and mask == best_mask


def test_repair_keeps_k_sel():
    rng = np.random.default_rng(0)
    for count in (0, 3, 10, 14, 16):
        bits = np.zeros(16, dtype=bool)
        bits[:count] = True
        assert search.repair(bits, rng).sum() == search.K_SEL


def test_gain_and_shortfall():
    assert search.gain_db(1.0, 2.0) == pytest.approx(3.0103, abs=1e-3)
    assert search.gain_db(2.0, 1.0) == pytest.approx(-3.0103, abs=1e-3)
    assert search.shortfall_db(2.0, 1.0) == pytest.approx(3.0103, abs=1e-3)
    with pytest.raises(search.SearchError):
        search.shortfall_db(1.0, 2.0)
    with pytest.raises(search.SearchError):
        search.gain_db(0.0, 1.0)


def test_missing_unit_fails():
    units = np.ones(16)
    units[4] = np.nan
    with pytest.raises(search.SearchError):
        search.model_power(0x03FF, 0.1, units)


def test_stored_word():
    word = search.encode(0x03FF, 2)
    assert search.decode(word) == (0x03FF, 2)
    with pytest.raises(search.SearchError):
        search.decode(word ^ 0x01000000)
    with pytest.raises(search.SearchError):
        search.decode(0)
    with pytest.raises(search.SearchError):
        search.encode(0x01FF, 1)
    bad_count = 0x01FF | 1 << 16 | search.check_byte(0x01FF, 1) << 24
    with pytest.raises(search.SearchError):
        search.decode(bad_count)
