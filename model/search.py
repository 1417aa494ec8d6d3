"""Genetic search of the pair mask on per-unit noise estimates, and the word production test stores."""
from itertools import combinations

import numpy as np

from model.plant import K_SEL

UNITS = 16
POPULATION = 40
GENERATIONS = 60
MUTATION = 0.05     # chance that each bit of a child flips


class SearchError(Exception):
    pass


# MASKS
def mask_bits(mask):
    return np.array([(mask >> unit) & 1 for unit in range(UNITS)], dtype=bool)


def bits_mask(bits):
    return int(sum(1 << unit for unit in range(UNITS) if bits[unit]))


def all_masks(k=K_SEL):
    return [sum(1 << unit for unit in units) for units in combinations(range(UNITS), k)]


def model_power(mask, rest, units):
    """The model's noise power of a mask: the rest of the oscillator plus its units' contributions."""
    units = np.asarray(units, dtype=float)
    if units.shape != (UNITS,) or not np.all(np.isfinite(units)) or np.any(units <= 0):
        raise SearchError("every unit needs a finite, positive contribution")
    if not np.isfinite(rest) or rest < 0:
        raise SearchError(f"the rest of the oscillator is {rest}")
    if bin(mask).count("1") != K_SEL or mask >> UNITS:
        raise SearchError(f"mask 0x{mask:04X} does not enable {K_SEL} of {UNITS} units")
    return rest + float(units[mask_bits(mask)].sum())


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


def search(fitness, seed, k=K_SEL, population=POPULATION, generations=GENERATIONS, mutation=MUTATION):
    """Lowest fitness found: the better half are parents, children by single-point crossover and mutation."""
    rng = np.random.default_rng(seed)
    pool = [repair(np.zeros(UNITS, dtype=bool), rng, k) for _ in range(population)]
    cache = {}

    def score(bits):
        mask = bits_mask(bits)
        if mask not in cache:
            cache[mask] = fitness(mask)
        return cache[mask]

    for _ in range(generations):
        pool.sort(key=score)
        parents = pool[:population // 2]
        children = []
        while len(parents) + len(children) < population:
            first, second = rng.choice(len(parents), 2, replace=False)
            cut = rng.integers(1, UNITS)
            child = np.concatenate([parents[first][:cut], parents[second][cut:]])
            child ^= rng.random(UNITS) < mutation
            children.append(repair(child, rng, k))
        pool = parents + children
    best = min(pool, key=score)
    return bits_mask(best), score(best)


def enumerate_best(fitness, k=K_SEL):
    return min(((fitness(mask), mask) for mask in all_masks(k)))[::-1]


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
    return db(units.max() / units.min())


# STORED WORD
def check_byte(mask, icp):
    total = (mask & 0xFF) + (mask >> 8) + icp
    return (~total) & 0xFF


def encode(mask, icp):
    """Stored word: mask in bits 15:0, icp in 17:16, the check byte in 31:24."""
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
