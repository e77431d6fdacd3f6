/*
 * pll_bringup.c: bring-up code of the Slorq PLL (see pll_bringup.h).
 *
 * C99, and valid C++ (the tests build it with g++): no designated
 * initialisers, no implicit conversions from void *, no variable-length
 * arrays. Every register access goes through the bus accessors, every
 * offset, mask and reset value comes from pll_regs.h, and every wait is a
 * bounded count of status reads.
 *
 * The band search itself is the logic's (band_search under the sequencer):
 * the register map gives the code no frequency measurement, so the code
 * starts it (enable with no band override), follows it through the status
 * register (state 5 search, then 6 acquire and 7 locked, or 8 failed with
 * cal_fail and cal_dir) and reports what it ended on.
 */
#include "pll_bringup.h"
#include "pll_regs.h"

#define FIELD(word, NAME) (((word) & NAME##_MASK) >> NAME##_SHIFT)
#define PUT(value, NAME) ((((uint32_t)(value)) << NAME##_SHIFT) & NAME##_MASK)

/* the map's version this code was written against */
#define PLL_MAP_VERSION SLORQ_ID_VERSION_RESET

/* status reads with state 0 (off) tolerated after enable: the write's
 * access edge sets enable, the sequencer leaves off on the next edge, and
 * the first read's data were latched at that edge */
#define PLL_OFF_READS_MAX 2u

/* status reads after clear_lol until the count reads 0: the w1p pulse is a
 * flop set at the write's access edge, the count clears on the next edge,
 * and the next read's data are latched at that same edge, so the first read
 * after the clear can still show the count */
#define PLL_CLEAR_READS_MAX 4u

/* status reads waiting for the sequencer to reach off after enable low */
#define PLL_DISABLE_READS_MAX 8u

static const uint8_t k_table_reset[PLL_NUM_BANDS] = SLORQ_ICP_TABLE_RESET;

void pll_default_config(pll_config_t *cfg)
{
  if (cfg == 0) return;
  cfg->lock_poll_max = PLL_LOCK_POLL_MAX_DEFAULT;
  cfg->restarts_max = PLL_RESTARTS_MAX_DEFAULT;
  cfg->lock_n = SLORQ_LOCK_CFG_LOCK_N_RESET;
  cfg->lock_m = SLORQ_LOCK_CFG_LOCK_M_RESET;
  cfg->icp_table = 0;
}

void pll_result_init(pll_result_t *res)
{
  if (res == 0) return;
  res->rc = PLL_OK;
  res->status = 0u;
  res->state = 0u;
  res->band = 0u;
  res->locked = 0u;
  res->cal_done = 0u;
  res->cal_fail = 0u;
  res->cal_dir = 0u;
  res->lock_fail = 0u;
  res->acq_timeouts = 0u;
  res->lol_count = 0u;
  res->lol_seen = 0u;
  res->icp = 0u;
  res->miss = PLL_MISS_NONE;
  res->polls = 0u;
  res->restarts = 0u;
  res->relocks = 0u;
  res->dsm_on = 0u;
  res->ssc_run = 0u;
}

const char *pll_rc_name(int rc)
{
  switch (rc) {
  case PLL_OK:               return "ok";
  case PLL_RELOCKED:         return "relocked";
  case PLL_ERR_BUS:          return "bus error";
  case PLL_ERR_ID:           return "wrong id";
  case PLL_ERR_TABLE:        return "pump table mismatch";
  case PLL_ERR_CFG:          return "configuration";
  case PLL_ERR_CAL_FAIL:     return "calibration failed";
  case PLL_ERR_LOCK_TIMEOUT: return "lock time-out";
  case PLL_ERR_OFF:          return "not enabled";
  case PLL_ERR_STATE:        return "state not reached";
  case PLL_ERR_LOCK_FAIL:    return "lock failed";
  case PLL_ERR_CLEAR_LOL:    return "loss-of-lock count not cleared";
  case PLL_ERR_SSC:          return "spread-spectrum mode not taken";
  default:                   return "unknown";
  }
}

static int rd(const pll_bus_t *bus, uint32_t off, uint32_t *v)
{
  return bus->read32(bus->ctx, off, v) != 0 ? PLL_ERR_BUS : PLL_OK;
}

static int wr(const pll_bus_t *bus, uint32_t off, uint32_t v)
{
  return bus->write32(bus->ctx, off, v) != 0 ? PLL_ERR_BUS : PLL_OK;
}

