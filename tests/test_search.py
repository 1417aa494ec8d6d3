import numpy as np
import pytest

from model import search


def flat_model(quiet, rest=0.0):
    ones = np.ones(search.UNITS)
    return search.ArrayModel(ones, ones, np.asarray(quiet, dtype=float), 1.0, rest)


def exact_reader(model):
    return lambda mask: search.db(model.power(mask))


# ---- MODEL OF A MASK ----

def test_split_holds_the_tail_and_favours_the_strong_unit():
    strength = np.ones(16)
    strength[0] = 1.1
    model = search.ArrayModel(strength, np.ones(16), np.ones(16), 1.0, 0.0)
    currents = model.currents([0x03FF, 0xFFC0])
    assert currents.sum(axis=1) == pytest.approx([10.0, 10.0])
    # tail 10 * 16.1 / 16, shift (10.0625 - 10.1) / 10 on every enabled unit
    assert currents[0, 0] == pytest.approx((1.1 - 0.00375) / 1.00625)
    assert currents[0, 1] == pytest.approx((1.0 - 0.00375) / 1.00625)
    assert currents[1, 0] == 0.0 and currents[1, 6] == pytest.approx(1.0)


def test_noise_linear_in_current_is_the_same_for_every_mask():
    rng = np.random.default_rng(4)
    strength, slope = rng.normal(1.0, 0.02, 16), rng.normal(3.0, 0.1, 16)
    masks = search.all_masks()
    linear = search.ArrayModel(strength, slope, np.ones(16), 1.0, 0.5).powers(masks)
    assert np.ptp(linear) < 1e-12
    square = search.ArrayModel(strength, slope, np.ones(16), 2.0, 0.5).powers(masks)
    assert np.ptp(square) > 1e-4


def test_model_power_of_known_units():
    quiet = np.arange(1.0, 17.0)
    model = flat_model(quiet, rest=2.0)
    assert model.power(0x03FF) == pytest.approx(2.0 + 55.0)
    assert model.power(0xFFC0) == pytest.approx(2.0 + 115.0)


def test_missing_or_garbled_unit_fails():
    quiet = np.ones(16)
    quiet[4] = np.nan
    with pytest.raises(search.SearchError):
        flat_model(quiet)
    with pytest.raises(search.SearchError):
        flat_model(np.ones(15))
    with pytest.raises(search.SearchError):
        flat_model(np.ones(16)).power(0x01FF)
    with pytest.raises(search.SearchError):
        search.ArrayModel(np.ones(16), np.ones(16), np.ones(16), float("nan"), 0.0)


def test_fit_exponent_in_both_signs():
    current = np.linspace(0.97, 1.03, 12)
    for exponent in (1.5, -0.7):
        found, correlation = search.fit_exponent(current, 3e-13 * current ** exponent)
        assert found == pytest.approx(exponent)
        assert correlation == pytest.approx(np.sign(exponent))
    with pytest.raises(search.SearchError, match="equal currents"):
        search.fit_exponent(np.ones(5), np.arange(1.0, 6.0))
    with pytest.raises(search.SearchError):
        search.fit_exponent([1.0, 1.1], [1.0, 2.0])


def test_best_mask_in_both_orders():
    rising = np.arange(1.0, 17.0)
    for quiet, expected in ((rising, 0x03FF), (rising[::-1], 0xFFC0)):
        model = flat_model(quiet)
        assert search.best_mask(model) == (expected, pytest.approx(55.0))
        assert search.enumerate_best(model.power) == (expected, pytest.approx(55.0))


# ---- MASKS AND DESIGN ----

def test_repair_keeps_k_sel():
    rng = np.random.default_rng(0)
    for count in (0, 3, 10, 14, 16):
        bits = np.zeros(16, dtype=bool)
        bits[:count] = True
        assert search.repair(bits, rng).sum() == search.K_SEL


def test_rotate():
    assert search.rotate(0x8001, 1) == 0x0003
    assert search.rotate(0x8001, -1) == 0xC000
    assert search.rotate(0x03FF, 16) == 0x03FF


def test_design_enables_every_unit_equally_and_separates_them():
    masks = search.design_masks()
    matrix = search.mask_matrix(masks)
    assert len(set(masks)) == 16 and np.all(matrix.sum(axis=0) == 10)
    effects = np.linspace(0.5, 2.0, 16)[np.random.default_rng(2).permutation(16)]
    readings = search.db(matrix @ effects)
    assert search.fit_effects(masks, readings) == pytest.approx(effects)


def test_design_that_cannot_separate_the_units_fails():
    # rotations of ten adjacent units have a zero at the alternating pattern
    with pytest.raises(search.SearchError, match="cannot separate"):
        search.fit_effects(search.design_masks(0x03FF), np.zeros(16))


def test_fitted_masks_take_the_lowest_effects():
    effects = np.ones(16)
    effects[[2, 5, 11, 12, 14, 15]] = 3.0
    assert search.fitted_masks(effects, 1) == [0xFFFF & ~(1 << 2 | 1 << 5 | 1 << 11 | 1 << 12 | 1 << 14 | 1 << 15)]
    assert search.fitted_masks(-effects, 1) != search.fitted_masks(effects, 1)


