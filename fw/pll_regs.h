#ifndef PLL_REGS_H
#define PLL_REGS_H

/* REGISTER MAP */
#define PLL_CTRL            0x00u
#define PLL_STATUS          0x04u
#define PLL_BAND            0x08u
#define PLL_MASK            0x0Cu
#define PLL_COUNT           0x10u
#define PLL_ID              0x14u

#define PLL_ID_VALUE        0x64170001u

/* CTRL */
#define PLL_CTRL_ENABLE     (1u << 0)
#define PLL_CTRL_START      (1u << 1)   /* self-clearing */
#define PLL_CTRL_MANUAL     (1u << 2)
#define PLL_CTRL_RELOCK     (1u << 3)
#define PLL_CTRL_ICP_SHIFT  4
#define PLL_CTRL_ICP_MASK   (3u << PLL_CTRL_ICP_SHIFT)
#define PLL_CTRL_TEST_HOLD  (1u << 6)

/* STATUS */
#define PLL_STATUS_LOCKED       (1u << 0)
#define PLL_STATUS_LOSS         (1u << 1)   /* sticky, write 1 to clear */
#define PLL_STATUS_CAL_DONE     (1u << 2)
#define PLL_STATUS_CAL_FAIL     (1u << 3)
#define PLL_STATUS_CAUSE_SHIFT  4
#define PLL_STATUS_CAUSE_MASK   (3u << PLL_STATUS_CAUSE_SHIFT)
#define PLL_STATUS_STATE_SHIFT  8
#define PLL_STATUS_STATE_MASK   (15u << PLL_STATUS_STATE_SHIFT)
#define PLL_STATUS_MASK_ERROR   (1u << 12)  /* sticky, write 1 to clear */

/* STATUS state field */
#define PLL_STATE_OFF           0u
#define PLL_STATE_BIAS          1u
#define PLL_STATE_VCO           2u
#define PLL_STATE_DIVIDERS      3u
#define PLL_STATE_SEARCH        4u
#define PLL_STATE_MANUAL        5u
#define PLL_STATE_ACQUIRE       6u
#define PLL_STATE_LOCKED        7u
#define PLL_STATE_FAILED        8u

/* fail causes */
#define PLL_CAUSE_NO_TUNING     1u
#define PLL_CAUSE_RANGE_END     2u
#define PLL_CAUSE_TIMEOUT       3u

#define PLL_K_SEL           10u         /* pairs every mask enables */
#define PLL_ICP_DEFAULT     1u

#endif
