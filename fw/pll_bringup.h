/*
 * pll_bringup.h: bring-up code of the Slorq PLL (C99; it also builds as C++).
 *
 * The code reaches the PLL only through its APB register block, by the two
 * accessors of pll_bus_t, which the platform provides (on silicon: loads and
 * stores at the block's base; in the tests: a bus-functional master that
 * runs the APB protocol on the logic's clock). Offsets, masks and reset
 * values come from pll_regs.h, generated from the register map.
 *
 * What it does (pll_bringup):
 *   1. reads id and checks the magic and the map's version;
 *   2. switches the PLL off if it was on (enable low: every analog block
 *      off, the sequencer to its off state);
 *   3. pump-current table: programs the 16 codes given and reads them back,
 *      or, with none given, checks the table's reset values;
 *   4. writes the lock detector's thresholds and reads them back;
 *   5. sets enable with no band or pump override: the logic's sequencer
 *      powers up bias, oscillator, divider and pump, runs the band search
 *      (binary search of the band against the reference with vtune held),
 *      aligns the phase and closes the loop;
 *   6. polls status, a bounded number of reads, until lock, a failed
 *      calibration or a failed lock; on a failed calibration it reports the
 *      band where the search ended and the direction of the miss (status
 *      cal_dir); on a failed lock (status lock_fail: the logic's sequencer
 *      stopped after 3 acquisitions in a row without lock, each followed by
 *      a new search) it reports that, with the band and the count of
 *      acquisitions without lock (status acq_timeouts), and does not
 *      restart; on no outcome within the bound it restarts (ctrl restart)
 *      up to a bounded number of times, then reports the time-out;
 *   7. reports band, pump code (the table's entry for the band, or the
 *      override), status and the loss-of-lock count in pll_result_t.
 * On a failed calibration the PLL is left in its failed state (everything
 * on, vtune held, status readable); pll_disable switches it off.
 * pll_monitor is called periodically once locked: it reads status once,
 * and when lock was lost (the loss-of-lock count moved or lock is low) it
 * waits, bounded, for the sequencer's own new search and relock, then
 * clears the count and reads it back, bounded: a count that does not read
 * 0 is reported (PLL_ERR_CLEAR_LOL); a failed new search or lock is
 * reported as in bring-up.
 *
 * Spread-spectrum mode (pll_ssc_enable, pll_ssc_disable): the triangular
 * down-spread of the register ssc (depth code, 0.049 % a code up to 10, the
 * 0.5 % setting: a bottom of 4900 ppm, 100 ppm inside the 0.5 % bound for the
 * loop's overshoot at each turn of the triangle;
 * period in reference cycles). pll_ssc_enable checks its arguments, writes
 * the fields with en low, then sets en, and waits, bounded, for status
 * dsm_on (the logic has latched the fields and computed the profile's step:
 * about 35 logic cycles) and, when the PLL is locked, ssc_run (the profile
 * runs from its midpoint). Called before pll_bringup, the band search and
 * the acquisition run at the spread's centre and the profile starts on
 * lock. pll_ssc_disable clears en (the fields kept) and waits, bounded, for
 * dsm_on low: integer mode, the divider's modulus 32 again.
 *
 * Every wait is a bounded count of status reads (never a loop without a
 * bound). One APB read takes at least two cycles of the logic's clock (the
 * reference / 2, 15.6 ns at 128 MHz), so lock_poll_max reads last at least
 * lock_poll_max * 31 ns.
 */
#ifndef PLL_BRINGUP_H
#define PLL_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* APB access: byte offset from the block's base, 32-bit data. Each returns
 * 0 on success, nonzero when the slave answered with an error (pslverr). */
typedef struct {
  void *ctx;
  int (*read32)(void *ctx, uint32_t offset, uint32_t *value);
  int (*write32)(void *ctx, uint32_t offset, uint32_t value);
} pll_bus_t;

/* return codes */
#define PLL_OK                0   /* locked (pll_monitor: locked, no loss seen) */
#define PLL_RELOCKED          1   /* pll_monitor: lock was lost and is back */
#define PLL_ERR_BUS          -1   /* an access ended with a slave error */
#define PLL_ERR_ID           -2   /* id register: not a Slorq block or another map version */
#define PLL_ERR_TABLE        -3   /* pump-current table: reset value or read-back differs */
#define PLL_ERR_CFG          -4   /* lock thresholds read back differ, or a bad argument */
#define PLL_ERR_CAL_FAIL     -5   /* band search failed: no band reaches 32 x fref */
#define PLL_ERR_LOCK_TIMEOUT -6   /* no lock within the poll bound (and the restarts) */
#define PLL_ERR_OFF          -7   /* not enabled, or switched off during a wait */
#define PLL_ERR_STATE        -8   /* pll_disable: the sequencer did not reach off within its bound */
#define PLL_ERR_LOCK_FAIL    -9   /* no lock in the logic's acquisitions (status lock_fail) */
#define PLL_ERR_CLEAR_LOL    -10  /* pll_monitor: the loss-of-lock count did not read 0 after clear_lol */
#define PLL_ERR_SSC          -11  /* the spread's fields read back differ, or status dsm_on / ssc_run not reached */

