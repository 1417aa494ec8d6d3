#ifndef PLL_BRINGUP_H
#define PLL_BRINGUP_H

#include <stdint.h>

struct pll_bus {
    uint32_t (*read)(uint32_t addr);
    void (*write)(uint32_t addr, uint32_t value);
    void (*wait)(uint32_t cycles);      /* clk_ctl cycles */
};

struct pll_stored {
    uint16_t mask;
    int      icp;                       /* -1 when production test stored none */
};

enum pll_result {
    PLL_OK = 0,
    PLL_ERR_ID = -1,
    PLL_ERR_MASK = -2,
    PLL_ERR_CAL_FAIL = -3,
    PLL_ERR_TIMEOUT = -4,
    PLL_ERR_ICP = -5,
    PLL_ERR_STORED = -6
};

/* polls of STATUS, and clk_ctl cycles between them */
#define PLL_POLL_CYCLES     100u
#define PLL_POLL_LIMIT      60u
#define PLL_PARK_CYCLES     10u
#define PLL_PARK_LIMIT      10u

/* word stored at production test */
#define PLL_WORD_ICP_SHIFT      16
#define PLL_WORD_ICP_MASK       (3u << PLL_WORD_ICP_SHIFT)
#define PLL_WORD_ZERO_MASK      (0x3Fu << 18)
#define PLL_WORD_CHECK_SHIFT    24      /* CRC-8 of bytes 0 to 2 */
#define PLL_WORD_CRC_POLY       0x07u

int pll_stored_decode(uint32_t word, struct pll_stored *stored);
int pll_bringup(const struct pll_bus *bus, const struct pll_stored *stored, uint32_t *status);
unsigned pll_mask_count(uint32_t mask);

#endif