# ---- READINGS AND SEARCH ----

def test_readings_keep_the_budget_and_refuse_a_bad_reading():
    readings = search.Readings(lambda mask: -110.0, budget=2)
    readings.take(0x03FF)
    readings.take(0x07FE)
    readings.take(0x03FF)
    assert readings.count == 2
    with pytest.raises(search.SearchError, match="budget"):
        readings.take(0x0FFC)
    with pytest.raises(search.SearchError, match="no first reading"):
        readings.read_again(0x0FFC)
    assert readings.read_again(0x03FF) == -110.0 and readings.count == 3
    with pytest.raises(search.SearchError):
        search.Readings(lambda mask: float("nan"), budget=2).take(0x03FF)


def test_search_finds_the_best_mask_of_clear_units():
    quiet = np.linspace(1.0, 2.5, 16)[np.random.default_rng(3).permutation(16)]
    model = flat_model(quiet, rest=5.0)
    best, _ = search.best_mask(model)
    noise = np.random.default_rng(11)
    picked = search.select(lambda mask: search.db(model.power(mask)) + 0.02 * noise.standard_normal(), 1, 0.1)
    assert picked["chosen"] == picked["stored"] == best
    assert picked["evaluations"] <= search.BUDGET
    assert picked["reads"] == picked["evaluations"] + search.FINALISTS * search.REREADS + 2 * search.CONFIRM


def test_search_in_both_orders():
    rising = np.arange(1.0, 17.0)
    for quiet, expected in ((rising, 0x03FF), (rising[::-1], 0xFFC0)):
        picked = search.select(exact_reader(flat_model(quiet)), 4, 0.1)
        assert picked["chosen"] == expected


def test_search_is_repeatable_and_keeps_k_sel():
    model = flat_model(np.random.default_rng(8).lognormal(0.0, 0.5, 16), rest=10.0)
    noise = [np.random.default_rng(1), np.random.default_rng(1)]
    first, second = (search.select(lambda mask, n=n: search.db(model.power(mask)) + 0.1 * n.standard_normal(), 9, 0.1)
                     for n in noise)
    assert first["chosen"] == second["chosen"] and first["reads"] == second["reads"]
    assert bin(first["chosen"]).count("1") == search.K_SEL
    assert len(search.all_masks()) == 8008


def test_genetic_search_stops_at_the_budget():
    model = flat_model(np.random.default_rng(5).lognormal(0.0, 0.3, 16))
    for budget in (40, 48, 80):
        picked = search.select(exact_reader(model), 2, 0.1, budget=budget)
        assert picked["evaluations"] == budget
    with pytest.raises(search.SearchError, match="no room"):
        search.select(exact_reader(model), 2, 0.1, budget=20)


def test_default_is_stored_unless_the_chosen_beats_it_by_the_repeatability():
    quiet = np.linspace(1.0, 1.3, 16)
    quiet[[10, 11, 12]] = 0.5
    model = flat_model(quiet, rest=1.0)
    best, _ = search.best_mask(model)
    assert best == 0x1C7F
    gain = search.db(model.power(search.DEFAULT_MASK) / model.power(best))
    picked = search.select(exact_reader(model), 3, gain - 0.05)
    assert (picked["chosen"], picked["stored"]) == (best, best)
    assert picked["margin_db"] == pytest.approx(gain)
    picked = search.select(exact_reader(model), 3, gain + 0.05)
    assert (picked["chosen"], picked["stored"]) == (best, search.DEFAULT_MASK)


def test_a_lucky_first_reading_is_not_reported():
    model = flat_model(np.ones(16), rest=1.0)
    lucky = search.design_masks()[5]
    counts = {}

    def read(mask):
        counts[mask] = counts.get(mask, 0) + 1
        return search.db(model.power(mask)) - (1.0 if mask == lucky and counts[mask] == 1 else 0.0)

    picked = search.select(read, 6, 0.1)
    assert picked["first_db"] == pytest.approx(search.db(model.power(picked["chosen"])) - (picked["chosen"] == lucky))
    assert picked["chosen_db"] == pytest.approx(search.db(model.power(picked["chosen"])))
    assert picked["stored"] == search.DEFAULT_MASK


# ---- FIGURES ----

def test_gain_and_shortfall():
    assert search.gain_db(1.0, 2.0) == pytest.approx(3.0103, abs=1e-3)
    assert search.gain_db(2.0, 1.0) == pytest.approx(-3.0103, abs=1e-3)
    assert search.shortfall_db(2.0, 1.0) == pytest.approx(3.0103, abs=1e-3)
    with pytest.raises(search.SearchError):
        search.shortfall_db(1.0, 2.0)
    with pytest.raises(search.SearchError):
        search.gain_db(0.0, 1.0)


def test_spread_of_units():
    units = np.ones(16)
    units[5] = 4.0
    assert search.spread_db(units) == pytest.approx(6.0206, abs=1e-3)
    assert search.spread_db(units[::-1]) == pytest.approx(6.0206, abs=1e-3)
    units[7] = 0.0
    with pytest.raises(search.SearchError):
        search.spread_db(units)


# ---- STORED WORD ----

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