static int bus_ok(const pll_bus_t *bus)
{
  return bus != 0 && bus->read32 != 0 && bus->write32 != 0;
}

int pll_check_id(const pll_bus_t *bus)
{
  uint32_t id;
  int rc;
  if (!bus_ok(bus)) return PLL_ERR_CFG;
  rc = rd(bus, SLORQ_ID_OFFSET, &id);
  if (rc != PLL_OK) return rc;
  if (FIELD(id, SLORQ_ID_MAGIC) != SLORQ_ID_MAGIC_RESET) return PLL_ERR_ID;
  if (FIELD(id, SLORQ_ID_VERSION) != PLL_MAP_VERSION) return PLL_ERR_ID;
  return PLL_OK;
}

int pll_read_table(const pll_bus_t *bus, uint8_t codes[PLL_NUM_BANDS])
{
  uint32_t w0, w1, w;
  unsigned b;
  int rc;
  if (!bus_ok(bus) || codes == 0) return PLL_ERR_CFG;
  rc = rd(bus, SLORQ_ICP_TAB0_OFFSET, &w0);
  if (rc != PLL_OK) return rc;
  rc = rd(bus, SLORQ_ICP_TAB1_OFFSET, &w1);
  if (rc != PLL_OK) return rc;
  for (b = 0u; b < PLL_NUM_BANDS; b++) {
    w = (SLORQ_ICP_TAB_OFFSET(b) == SLORQ_ICP_TAB0_OFFSET) ? w0 : w1;
    codes[b] = (uint8_t)((w & SLORQ_ICP_TAB_MASK(b)) >> SLORQ_ICP_TAB_SHIFT(b));
  }
  return PLL_OK;
}

static int table_equal(const pll_bus_t *bus, const uint8_t want[PLL_NUM_BANDS])
{
  uint8_t got[PLL_NUM_BANDS];
  unsigned b;
  int rc = pll_read_table(bus, got);
  if (rc != PLL_OK) return rc;
  for (b = 0u; b < PLL_NUM_BANDS; b++)
    if (got[b] != want[b]) return PLL_ERR_TABLE;
  return PLL_OK;
}

int pll_check_table_reset(const pll_bus_t *bus)
{
  if (!bus_ok(bus)) return PLL_ERR_CFG;
  return table_equal(bus, k_table_reset);
}

int pll_program_table(const pll_bus_t *bus, const uint8_t codes[PLL_NUM_BANDS])
{
  uint32_t w0 = 0u, w1 = 0u;
  unsigned b;
  int rc;
  if (!bus_ok(bus) || codes == 0) return PLL_ERR_CFG;
  for (b = 0u; b < PLL_NUM_BANDS; b++) {
    /* code 0 turns the pump off: never a valid entry */
    if (codes[b] == 0u || codes[b] > 15u) return PLL_ERR_CFG;
    if (SLORQ_ICP_TAB_OFFSET(b) == SLORQ_ICP_TAB0_OFFSET)
      w0 |= ((uint32_t)codes[b] << SLORQ_ICP_TAB_SHIFT(b)) & SLORQ_ICP_TAB_MASK(b);
    else
      w1 |= ((uint32_t)codes[b] << SLORQ_ICP_TAB_SHIFT(b)) & SLORQ_ICP_TAB_MASK(b);
  }
  rc = wr(bus, SLORQ_ICP_TAB0_OFFSET, w0);
  if (rc != PLL_OK) return rc;
  rc = wr(bus, SLORQ_ICP_TAB1_OFFSET, w1);
  if (rc != PLL_OK) return rc;
  return table_equal(bus, codes);
}

/* the pump code the logic applies at band b: icp_ovr under the override,
 * else the table's entry b */
static int pump_code(const pll_bus_t *bus, unsigned b, unsigned *code)
{
  uint32_t ctrl, w;
  int rc = rd(bus, SLORQ_CTRL_OFFSET, &ctrl);
  if (rc != PLL_OK) return rc;
  if (FIELD(ctrl, SLORQ_CTRL_ICP_OVR_EN) != 0u) {
    *code = FIELD(ctrl, SLORQ_CTRL_ICP_OVR);
    return PLL_OK;
  }
  rc = rd(bus, SLORQ_ICP_TAB_OFFSET(b), &w);
  if (rc != PLL_OK) return rc;
  *code = (unsigned)((w & SLORQ_ICP_TAB_MASK(b)) >> SLORQ_ICP_TAB_SHIFT(b));
  return PLL_OK;
}

