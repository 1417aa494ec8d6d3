"""Mask search of production test, the model of a mask's noise, and the word production test stores."""
from itertools import combinations

import numpy as np

from model.plant import K_SEL

UNITS = 16
DEFAULT_MASK = (1 << K_SEL) - 1     # the mask register's reset value
POPULATION = 16
MUTATION = 0.05         # chance that each bit of a child flips
GENERATIONS = 40        # a cap for pools whose children only repeat masks already read
BUDGET = 48             # distinct masks read on one part
FINALISTS = 3
REREADS = 2
CONFIRM = 4
# Rotations of this base enable every unit ten times and leave no pattern unseen: the smallest magnitude
# of its discrete Fourier transform away from zero is sqrt(2), the largest any ten-of-sixteen base reaches.
DESIGN_BASE = 0x32BF


class SearchError(Exception):
    pass


# MASKS
def mask_bits(mask):
    return np.array([(mask >> unit) & 1 for unit in range(UNITS)], dtype=bool)


def bits_mask(bits):
    return int(sum(1 << unit for unit in range(UNITS) if bits[unit]))


def all_masks(k=K_SEL):
    return [sum(1 << unit for unit in units) for units in combinations(range(UNITS), k)]


def check_mask(mask, k=K_SEL):
    if not 0 <= mask < 1 << UNITS or bin(mask).count("1") != k:
        raise SearchError(f"mask 0x{mask:04X} does not enable {k} of {UNITS} units")
    return mask


def mask_matrix(masks, k=K_SEL):
    return np.array([mask_bits(check_mask(int(mask), k)) for mask in masks], dtype=float).reshape(-1, UNITS)


def rotate(mask, shift):
    shift %= UNITS
    return ((mask << shift) | (mask >> (UNITS - shift))) & ((1 << UNITS) - 1)