/* spread-spectrum mode: limits of pll_ssc_enable's arguments */
#define PLL_SSC_DEPTH_MAX     10u    /* the 0.5 % setting (4900 ppm): 0.049 % a code */
#define PLL_SSC_PERIOD_MIN    2u     /* reference cycles */
#define PLL_SSC_PERIOD_MAX    65535u
/* status reads waiting for dsm_on / ssc_run: the logic takes about 35 of
 * its cycles (the division of the step), one read is two */
#define PLL_SSC_READS_MAX     64u

/* direction of a failed calibration (status cal_dir) */
#define PLL_MISS_NONE        0
#define PLL_MISS_REF_HIGH    1    /* the reference is above what band 0 reaches (cal_dir 1) */
#define PLL_MISS_REF_LOW     2    /* the reference is below what band 15 reaches (cal_dir 0) */

/* sequencer states (status state) */
#define PLL_STATE_OFF     0u
#define PLL_STATE_BIAS    1u
#define PLL_STATE_VCO     2u
#define PLL_STATE_DIV     3u
#define PLL_STATE_PUMP    4u
#define PLL_STATE_SEARCH  5u
#define PLL_STATE_ACQUIRE 6u
#define PLL_STATE_LOCKED  7u
#define PLL_STATE_FAIL    8u

#define PLL_NUM_BANDS 16u

/* defaults of pll_config_t */
/* status reads: >= 96 us at 128 MHz (31.25 ns a read), beyond the logic's own
 * give-up (3 acquisitions in a row without lock, each a search, the phase
 * alignment and 16 us of pull-in: 67 us in the logic bench's lock_fail case,
 * 74 us in the bring-up bench's, at 125 MHz on the model), so that a loop that cannot
 * lock ends the wait with lock_fail, not with the poll bound; a lock takes
 * at most 10 us (the specification), 320 reads */
#define PLL_LOCK_POLL_MAX_DEFAULT 3072u
#define PLL_RESTARTS_MAX_DEFAULT  1u

typedef struct {
  unsigned lock_poll_max;      /* status reads while waiting for calibration and lock (>= 1) */
  unsigned restarts_max;       /* restarts after a wait that ended without lock */
  unsigned lock_n;             /* lock detector: in-window samples for lock (0..63, the field's 6 bits) */
  unsigned lock_m;             /* lock detector: out-of-window samples for loss (0..255) */
  const uint8_t *icp_table;    /* 16 pump codes (1..15) to program; NULL: check the reset values */
} pll_config_t;

typedef struct {
  int      rc;                 /* the call's return code */
  uint32_t status;             /* the last status word read */
  unsigned state;              /* its fields */
  unsigned band;
  unsigned locked;
  unsigned cal_done;
  unsigned cal_fail;
  unsigned cal_dir;
  unsigned lock_fail;          /* status lock_fail: the sequencer gave up locking */
  unsigned acq_timeouts;       /* status acq_timeouts: acquisitions without lock since the last lock */
  unsigned lol_count;          /* status lol_count of that word */
  unsigned lol_seen;           /* pll_monitor: the loss-of-lock count it cleared */
  unsigned icp;                /* pump code at that band: the table's entry, or the override */
  int      miss;               /* PLL_MISS_*: direction of a failed calibration */
  unsigned polls;              /* status reads of the last wait */
  unsigned restarts;           /* restarts issued */
  unsigned relocks;            /* losses of lock handled by pll_monitor */
  unsigned dsm_on;             /* status dsm_on: the modulator runs (spread or fixed fraction) */
  unsigned ssc_run;            /* status ssc_run: the spread's profile runs */
} pll_result_t;

void pll_default_config(pll_config_t *cfg);
void pll_result_init(pll_result_t *res);
const char *pll_rc_name(int rc);

int pll_check_id(const pll_bus_t *bus);
int pll_check_table_reset(const pll_bus_t *bus);
int pll_program_table(const pll_bus_t *bus, const uint8_t codes[PLL_NUM_BANDS]);
int pll_read_table(const pll_bus_t *bus, uint8_t codes[PLL_NUM_BANDS]);
int pll_read_status(const pll_bus_t *bus, pll_result_t *res);
int pll_bringup(const pll_bus_t *bus, const pll_config_t *cfg, pll_result_t *res);
int pll_monitor(const pll_bus_t *bus, const pll_config_t *cfg, pll_result_t *res);
int pll_disable(const pll_bus_t *bus);
int pll_ssc_enable(const pll_bus_t *bus, unsigned depth_code, unsigned period, pll_result_t *res);
int pll_ssc_disable(const pll_bus_t *bus, pll_result_t *res);

#ifdef __cplusplus
}
#endif

#endif /* PLL_BRINGUP_H */