static void decode_status(uint32_t st, pll_result_t *res)
{
  res->status = st;
  res->state = FIELD(st, SLORQ_STATUS_STATE);
  res->band = FIELD(st, SLORQ_STATUS_BAND);
  res->locked = FIELD(st, SLORQ_STATUS_LOCKED);
  res->cal_done = FIELD(st, SLORQ_STATUS_CAL_DONE);
  res->cal_fail = FIELD(st, SLORQ_STATUS_CAL_FAIL);
  res->cal_dir = FIELD(st, SLORQ_STATUS_CAL_DIR);
  res->lock_fail = FIELD(st, SLORQ_STATUS_LOCK_FAIL);
  res->acq_timeouts = FIELD(st, SLORQ_STATUS_ACQ_TIMEOUTS);
  res->lol_count = FIELD(st, SLORQ_STATUS_LOL_COUNT);
  res->dsm_on = FIELD(st, SLORQ_STATUS_DSM_ON);
  res->ssc_run = FIELD(st, SLORQ_STATUS_SSC_RUN);
  if (res->cal_fail != 0u)
    res->miss = (res->cal_dir != 0u) ? PLL_MISS_REF_HIGH : PLL_MISS_REF_LOW;
  else
    res->miss = PLL_MISS_NONE;
}

int pll_read_status(const pll_bus_t *bus, pll_result_t *res)
{
  uint32_t st;
  int rc;
  if (!bus_ok(bus) || res == 0) return PLL_ERR_CFG;
  rc = rd(bus, SLORQ_STATUS_OFFSET, &st);
  if (rc != PLL_OK) return rc;
  decode_status(st, res);
  return PLL_OK;
}

/* poll status, at most poll_max reads, until lock (state 7 and locked), a
 * failed calibration or a failed lock; res holds the last word read */
static int wait_outcome(const pll_bus_t *bus, unsigned poll_max, pll_result_t *res)
{
  unsigned i, off_reads = 0u;
  int rc;
  res->polls = 0u;
  for (i = 0u; i < poll_max; i++) {
    rc = pll_read_status(bus, res);
    res->polls++;
    if (rc != PLL_OK) return rc;
    if (res->cal_fail != 0u) return PLL_ERR_CAL_FAIL;
    if (res->lock_fail != 0u) return PLL_ERR_LOCK_FAIL;
    if (res->locked != 0u && res->state == PLL_STATE_LOCKED) return PLL_OK;
    if (res->state == PLL_STATE_OFF) {
      off_reads++;
      if (off_reads > PLL_OFF_READS_MAX) return PLL_ERR_OFF;
    }
  }
  return PLL_ERR_LOCK_TIMEOUT;
}

/* wait for lock; on a time-out, restart (ctrl restart, enable kept) up to
 * restarts_max times and wait again */
static int wait_lock_restart(const pll_bus_t *bus, const pll_config_t *cfg, pll_result_t *res)
{
  uint32_t ctrl;
  unsigned attempt;
  int rc = PLL_ERR_LOCK_TIMEOUT;
  for (attempt = 0u; attempt <= cfg->restarts_max; attempt++) {
    if (attempt > 0u) {
      rc = rd(bus, SLORQ_CTRL_OFFSET, &ctrl);
      if (rc != PLL_OK) return rc;
      rc = wr(bus, SLORQ_CTRL_OFFSET, ctrl | SLORQ_CTRL_RESTART_MASK);
      if (rc != PLL_OK) return rc;
      res->restarts++;
    }
    rc = wait_outcome(bus, cfg->lock_poll_max, res);
    if (rc != PLL_ERR_LOCK_TIMEOUT) break;
  }
  return rc;
}

static int finish(const pll_bus_t *bus, pll_result_t *res, int rc)
{
  unsigned code;
  int r2;
  if (rc != PLL_ERR_BUS) {
    r2 = pump_code(bus, res->band, &code);
    if (r2 == PLL_OK) res->icp = code;
    else if (rc == PLL_OK || rc == PLL_RELOCKED) rc = r2;
  }
  res->rc = rc;
  return rc;
}

