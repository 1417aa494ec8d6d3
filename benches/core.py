"""Mask and accept window of the oscillator core, in one place for every bench."""

K_SEL = 10                  # pairs enabled by every mask
ACCEPT = (0.35, 0.65)       # start-up accept window, vacc_lo and vacc_hi as shares of vdd


def default_mask():
    """The mask that the benches use before production test has chosen one: the lowest K_SEL pairs."""
    return (1 << K_SEL) - 1


def pair_count(mask):
    if not 0 <= mask < 1 << 16:
        raise ValueError(f"mask 0x{mask:x} is not a 16-bit value")
    return bin(mask).count("1")