# MODEL OF A MASK
def positive_units(values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (UNITS,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise SearchError(f"every unit needs a finite, positive {name}")
    return values


class ArrayModel:
    """Noise power of a mask with the tail current fixed and the gate and source nodes shared.

    A unit carries strength + slope * shift, where shift is the common gate voltage that makes the enabled
    units' currents add up to the tail's. Its noise power is quiet * (current / mean unit current) ** exponent,
    and the rest of the oscillator is the same for every mask."""

    def __init__(self, strength, slope, quiet, exponent, rest, k=K_SEL):
        self.strength = positive_units(strength, "current")
        self.slope = positive_units(slope, "transconductance")
        self.quiet = positive_units(quiet, "noise power")
        if not np.isfinite(exponent):
            raise SearchError(f"the noise exponent {exponent} is not a number")
        if not np.isfinite(rest) or rest < 0:
            raise SearchError(f"the rest of the oscillator is {rest}")
        self.exponent, self.rest, self.k = float(exponent), float(rest), k
        self.tail = k * float(self.strength.mean())

    def currents(self, masks):
        """Each unit's current over the mean enabled unit's, one row a mask, zero where disabled."""
        enabled = mask_matrix(masks, self.k)
        shift = (self.tail - enabled @ self.strength) / (enabled @ self.slope)
        current = self.strength + shift[:, None] * self.slope
        if np.any(current[enabled > 0] <= 0):
            raise SearchError("a unit's current falls to zero in the split")
        return enabled * current / (self.tail / self.k)

    def unit_powers(self, masks):
        relative = self.currents(masks)
        scaled = np.power(relative, self.exponent, out=np.zeros_like(relative), where=relative > 0)
        return self.quiet * scaled

    def powers(self, masks):
        return self.rest + self.unit_powers(masks).sum(axis=1)

    def power(self, mask):
        return float(self.powers([mask])[0])


def fit_exponent(relative, powers):
    """Exponent of a unit's noise power in its current, and the correlation of their logarithms."""
    x, y = np.log(np.asarray(relative, dtype=float)), np.log(np.asarray(powers, dtype=float))
    if x.shape != y.shape or x.size < 3 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise SearchError("the exponent needs three or more positive currents and powers")
    if np.ptp(x) == 0:
        raise SearchError("the units carry equal currents, so their noise says nothing of the exponent")
    slope = np.polyfit(x, y, 1)[0]
    return float(slope), float(np.corrcoef(x, y)[0, 1])


def best_mask(model, k=K_SEL):
    masks = all_masks(k)
    powers = model.powers(masks)
    index = int(np.argmin(powers))
    return masks[index], float(powers[index])


def enumerate_best(fitness, k=K_SEL):
    return min(((fitness(mask), mask) for mask in all_masks(k)))[::-1]


# SEARCH
def repair(bits, rng, k=K_SEL):
    """Flip randomly chosen bits of the surplus kind until exactly k are set."""
    bits = bits.copy()
    surplus = int(bits.sum()) - k
    if surplus > 0:
        bits[rng.choice(np.flatnonzero(bits), surplus, replace=False)] = False
    elif surplus < 0:
        bits[rng.choice(np.flatnonzero(~bits), -surplus, replace=False)] = True
    return bits


def design_masks(base=DESIGN_BASE):
    return [rotate(base, shift) for shift in range(UNITS)]


def fit_effects(masks, readings_db):
    """Each unit's share of the read noise power, by least squares over masks that enable k units each."""
    design = mask_matrix(masks, bin(int(masks[0])).count("1"))
    if np.linalg.matrix_rank(design) < UNITS:
        raise SearchError(f"{len(masks)} masks cannot separate {UNITS} units")
    power = 10 ** (np.asarray(readings_db, dtype=float) / 10)
    return np.linalg.lstsq(design, power, rcond=None)[0]


def fitted_masks(effects, count, k=K_SEL):
    masks = all_masks(k)
    order = np.argsort(mask_matrix(masks, k) @ np.asarray(effects, dtype=float), kind="stable")
    return [masks[index] for index in order[:count]]


class Readings:
    """Every reading of every mask, with the budget on distinct masks."""

    def __init__(self, read, budget):
        self.read, self.budget, self.values = read, budget, {}

    def take(self, mask, again=False):
        if mask not in self.values:
            if len(self.values) >= self.budget:
                raise SearchError(f"the budget of {self.budget} masks is spent")
            self.values[mask] = []
        if again or not self.values[mask]:
            value = float(self.read(mask))
            if not np.isfinite(value):
                raise SearchError(f"mask 0x{mask:04X} read {value}")
            self.values[mask].append(value)
        return float(np.mean(self.values[mask]))

    def read_again(self, mask):
        if mask not in self.values:
            raise SearchError(f"mask 0x{mask:04X} has no first reading to repeat")
        self.take(mask, again=True)
        return self.values[mask][-1]

    def full(self, mask):
        return mask not in self.values and len(self.values) >= self.budget

    @property
    def count(self):
        return sum(len(values) for values in self.values.values())


def genetic(readings, rng, first, k=K_SEL, population=POPULATION, mutation=MUTATION, generations=GENERATIONS):
    """The better half are parents, children by single-point crossover, mutation and repair; returns the
    generations run. A child that repeats a mask of the pool is drawn again, and the search ends when a new
    mask would overrun the budget."""
    pool = [mask_bits(mask) for mask in first]
    for mask in first:
        readings.take(mask)
    for generation in range(generations):
        pool.sort(key=lambda bits: readings.take(bits_mask(bits)))
        parents = pool[:population // 2]
        children, seen = [], {bits_mask(bits) for bits in parents}
        for _ in range(50 * population):
            if len(parents) + len(children) >= population:
                break
            first_parent, second_parent = rng.choice(len(parents), 2, replace=False)
            cut = rng.integers(1, UNITS)
            child = np.concatenate([parents[first_parent][:cut], parents[second_parent][cut:]])
            child ^= rng.random(UNITS) < mutation
            child = repair(child, rng, k)
            mask = bits_mask(child)
            if mask in seen:
                continue
            if readings.full(mask):
                return generation
            readings.take(mask)
            seen.add(mask)
            children.append(child)
        pool = parents + children
    return generations


def select(read, seed, repeatability_db, budget=BUDGET, default=DEFAULT_MASK, finalists=FINALISTS,
           rereads=REREADS, confirm=CONFIRM, k=K_SEL, population=POPULATION):
    """Mask search on readings in dB: the default, a fitted design, its best masks as the first generation,
    and the genetic search. The best masks by their first reading are read again and the lowest is chosen;
    the chosen and the default are then read once more, and the chosen is stored only if these last
    readings put it lower than the default by more than the repeatability.

    Each choice among noisy readings favours a reading that came out low, so no reading that took part in
    a choice is reported as a mask's noise or used in the next decision."""
    if budget < UNITS + population + 1:
        raise SearchError(f"a budget of {budget} masks leaves no room for the design and a generation")
    rng = np.random.default_rng(seed)
    readings = Readings(read, budget)
    readings.take(default)
    design = design_masks()
    for mask in design:
        readings.take(mask)
    effects = fit_effects(design, [readings.values[mask][0] for mask in design])
    first = fitted_masks(effects, population, k)
    generations = genetic(readings, rng, first, k, population)

    # finalists, read again
    finals = sorted(readings.values, key=lambda mask: readings.values[mask][0])[:finalists]
    again = {mask: float(np.mean([readings.read_again(mask) for _ in range(rereads)])) for mask in finals}
    chosen = min(finals, key=again.get)

    # chosen against the default
    if chosen == default:
        margin, chosen_db, default_db = 0.0, again[chosen], again[chosen]
    else:
        chosen_db = float(np.mean([readings.read_again(chosen) for _ in range(confirm)]))
        default_db = float(np.mean([readings.read_again(default) for _ in range(confirm)]))
        margin = default_db - chosen_db
    stored = chosen if margin > repeatability_db else default
    return {"chosen": chosen, "stored": stored, "evaluations": len(readings.values), "reads": readings.count,
            "generations": generations, "first_db": readings.values[chosen][0], "chosen_db": chosen_db,
            "default_db": default_db, "margin_db": margin, "finalists": finals, "effects": effects}


# FIGURES
def db(ratio):
    return 10.0 * np.log10(ratio)


def gain_db(chosen, mean_random):
    """Gain of the chosen mask over the mean noise power of random masks, positive when lower."""
    if not (chosen > 0 and mean_random > 0):
        raise SearchError(f"powers {chosen} and {mean_random} must be positive")
    return db(mean_random / chosen)


def shortfall_db(chosen, best):
    if not (chosen > 0 and best > 0) or chosen < best * (1 - 1e-12):
        raise SearchError(f"the chosen power {chosen} is below the best {best}")
    return db(chosen / best)


def spread_db(units):
    units = np.asarray(units, dtype=float)
    if units.size == 0 or not np.all(np.isfinite(units)) or np.any(units <= 0):
        raise SearchError("every unit needs a finite, positive contribution")
    return db(units.max() / units.min())


# STORED WORD
def crc8(data, polynomial=0x07):
    """CRC-8 of a byte sequence, most significant bit first, zero start, no final inversion."""
    crc = 0
    for byte in data:
        crc ^= byte
        for _ in range(8):
            crc = ((crc << 1) ^ polynomial if crc & 0x80 else crc << 1) & 0xFF
    return crc


def check_byte(mask, icp):
    return crc8([mask & 0xFF, mask >> 8, icp])


def encode(mask, icp):
    """Stored word: mask in bits 15:0, icp in 17:16, the CRC-8 of bytes 0 to 2 in 31:24."""
    if bin(mask).count("1") != K_SEL or not 0 <= mask < 1 << UNITS:
        raise SearchError(f"mask 0x{mask:04X} does not enable {K_SEL} units")
    if icp not in range(4):
        raise SearchError(f"icp {icp} is not a 2-bit code")
    return mask | icp << 16 | check_byte(mask, icp) << 24


def decode(word):
    mask, icp = word & 0xFFFF, (word >> 16) & 3
    if (word >> 18) & 0x3F:
        raise SearchError(f"stored word 0x{word:08X} has bits set in 23:18")
    if word >> 24 != check_byte(mask, icp):
        raise SearchError(f"stored word 0x{word:08X} fails its check")
    if bin(mask).count("1") != K_SEL:
        raise SearchError(f"stored mask 0x{mask:04X} does not enable {K_SEL} units")
    return mask, icp