static int check_config(const pll_config_t *cfg)
{
  if (cfg == 0) return PLL_ERR_CFG;
  if (cfg->lock_poll_max == 0u) return PLL_ERR_CFG;
  if (cfg->lock_n > (SLORQ_LOCK_CFG_LOCK_N_MASK >> SLORQ_LOCK_CFG_LOCK_N_SHIFT)) return PLL_ERR_CFG;
  if (cfg->lock_m > (SLORQ_LOCK_CFG_LOCK_M_MASK >> SLORQ_LOCK_CFG_LOCK_M_SHIFT)) return PLL_ERR_CFG;
  return PLL_OK;
}

int pll_bringup(const pll_bus_t *bus, const pll_config_t *cfg, pll_result_t *res)
{
  pll_config_t def;
  uint32_t ctrl, lock_cfg, want;
  int rc;
  if (res == 0) return PLL_ERR_CFG;
  pll_result_init(res);
  if (cfg == 0) {
    pll_default_config(&def);
    cfg = &def;
  }
  if (!bus_ok(bus) || check_config(cfg) != PLL_OK) return res->rc = PLL_ERR_CFG;

  /* 1. the block */
  rc = pll_check_id(bus);
  if (rc != PLL_OK) return res->rc = rc;

  /* 2. off first, so the sequencer starts from its off state */
  rc = rd(bus, SLORQ_CTRL_OFFSET, &ctrl);
  if (rc != PLL_OK) return res->rc = rc;
  if (FIELD(ctrl, SLORQ_CTRL_ENABLE) != 0u) {
    rc = pll_disable(bus);
    if (rc != PLL_OK) return res->rc = rc;
  }

  /* 3. pump-current table */
  if (cfg->icp_table != 0) rc = pll_program_table(bus, cfg->icp_table);
  else rc = pll_check_table_reset(bus);
  if (rc != PLL_OK) return res->rc = rc;

  /* 4. lock detector thresholds */
  want = PUT(cfg->lock_n, SLORQ_LOCK_CFG_LOCK_N) | PUT(cfg->lock_m, SLORQ_LOCK_CFG_LOCK_M);
  rc = wr(bus, SLORQ_LOCK_CFG_OFFSET, want);
  if (rc != PLL_OK) return res->rc = rc;
  rc = rd(bus, SLORQ_LOCK_CFG_OFFSET, &lock_cfg);
  if (rc != PLL_OK) return res->rc = rc;
  if (lock_cfg != want) return res->rc = PLL_ERR_CFG;

  /* 5. enable: no band override (the search runs), no pump override */
  rc = wr(bus, SLORQ_CTRL_OFFSET,
          PUT(1u, SLORQ_CTRL_ENABLE) | PUT(SLORQ_CTRL_ICP_OVR_RESET, SLORQ_CTRL_ICP_OVR));
  if (rc != PLL_OK) return res->rc = rc;

  /* 6. calibration and lock, bounded */
  rc = wait_lock_restart(bus, cfg, res);

  /* 7. the pump code at the band reached */
  return finish(bus, res, rc);
}

int pll_monitor(const pll_bus_t *bus, const pll_config_t *cfg, pll_result_t *res)
{
  pll_config_t def;
  uint32_t ctrl;
  unsigned seen, i;
  int rc;
  if (res == 0) return PLL_ERR_CFG;
  if (cfg == 0) {
    pll_default_config(&def);
    cfg = &def;
  }
  if (!bus_ok(bus) || check_config(cfg) != PLL_OK) return res->rc = PLL_ERR_CFG;

  rc = rd(bus, SLORQ_CTRL_OFFSET, &ctrl);
  if (rc != PLL_OK) return res->rc = rc;
  if (FIELD(ctrl, SLORQ_CTRL_ENABLE) == 0u) return res->rc = PLL_ERR_OFF;

  rc = pll_read_status(bus, res);
  if (rc != PLL_OK) return res->rc = rc;
  if (res->cal_fail != 0u) return finish(bus, res, PLL_ERR_CAL_FAIL);
  if (res->lock_fail != 0u) return finish(bus, res, PLL_ERR_LOCK_FAIL);
  if (res->locked != 0u && res->state == PLL_STATE_LOCKED && res->lol_count == 0u)
    return finish(bus, res, PLL_OK);

  /* lock lost (or not reached yet): the sequencer searches again on its
   * own; wait for its outcome, bounded, restarting on a time-out */
  seen = res->lol_count;
  rc = wait_lock_restart(bus, cfg, res);
  if (rc != PLL_OK) return finish(bus, res, rc);
  if (res->lol_count > seen) seen = res->lol_count;
  if (seen == 0u) return finish(bus, res, PLL_OK);   /* first lock, nothing lost */

  /* relocked: clear the loss-of-lock count (w1p, enable and overrides kept) */
  rc = rd(bus, SLORQ_CTRL_OFFSET, &ctrl);
  if (rc != PLL_OK) return res->rc = rc;
  rc = wr(bus, SLORQ_CTRL_OFFSET, ctrl | SLORQ_CTRL_CLEAR_LOL_MASK);
  if (rc != PLL_OK) return res->rc = rc;
  res->lol_seen = seen;
  res->relocks++;
  for (i = 0u; i < PLL_CLEAR_READS_MAX; i++) {
    rc = pll_read_status(bus, res);
    if (rc != PLL_OK) return res->rc = rc;
    if (res->lol_count == 0u) return finish(bus, res, PLL_RELOCKED);
  }
  /* the count still reads nonzero after the bound: the clear did not act */
  return finish(bus, res, PLL_ERR_CLEAR_LOL);
}

