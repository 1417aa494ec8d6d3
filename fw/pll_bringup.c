#include "pll_bringup.h"
#include "pll_regs.h"

unsigned pll_mask_count(uint32_t mask)
{
    unsigned count = 0;

    for (; mask != 0; mask &= mask - 1)
        count++;
    return count;
}

static uint8_t crc8(const uint8_t *data, unsigned length)
{
    uint8_t crc = 0;
    unsigned bit;

    while (length--) {
        crc ^= *data++;
        for (bit = 0; bit < 8; bit++)
            crc = (uint8_t)(crc & 0x80u ? (crc << 1u) ^ PLL_WORD_CRC_POLY : (unsigned)crc << 1u);
    }
    return crc;
}

/* A refused word leaves no mask, which pll_bringup refuses in turn. */
int pll_stored_decode(uint32_t word, struct pll_stored *stored)
{
    uint8_t data[3] = { (uint8_t)word, (uint8_t)(word >> 8), (uint8_t)(word >> 16) };
    uint32_t mask = word & 0xFFFFu;
    uint32_t icp = (word & PLL_WORD_ICP_MASK) >> PLL_WORD_ICP_SHIFT;

    stored->mask = 0;
    stored->icp = -1;
    if ((word & PLL_WORD_ZERO_MASK) != 0 || word >> PLL_WORD_CHECK_SHIFT != crc8(data, 3))
        return PLL_ERR_STORED;
    if (pll_mask_count(mask) != PLL_K_SEL)
        return PLL_ERR_MASK;
    stored->mask = (uint16_t)mask;
    stored->icp = (int)icp;
    return PLL_OK;
}

static int fail(const struct pll_bus *bus, int result)
{
    /* park the loop: bias, oscillator and dividers off, hold high */
    bus->write(PLL_CTRL, 0);
    return result;
}

/* The logic refuses MASK from its bias state to the end of a search, so a loop left running by an
 * earlier start is parked first. */
static int park(const struct pll_bus *bus)
{
    unsigned poll;

    bus->write(PLL_CTRL, 0);
    for (poll = 0; poll < PLL_PARK_LIMIT; poll++) {
        uint32_t status = bus->read(PLL_STATUS);

        if ((status & PLL_STATUS_STATE_MASK) >> PLL_STATUS_STATE_SHIFT == PLL_STATE_OFF)
            return PLL_OK;
        bus->wait(PLL_PARK_CYCLES);
    }
    return PLL_ERR_TIMEOUT;
}

int pll_bringup(const struct pll_bus *bus, const struct pll_stored *stored, uint32_t *status)
{
    uint32_t ctrl;
    unsigned icp = PLL_ICP_DEFAULT;
    unsigned poll;

    *status = 0;
    if (bus->read(PLL_ID) != PLL_ID_VALUE)
        return PLL_ERR_ID;

    /* STORED MASK AND ICP */
    if (pll_mask_count(stored->mask) != PLL_K_SEL)
        return PLL_ERR_MASK;
    if (stored->icp < -1 || stored->icp > 3)
        return PLL_ERR_ICP;
    if (park(bus) != PLL_OK)
        return PLL_ERR_TIMEOUT;
    bus->write(PLL_STATUS, PLL_STATUS_MASK_ERROR);
    bus->write(PLL_MASK, stored->mask);
    if ((bus->read(PLL_STATUS) & PLL_STATUS_MASK_ERROR) || bus->read(PLL_MASK) != stored->mask)
        return PLL_ERR_MASK;
    if (stored->icp >= 0)
        icp = (unsigned)stored->icp;

    /* START AND SUPERVISE */
    ctrl = PLL_CTRL_ENABLE | PLL_CTRL_RELOCK | (icp << PLL_CTRL_ICP_SHIFT);
    bus->write(PLL_CTRL, ctrl | PLL_CTRL_START);

    for (poll = 0; poll < PLL_POLL_LIMIT; poll++) {
        bus->wait(PLL_POLL_CYCLES);
        *status = bus->read(PLL_STATUS);
        if (*status & PLL_STATUS_CAL_FAIL)
            return fail(bus, PLL_ERR_CAL_FAIL);
        if (*status & PLL_STATUS_LOCKED) {
            bus->write(PLL_STATUS, PLL_STATUS_LOSS);
            return PLL_OK;
        }
    }
    return fail(bus, PLL_ERR_TIMEOUT);
}