int pll_disable(const pll_bus_t *bus)
{
  pll_result_t r;
  unsigned i;
  int rc;
  if (!bus_ok(bus)) return PLL_ERR_CFG;
  rc = wr(bus, SLORQ_CTRL_OFFSET, 0u);
  if (rc != PLL_OK) return rc;
  pll_result_init(&r);
  for (i = 0u; i < PLL_DISABLE_READS_MAX; i++) {
    rc = pll_read_status(bus, &r);
    if (rc != PLL_OK) return rc;
    if (r.state == PLL_STATE_OFF && r.cal_fail == 0u && r.lock_fail == 0u && r.locked == 0u) return PLL_OK;
  }
  return PLL_ERR_STATE;
}

/* the spread: fields written with en low, read back, then en set; bounded
 * waits for dsm_on and, when locked, ssc_run */
int pll_ssc_enable(const pll_bus_t *bus, unsigned depth_code, unsigned period, pll_result_t *res)
{
  uint32_t fields, got;
  unsigned i;
  int rc;
  if (!bus_ok(bus) || res == 0) return PLL_ERR_CFG;
  if (depth_code > PLL_SSC_DEPTH_MAX || period < PLL_SSC_PERIOD_MIN || period > PLL_SSC_PERIOD_MAX)
    return res->rc = PLL_ERR_CFG;
  fields = PUT(depth_code, SLORQ_SSC_DEPTH) | PUT(period, SLORQ_SSC_PERIOD);
  /* en low first: the logic takes the fields when en rises */
  rc = wr(bus, SLORQ_SSC_OFFSET, fields);
  if (rc != PLL_OK) return res->rc = rc;
  rc = rd(bus, SLORQ_SSC_OFFSET, &got);
  if (rc != PLL_OK) return res->rc = rc;
  if (got != fields) return res->rc = PLL_ERR_SSC;
  rc = wr(bus, SLORQ_SSC_OFFSET, fields | PUT(1u, SLORQ_SSC_EN));
  if (rc != PLL_OK) return res->rc = rc;
  for (i = 0u; i < PLL_SSC_READS_MAX; i++) {
    rc = pll_read_status(bus, res);
    if (rc != PLL_OK) return res->rc = rc;
    /* taken; and running when locked (the sequencer's locked state) */
    if (res->dsm_on != 0u && (res->state != PLL_STATE_LOCKED || res->ssc_run != 0u)) return res->rc = PLL_OK;
  }
  return res->rc = PLL_ERR_SSC;
}

/* en cleared (the fields kept); bounded wait for dsm_on low: integer mode */
int pll_ssc_disable(const pll_bus_t *bus, pll_result_t *res)
{
  uint32_t v;
  unsigned i;
  int rc;
  if (!bus_ok(bus) || res == 0) return PLL_ERR_CFG;
  rc = rd(bus, SLORQ_SSC_OFFSET, &v);
  if (rc != PLL_OK) return res->rc = rc;
  rc = wr(bus, SLORQ_SSC_OFFSET, v & ~SLORQ_SSC_EN_MASK);
  if (rc != PLL_OK) return res->rc = rc;
  for (i = 0u; i < PLL_SSC_READS_MAX; i++) {
    rc = pll_read_status(bus, res);
    if (rc != PLL_OK) return res->rc = rc;
    if (res->dsm_on == 0u && res->ssc_run == 0u) return res->rc = PLL_OK;
  }
  return res->rc = PLL_ERR_SSC;
}
