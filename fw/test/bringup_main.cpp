// bringup_main.cpp: the Verilator harness of the bring-up code.
//
// It runs fw/pll_bringup.c against bringup_top (pll_ctrl closed around the
// real-number models with the typical corner's include). The bring-up code
// sees only its bus accessors; here they are a bus-functional APB3 master
// on the logic's clock (pclk, the reference / 2): a setup cycle (psel,
// penable low), then access cycles until pready, the data and pslverr taken
// at the end of the access; the next access may start its setup right
// after (back to back), so each access advances the simulation by two pclk
// cycles. Inputs change just after a pclk rising edge, and are evaluated at
// once, so no edge sees them change.
//
// Cases (each failed check prints "FAIL: case: what" on stdout and adds one
// to failures; a case counts in cases when it runs):
//   lock_125     bring-up from reset with the pump table's reset values
//                checked: id, table, thresholds, lock
//   lock_122     bring-up with a programmed non-uniform table (each even
//                band's entry moved 1 or 2 codes off its reset value and
//                off both neighbours', the odd ones at it: every two
//                neighbours differ, checked): the read-back, and the
//                applied pump code is the programmed entry of the band in
//                use; then the reset table restored
//   lock_128     bring-up with the reset values checked again (after the
//                restore)
//   lock_b0      134.26 MHz (outside 122 to 128 MHz: no lock-time limit):
//                the search ends on band 0 and its end test passes
//   lock_b15     114.2 MHz with a non-uniform table (the reset codes, each
//                odd band moved 1 or 2 codes off its own and its
//                neighbours'): lock on band 15, its entry applied
//   range_high   138 MHz, above what band 0 reaches over the whole tuning
//                table: calibration fails, direction "reference high", band 0
//   range_high_135p9  135.9 MHz, just above band 0's reach (135.77 MHz)
//   range_low    110 MHz, below what band 15 reaches: direction "reference
//                low", band 15
//   range_low_112p9   112.9 MHz, just below band 15's reach (113.05 MHz)
//   lol_relock   lock at 125 MHz, a reference step to 127 MHz: pll_monitor
//                sees the loss, waits for the logic's new search and relock,
//                clears the loss-of-lock count
//   lock_timeout a poll bound shorter than a calibration: the wait ends at
//                its bound, one restart, the time-out reported; then
//                pll_monitor waits for the lock
//   lock_fail    the logic's lock_smp input held outside the window
//                (bringup_top's force_out_win): the loop locks but the
//                logic cannot see it; the code reports the failed lock
//                (status lock_fail, acq_timeouts 3, three searches) with
//                the default poll bound, without a restart
//   clear_lol_stuck  a loss of lock (125 to 127 MHz) while the bus drops
//                the clear_lol bit of every write to ctrl: pll_monitor sees
//                the relock, and reports that the count did not clear
//   ssc_on       lock at 125 MHz in integer mode, then pll_ssc_enable at
//                the 0.5 % setting (depth code 10: 4900 ppm, 0.049 % a
//                code) and the default period
//                (the field's reset value): the depth and the rate that the
//                harness sees are those the register (read back) says, the
//                lock is held over two profile periods and a half; then
//                pll_ssc_disable: integer mode back (ph_n 0), lock held
//   ssc_search   122 MHz, the spread set before pll_bringup: the band search
//                and the acquisition see the centre fraction (constant), and
//                the profile starts from it on lock (no step); then off
// The spread's checks read what the harness sees at every rising edge of
// fb: the modulator's fraction (its input word, bringup_top's dsm_frac)
// and the logic's request to the phase-switching stage (ph_adv, ph_n: y).
// The real-number models here do not take the phase steps (their divider
// stays the integer /32), so the depth and the rate are measured from that
// fraction, not from the oscillator's frequency: depth = the fraction's
// peak / 64, rate = 1 / the time between its successive minima, and y is
// tied to it by the sum of y over a profile period (within 4 of the
// fraction's).
// Every lock checks what the code reports against the status register read
// by the harness and against the logic's outputs (band, pump code, lock),
// then, 2 us later, the oscillator within 100 ppm of 32 fref and vtune well
// inside its range. The model's assertion errors count as failures. Bounds:
// 400 us of simulated time, and cal_hold high for at most 16 us without a
// break (HOLD_LIMIT_US); reaching either is a failure and ends the run.
//
// The expected reset values of the pump table come from +icp_reset=<16 hex
// digits, band 15 first> (the runner reads regmap/pump_table.json), not from
// the header the code uses.
//
// stdout: FAIL lines and figures "name = number" (cases and failures last);
// stderr: everything else (the register sequence, case headers). Exit 1
// when the harness cannot run (no +icp_reset, a wrong time precision).
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

#include <unistd.h>

#include "Vbringup_top.h"
#include "verilated.h"

#include "pll_bringup.h"
#include "pll_regs.h"

namespace {

const double SIM_LIMIT_US = 600.0;   // bound on simulated time: a hang is a failure
const double LOCK_LIMIT_US = 10.0;   // the specification's lock time, band search included
// the longest that cal_hold may stay high without a break: power-up's pump
// wait (13 cycles of the logic's clock), a search of four tests and the end
// band's test (at most 5 x 136 cycles: 12.4 us at 110 MHz), the phase
// alignment (144 cycles, 2.6 us) and a failed state until the code switches
// the PLL off; the cases here hold it for 3 to 7 us. The models under
// Verilator slow down more than linearly with the length of an unbroken
// hold (docs/failures/bringup-verilator-hold-slowdown.md), so a longer one
// ends the run as a failure instead of stalling it.
const double HOLD_LIMIT_US = 16.0;
const double REF_MIN_HZ = 122e6;     // the specification's reference range
const double REF_MAX_HZ = 128e6;

struct Access {
  double t_ns;
  bool write;
  uint32_t off;
  uint32_t data;
  int err;
};

VerilatedContext *g_ctx = nullptr;
Vbringup_top *g_top = nullptr;
bool g_at_edge = false;      // right after a pclk rising edge, nothing advanced since
bool g_aborted = false;      // the simulation cannot go on (time bound, no event)
double g_t_enable_ns = -1;   // access edge of the first write that set enable
double g_t_lock_ns = -1;     // first rise of locked after it
uint8_t g_prev_locked = 0;
bool g_case_locked = false;  // locked seen high during the case
bool g_drop_clear_lol = false;  // the bus drops ctrl's clear_lol bit (clear_lol_stuck)
// the spread's record: one sample at each rising edge of fb while g_rec is set
struct FbSample {
  double t_ns;
  uint32_t frac;
  int y;
  bool locked;
};
bool g_rec = false;
uint8_t g_prev_fb = 0;
std::vector<FbSample> g_fb;
double g_t_hold_ns = -1;     // when cal_hold last rose (-1: low)
double g_hold_max_ns = 0;    // the longest unbroken hold so far
std::vector<Access> g_log;

FILE *g_out = stdout;        // the figures and FAIL lines (the process's stdout)

void outf(const char *fmt, ...) {
  va_list ap;
  va_start(ap, fmt);
  std::vfprintf(g_out, fmt, ap);
  va_end(ap);
}

int g_failures = 0;
int g_cases = 0;
std::string g_case = "setup";

double now_ns() { return static_cast<double>(g_ctx->time()) * 1e-6; }   // time in fs

void fail(const char *fmt, ...) {
  char buf[512];
  va_list ap;
  va_start(ap, fmt);
  vsnprintf(buf, sizeof buf, fmt, ap);
  va_end(ap);
  ++g_failures;
  outf("FAIL: %s: %s\n", g_case.c_str(), buf);
  std::fflush(g_out);
}

#define CHECK(cond, ...) do { if (!(cond)) fail(__VA_ARGS__); } while (0)

bool monitor() {
  if (!g_top->cal_hold) g_t_hold_ns = -1;
  else if (g_t_hold_ns < 0) g_t_hold_ns = now_ns();
  if (g_t_hold_ns >= 0 && now_ns() - g_t_hold_ns > g_hold_max_ns) g_hold_max_ns = now_ns() - g_t_hold_ns;
  if (g_t_hold_ns >= 0 && now_ns() - g_t_hold_ns > HOLD_LIMIT_US * 1e3) {
    fail("cal_hold high for more than %.0f us without a break (since %.3f us)", HOLD_LIMIT_US, g_t_hold_ns * 1e-3);
    return false;
  }
  uint8_t l = g_top->locked;
  if (l && !g_prev_locked) {
    if (g_t_enable_ns >= 0 && g_t_lock_ns < 0) g_t_lock_ns = now_ns();
  }
  if (l) g_case_locked = true;
  g_prev_locked = l;
  uint8_t f = g_top->fb_clk;
  if (g_rec && f && !g_prev_fb) {
    int y = g_top->ph_adv ? static_cast<int>(g_top->ph_n) : -static_cast<int>(g_top->ph_n);
    FbSample s = {now_ns(), static_cast<uint32_t>(g_top->dsm_frac), y, l != 0};
    g_fb.push_back(s);
  }
  g_prev_fb = f;
  return true;
}

// advance to the next time slot with an event and evaluate it
bool advance() {
  if (g_aborted) return false;
  if (!g_top->eventsPending()) {
    fail("no event pending at %.3f us: the simulation stopped", now_ns() * 1e-3);
    g_aborted = true;
    return false;
  }
  g_ctx->time(g_top->nextTimeSlot());
  g_top->eval();
  g_at_edge = false;
  if (!monitor()) {
    g_aborted = true;
    return false;
  }
  if (now_ns() > SIM_LIMIT_US * 1e3) {
    fail("simulated time bound (%.0f us) reached", SIM_LIMIT_US);
    g_aborted = true;
    return false;
  }
  return true;
}

bool wait_rise_pclk() {
  uint8_t prev = g_top->pclk;
  while (advance()) {
    if (!prev && g_top->pclk) {
      g_at_edge = true;
      return true;
    }
    prev = g_top->pclk;
  }
  return false;
}

bool wait_rise_ref() {
  uint8_t prev = g_top->ref_clk;
  while (advance()) {
    if (!prev && g_top->ref_clk) return true;
    prev = g_top->ref_clk;
  }
  return false;
}

void run_ns(double ns) {
  double t_end = now_ns() + ns;
  while (now_ns() < t_end && advance()) {
  }
}

// one APB3 transfer; returns pslverr (1 also when the simulation cannot go on)
int apb(bool write, uint32_t off, uint32_t wdata, uint32_t *rdata) {
  if (g_aborted) return 1;
  if (off > 0xFFu) {
    fail("access to offset 0x%X beyond the block's 8 address bits", off);
    return 1;
  }
  if (!g_at_edge && !wait_rise_pclk()) return 1;
  if (write && off == SLORQ_CTRL_OFFSET && g_drop_clear_lol) wdata &= ~SLORQ_CTRL_CLEAR_LOL_MASK;
  // setup phase
  g_top->psel = 1;
  g_top->penable = 0;
  g_top->pwrite = write ? 1 : 0;
  g_top->paddr = static_cast<uint8_t>(off);
  g_top->pwdata = write ? wdata : 0u;
  g_top->eval();
  if (!wait_rise_pclk()) return 1;
  // access phase, until pready
  g_top->penable = 1;
  g_top->eval();
  int cycles = 0;
  do {
    if (!wait_rise_pclk()) return 1;
  } while (!g_top->pready && ++cycles < 16);
  if (!g_top->pready) {
    fail("pready low for 16 cycles at offset 0x%02X", off);
    g_aborted = true;
    return 1;
  }
  uint32_t d = g_top->prdata;
  int err = g_top->pslverr ? 1 : 0;
  g_top->psel = 0;
  g_top->penable = 0;
  g_top->pwrite = 0;
  g_top->eval();
  g_at_edge = true;
  if (!write && rdata) *rdata = d;
  if (write && off == SLORQ_CTRL_OFFSET && (wdata & SLORQ_CTRL_ENABLE_MASK) && g_t_enable_ns < 0)
    g_t_enable_ns = now_ns();
  Access a = {now_ns(), write, off, write ? wdata : d, err};
  g_log.push_back(a);
  return err;
}

int bus_read(void *, uint32_t off, uint32_t *v) { return apb(false, off, 0u, v); }
int bus_write(void *, uint32_t off, uint32_t v) { return apb(true, off, v, nullptr); }

pll_bus_t g_bus = {nullptr, bus_read, bus_write};

// the harness's own read, checked for pslverr
uint32_t hread(uint32_t off) {
  uint32_t v = 0;
  CHECK(apb(false, off, 0u, &v) == 0, "pslverr on the harness's read of 0x%02X", off);
  return v;
}

unsigned fld(uint32_t w, uint32_t mask, unsigned shift) { return (w & mask) >> shift; }
#define F(w, NAME) fld((w), NAME##_MASK, NAME##_SHIFT)

// ---------------- expected pump table ----------------
uint8_t g_reset_table[16];

bool parse_icp_reset(const char *hex) {
  if (!hex || std::strlen(hex) != 16) return false;
  for (int i = 0; i < 16; ++i) {
    char c = hex[15 - i];   // band 0 is the last digit
    int v;
    if (c >= '0' && c <= '9') v = c - '0';
    else if (c >= 'A' && c <= 'F') v = c - 'A' + 10;
    else if (c >= 'a' && c <= 'f') v = c - 'a' + 10;
    else return false;
    if (v == 0) return false;
    g_reset_table[i] = static_cast<uint8_t>(v);
  }
  return true;
}

// band i's entry moved off its reset value t[i] by the first of dir, -dir,
// 2 dir, -2 dir (within 1 to 15) that differs from both neighbours' reset
// values, t[i - 1] and t[i + 1]; t[i] itself if none does
uint8_t off_neighbours(const uint8_t *t, int i, int dir) {
  const int steps[4] = {dir, -dir, 2 * dir, -2 * dir};
  for (int k = 0; k < 4; ++k) {
    int c = t[i] + steps[k];
    if (c < 1 || c > 15) continue;
    if (i > 0 && c == t[i - 1]) continue;
    if (i < 15 && c == t[i + 1]) continue;
    return static_cast<uint8_t>(c);
  }
  return t[i];
}

uint32_t table_word(const uint8_t *t, int half) {
  uint32_t w = 0;
  for (int i = 0; i < 8; ++i) w |= static_cast<uint32_t>(t[half * 8 + i] & 0xF) << (4 * i);
  return w;
}

// ---------------- cases ----------------
struct CaseState {
  int model_err0;
  int n_search0;
};

CaseState begin_case(const char *name) {
  g_case = name;
  ++g_cases;
  g_t_enable_ns = -1;
  g_t_lock_ns = -1;
  g_case_locked = g_top->locked != 0;
  g_log.clear();
  std::fprintf(stderr, "# case %s at %.3f us\n", name, now_ns() * 1e-3);
  CaseState s = {static_cast<int>(g_top->model_errors), static_cast<int>(g_top->n_search)};
  return s;
}

void end_case(const CaseState &s) {
  CHECK(g_top->model_errors == s.model_err0, "%d assertion errors of the analog model during the case",
        g_top->model_errors - s.model_err0);
}

void set_fref(double f) {
  if (!wait_rise_ref()) return;
  g_top->fref_hz = f;
  g_top->eval();
  for (int i = 0; i < 4; ++i) wait_rise_ref();
}

// the register sequence of a call, repeated reads of one register shown once
void print_sequence(const char *title) {
  std::fprintf(stderr, "# register sequence of %s:\n", title);
  for (size_t i = 0; i < g_log.size();) {
    size_t j = i + 1;
    if (!g_log[i].write)
      while (j < g_log.size() && !g_log[j].write && g_log[j].off == g_log[i].off) ++j;
    const Access &a = g_log[j - 1];
    if (j - i > 1)
      std::fprintf(stderr, "#   %9.3f us  read  0x%02X x%zu (last 0x%08X)\n", a.t_ns * 1e-3, a.off, j - i, a.data);
    else
      std::fprintf(stderr, "#   %9.3f us  %s 0x%02X 0x%08X%s\n", a.t_ns * 1e-3, a.write ? "write" : "read ",
                   a.off, a.data, a.err ? " pslverr" : "");
    i = j;
  }
}

// the checks of a reported lock: the code's result against the status
// register, the logic's outputs and the expected pump table
void check_locked(const pll_result_t &r, const uint8_t *table, double fref) {
  CHECK(r.state == PLL_STATE_LOCKED, "reported state %u, not 7 (locked)", r.state);
  CHECK(r.locked == 1u && r.cal_done == 1u && r.cal_fail == 0u,
        "reported locked/cal_done/cal_fail %u%u%u, not 110", r.locked, r.cal_done, r.cal_fail);
  CHECK(r.miss == PLL_MISS_NONE, "a miss reported on a lock (%d)", r.miss);
  CHECK(r.lock_fail == 0u && r.acq_timeouts == 0u, "reported lock_fail %u, acq_timeouts %u on a lock", r.lock_fail,
        r.acq_timeouts);
  uint32_t st = hread(SLORQ_STATUS_OFFSET);
  CHECK(F(st, SLORQ_STATUS_STATE) == PLL_STATE_LOCKED && F(st, SLORQ_STATUS_LOCKED) == 1u &&
            F(st, SLORQ_STATUS_CAL_DONE) == 1u && F(st, SLORQ_STATUS_CAL_FAIL) == 0u &&
            F(st, SLORQ_STATUS_LOCK_FAIL) == 0u && F(st, SLORQ_STATUS_ACQ_TIMEOUTS) == 0u,
        "status 0x%08X read after the lock: not locked, calibrated and not failed", st);
  CHECK(F(st, SLORQ_STATUS_BAND) == r.band, "status band %u, reported band %u", F(st, SLORQ_STATUS_BAND), r.band);
  CHECK(g_top->band == r.band, "band at the oscillator %u, reported band %u", g_top->band, r.band);
  CHECK(g_top->locked == 1 && g_top->cal_fail == 0, "the logic's locked/cal_fail outputs %u%u, not 10",
        g_top->locked, g_top->cal_fail);
  CHECK(r.icp == table[r.band & 15u], "reported pump code %u, table[band %u] = %u", r.icp, r.band, table[r.band & 15u]);
  CHECK(g_top->icp == table[r.band & 15u], "pump code at the pump %u, table[band %u] = %u", g_top->icp, r.band,
        table[r.band & 15u]);
  CHECK(g_top->cal_hold == 0 && g_top->en_bias && g_top->en_vco && g_top->en_cp && g_top->rst_div,
        "controls not all on, or cal_hold not released, in lock");
  run_ns(2000.0);
  double err_ppm = (g_top->fosc_hz / (32.0 * fref) - 1.0) * 1e6;
  CHECK(g_top->locked == 1, "lock not held for 2 us");
  CHECK(std::fabs(err_ppm) < 100.0, "oscillator %.1f ppm off 32 fref after 2 us of lock", err_ppm);
  CHECK(g_top->vtune > 0.45 && g_top->vtune < 1.35, "vtune %.3f V not well inside 0.4 to 1.4 V", g_top->vtune);
}

void check_disable(const char *what) {
  int rc = pll_disable(&g_bus);
  CHECK(rc == PLL_OK, "pll_disable after %s returned %d (%s)", what, rc, pll_rc_name(rc));
  run_ns(200.0);
  uint32_t st = hread(SLORQ_STATUS_OFFSET);
  CHECK(F(st, SLORQ_STATUS_STATE) == PLL_STATE_OFF && F(st, SLORQ_STATUS_CAL_FAIL) == 0u &&
            F(st, SLORQ_STATUS_LOCKED) == 0u && F(st, SLORQ_STATUS_LOCK_FAIL) == 0u &&
            F(st, SLORQ_STATUS_ACQ_TIMEOUTS) == 0u,
        "status 0x%08X after pll_disable: not off", st);
  CHECK(!g_top->en_bias && !g_top->en_vco && !g_top->en_cp && !g_top->rst_div && !g_top->cal_hold,
        "a control left on after pll_disable");
}

// bring-up to lock at fref; table: the codes to program (nullptr: reset values checked)
// in_spec: the reference lies in 122 to 128 MHz, where the 10 us lock limit holds
unsigned lock_case(const char *name, const char *tag, double fref, const uint8_t *table, bool in_spec = true) {
  CaseState cs = begin_case(name);
  if (in_spec)
    CHECK(fref >= REF_MIN_HZ && fref <= REF_MAX_HZ, "reference %.3f MHz outside 122 to 128 MHz", fref * 1e-6);
  set_fref(fref);
  const uint8_t *expect = table ? table : g_reset_table;
  pll_config_t cfg;
  pll_default_config(&cfg);
  cfg.icp_table = table;
  pll_result_t r;
  double t0 = now_ns();
  int rc = pll_bringup(&g_bus, &cfg, &r);
  double t_call = now_ns() - t0;
  print_sequence(name);
  std::fprintf(stderr, "# %s: rc %d (%s), band %u, pump code %u, %u polls, %.3f us\n", name, rc, pll_rc_name(rc),
               r.band, r.icp, r.polls, t_call * 1e-3);
  CHECK(rc == PLL_OK && r.rc == PLL_OK, "pll_bringup returned %d (%s), not ok", rc, pll_rc_name(rc));
  CHECK(r.polls >= 1u && r.polls <= cfg.lock_poll_max, "%u polls, outside 1 to %u", r.polls, cfg.lock_poll_max);
  CHECK(r.restarts == 0u, "%u restarts", r.restarts);
  CHECK(r.lol_count == 0u, "loss-of-lock count %u at the first lock", r.lol_count);
  double t_lock_us = (g_t_lock_ns >= 0 && g_t_enable_ns >= 0) ? (g_t_lock_ns - g_t_enable_ns) * 1e-3 : -1.0;
  CHECK(t_lock_us >= 0.0, "no lock seen at the logic's output after enable");
  if (in_spec) CHECK(t_lock_us <= LOCK_LIMIT_US, "lock %.3f us after enable (limit %.0f us)", t_lock_us, LOCK_LIMIT_US);
  CHECK(g_top->n_search - cs.n_search0 == 1, "%d band searches, not 1", g_top->n_search - cs.n_search0);
  // the table as the logic holds it
  uint32_t t0w = hread(SLORQ_ICP_TAB0_OFFSET), t1w = hread(SLORQ_ICP_TAB1_OFFSET);
  CHECK(t0w == table_word(expect, 0) && t1w == table_word(expect, 1),
        "pump table %08X %08X, expected %08X %08X", t1w, t0w, table_word(expect, 1), table_word(expect, 0));
  uint32_t lc = hread(SLORQ_LOCK_CFG_OFFSET);
  CHECK(F(lc, SLORQ_LOCK_CFG_LOCK_N) == cfg.lock_n && F(lc, SLORQ_LOCK_CFG_LOCK_M) == cfg.lock_m,
        "lock_cfg 0x%08X, not lock_n %u lock_m %u", lc, cfg.lock_n, cfg.lock_m);
  check_locked(r, expect, fref);
  outf("band_%s = %u\n", tag, r.band);
  outf("pump_code_%s = %u\n", tag, r.icp);
  outf("lock_time_%s_us = %.4f\n", tag, t_lock_us);
  unsigned band = r.band;
  check_disable(name);
  end_case(cs);
  return band;
}

void range_case(const char *name, double fref, unsigned dir, unsigned end_band) {
  CaseState cs = begin_case(name);
  // honest: the reference out of every band's reach over the whole tuning table
  double f32 = 32.0 * fref;
  if (dir)
    CHECK(f32 > g_top->osc_fmax_hz, "32 x %.3f MHz = %.1f MHz is not above the oscillator's reach (%.1f MHz)",
          fref * 1e-6, f32 * 1e-6, g_top->osc_fmax_hz * 1e-6);
  else
    CHECK(f32 < g_top->osc_fmin_hz, "32 x %.3f MHz = %.1f MHz is not below the oscillator's reach (%.1f MHz)",
          fref * 1e-6, f32 * 1e-6, g_top->osc_fmin_hz * 1e-6);
  set_fref(fref);
  g_case_locked = false;
  pll_result_t r;
  int rc = pll_bringup(&g_bus, nullptr, &r);
  print_sequence(name);
  std::fprintf(stderr, "# %s: rc %d (%s), band %u, cal_dir %u, miss %d, %u polls\n", name, rc, pll_rc_name(rc),
               r.band, r.cal_dir, r.miss, r.polls);
  CHECK(rc == PLL_ERR_CAL_FAIL && r.rc == PLL_ERR_CAL_FAIL, "pll_bringup returned %d (%s), not calibration failed",
        rc, pll_rc_name(rc));
  int want_miss = dir ? PLL_MISS_REF_HIGH : PLL_MISS_REF_LOW;
  CHECK(r.miss == want_miss, "reported miss %d, not %d (reference %s)", r.miss, want_miss, dir ? "high" : "low");
  CHECK(r.cal_dir == dir, "reported cal_dir %u, not %u", r.cal_dir, dir);
  CHECK(r.band == end_band, "reported band %u, not %u (the end the search stopped on)", r.band, end_band);
  CHECK(r.state == PLL_STATE_FAIL && r.cal_fail == 1u && r.cal_done == 0u && r.locked == 0u,
        "reported state %u cal_fail %u cal_done %u locked %u, not 8 1 0 0", r.state, r.cal_fail, r.cal_done,
        r.locked);
  CHECK(r.restarts == 0u, "%u restarts on a failed calibration", r.restarts);
  uint32_t st = hread(SLORQ_STATUS_OFFSET);
  CHECK(F(st, SLORQ_STATUS_STATE) == PLL_STATE_FAIL && F(st, SLORQ_STATUS_CAL_FAIL) == 1u &&
            F(st, SLORQ_STATUS_CAL_DIR) == dir && F(st, SLORQ_STATUS_BAND) == end_band &&
            F(st, SLORQ_STATUS_CAL_DONE) == 0u && F(st, SLORQ_STATUS_LOCKED) == 0u,
        "status 0x%08X: not failed with cal_dir %u on band %u", st, dir, end_band);
  CHECK(g_top->cal_fail == 1 && g_top->band == end_band, "the logic's cal_fail %u, band %u", g_top->cal_fail,
        g_top->band);
  CHECK(g_top->cal_hold == 1, "cal_hold released after a failed search");
  CHECK(r.icp == g_reset_table[end_band] && g_top->icp == g_reset_table[end_band],
        "pump code reported %u, at the pump %u, table[%u] = %u", r.icp, g_top->icp, end_band,
        g_reset_table[end_band]);
  CHECK(g_top->n_search - cs.n_search0 == 1, "%d band searches, not 1", g_top->n_search - cs.n_search0);
  CHECK(!g_case_locked, "locked seen with the reference out of reach");
  outf("cal_dir_%s = %u\n", name + 6, r.cal_dir);
  outf("band_%s = %u\n", name + 6, r.band);
  check_disable(name);
  end_case(cs);
}

void lol_case(unsigned b125, unsigned b128) {
  CaseState cs = begin_case("lol_relock");
  set_fref(125e6);
  pll_result_t r;
  int rc = pll_bringup(&g_bus, nullptr, &r);
  CHECK(rc == PLL_OK, "first lock: pll_bringup returned %d (%s)", rc, pll_rc_name(rc));
  CHECK(r.band == b125, "first lock on band %u, lock_125 found %u", r.band, b125);
  run_ns(1000.0);
  rc = pll_monitor(&g_bus, nullptr, &r);
  CHECK(rc == PLL_OK && r.lol_count == 0u, "pll_monitor before the step returned %d (%s), lol_count %u", rc,
        pll_rc_name(rc), r.lol_count);
  int n0 = g_top->n_search;
  // a step of +1.6 %: beyond what the loop follows in its band
  set_fref(127e6);
  double t_step = now_ns();
  g_log.clear();
  int calls = 0;
  rc = PLL_OK;
  // monitor calls, bounded: one every 100 ns for at most 5 us
  while (rc == PLL_OK && calls < 50 && !g_aborted) {
    run_ns(100.0);
    rc = pll_monitor(&g_bus, nullptr, &r);
    ++calls;
  }
  double t_back = now_ns();
  print_sequence("pll_monitor after the step");
  std::fprintf(stderr, "# lol_relock: rc %d (%s) after %d calls, band %u, lol_seen %u\n", rc, pll_rc_name(rc), calls,
               r.band, r.lol_seen);
  CHECK(rc == PLL_RELOCKED && r.rc == PLL_RELOCKED, "pll_monitor returned %d (%s), not relocked", rc,
        pll_rc_name(rc));
  CHECK(r.lol_seen == 1u, "loss-of-lock count %u cleared, not 1", r.lol_seen);
  CHECK(r.relocks == 1u, "%u relocks reported, not 1", r.relocks);
  CHECK(r.lol_count == 0u, "reported lol_count %u after the clear, not 0", r.lol_count);
  CHECK(g_top->n_search - n0 == 1, "%d searches after the loss, not 1", g_top->n_search - n0);
  CHECK(r.band <= b125 && r.band >= b128, "relocked at 127 MHz on band %u, outside those of 125 and 128 MHz (%u, %u)",
        r.band, b125, b128);
  uint32_t st = hread(SLORQ_STATUS_OFFSET);
  CHECK(F(st, SLORQ_STATUS_LOL_COUNT) == 0u, "status lol_count %u after the clear", F(st, SLORQ_STATUS_LOL_COUNT));
  check_locked(r, g_reset_table, 127e6);
  rc = pll_monitor(&g_bus, nullptr, &r);
  CHECK(rc == PLL_OK && r.lol_count == 0u, "pll_monitor after the relock returned %d (%s), lol_count %u", rc,
        pll_rc_name(rc), r.lol_count);
  outf("band_127 = %u\n", r.band);
  outf("relock_time_us = %.4f\n", (t_back - t_step) * 1e-3);
  check_disable("the relock");
  end_case(cs);
}

void timeout_case() {
  CaseState cs = begin_case("lock_timeout");
  set_fref(125e6);
  pll_config_t cfg;
  pll_default_config(&cfg);
  cfg.lock_poll_max = 64;     // 128 pclk cycles: shorter than power-up and search
  cfg.restarts_max = 1;
  pll_result_t r;
  double t0 = now_ns();
  int rc = pll_bringup(&g_bus, &cfg, &r);
  double t_call = now_ns() - t0;
  print_sequence("lock_timeout");
  double tclk = 2e9 / 125e6;
  // two waits of 64 reads, two cycles each, and the set-up's 20 accesses at most
  double bound = (2.0 * 64 + 20.0) * 2.0 * tclk;
  std::fprintf(stderr, "# lock_timeout: rc %d (%s), %u polls, %u restarts, %.3f us (bound %.3f us)\n", rc,
               pll_rc_name(rc), r.polls, r.restarts, t_call * 1e-3, bound * 1e-3);
  CHECK(rc == PLL_ERR_LOCK_TIMEOUT, "pll_bringup returned %d (%s), not the lock time-out", rc, pll_rc_name(rc));
  CHECK(r.restarts == 1u, "%u restarts, not 1", r.restarts);
  CHECK(r.polls == 64u, "%u polls in the last wait, not 64", r.polls);
  CHECK(t_call <= bound, "the call took %.3f us, beyond its bound of %.3f us", t_call * 1e-3, bound * 1e-3);
  CHECK(r.locked == 0u && r.state != PLL_STATE_LOCKED, "reported locked (state %u) on a time-out", r.state);
  CHECK(g_top->n_search - cs.n_search0 == 2, "%d searches, not 2 (one before, one after the restart)",
        g_top->n_search - cs.n_search0);
  rc = pll_monitor(&g_bus, nullptr, &r);
  CHECK(rc == PLL_OK, "pll_monitor after the time-out returned %d (%s), not ok", rc, pll_rc_name(rc));
  CHECK(r.lol_seen == 0u && r.relocks == 0u, "a loss of lock reported on the first lock");
  check_locked(r, g_reset_table, 125e6);
  check_disable("the time-out");
  end_case(cs);
}

void lock_fail_case(unsigned b125) {
  CaseState cs = begin_case("lock_fail");
  set_fref(125e6);
  g_top->force_out_win = 1;
  g_top->eval();
  pll_config_t cfg;
  pll_default_config(&cfg);
  pll_result_t r;
  double t0 = now_ns();
  int rc = pll_bringup(&g_bus, &cfg, &r);
  double t_call = now_ns() - t0;
  print_sequence("lock_fail");
  std::fprintf(stderr, "# lock_fail: rc %d (%s), band %u, lock_fail %u, acq_timeouts %u, %u polls, %.3f us\n", rc,
               pll_rc_name(rc), r.band, r.lock_fail, r.acq_timeouts, r.polls, t_call * 1e-3);
  CHECK(rc == PLL_ERR_LOCK_FAIL && r.rc == PLL_ERR_LOCK_FAIL, "pll_bringup returned %d (%s), not lock failed", rc,
        pll_rc_name(rc));
  CHECK(r.lock_fail == 1u && r.acq_timeouts == 3u, "reported lock_fail %u, acq_timeouts %u, not 1 and 3", r.lock_fail,
        r.acq_timeouts);
  CHECK(r.state == PLL_STATE_FAIL && r.cal_fail == 0u && r.cal_done == 1u && r.locked == 0u,
        "reported state %u cal_fail %u cal_done %u locked %u, not 8 0 1 0", r.state, r.cal_fail, r.cal_done, r.locked);
  CHECK(r.restarts == 0u, "%u restarts on a failed lock", r.restarts);
  CHECK(r.polls < cfg.lock_poll_max, "the wait ended at its bound (%u polls), not on lock_fail", r.polls);
  CHECK(r.band == b125, "reported band %u, lock_125 found %u", r.band, b125);
  uint32_t st = hread(SLORQ_STATUS_OFFSET);
  CHECK(F(st, SLORQ_STATUS_STATE) == PLL_STATE_FAIL && F(st, SLORQ_STATUS_LOCK_FAIL) == 1u &&
            F(st, SLORQ_STATUS_ACQ_TIMEOUTS) == 3u && F(st, SLORQ_STATUS_CAL_FAIL) == 0u &&
            F(st, SLORQ_STATUS_LOCKED) == 0u && F(st, SLORQ_STATUS_BAND) == b125,
        "status 0x%08X: not failed with lock_fail, acq_timeouts 3, on band %u", st, b125);
  CHECK(g_top->cal_fail == 0 && g_top->locked == 0 && g_top->cal_hold == 1,
        "the logic's cal_fail %u, locked %u, cal_hold %u: not 0 0 1", g_top->cal_fail, g_top->locked, g_top->cal_hold);
  CHECK(r.icp == g_reset_table[b125 & 15u] && g_top->icp == g_reset_table[b125 & 15u],
        "pump code reported %u, at the pump %u, table[%u] = %u", r.icp, g_top->icp, b125, g_reset_table[b125 & 15u]);
  CHECK(g_top->n_search - cs.n_search0 == 3, "%d band searches, not 3", g_top->n_search - cs.n_search0);
  outf("lock_fail_time_us = %.4f\n", t_call * 1e-3);
  outf("lock_fail_acq_timeouts = %u\n", r.acq_timeouts);
  g_top->force_out_win = 0;
  g_top->eval();
  check_disable("the failed lock");
  end_case(cs);
}

void clear_lol_stuck_case() {
  CaseState cs = begin_case("clear_lol_stuck");
  set_fref(125e6);
  pll_result_t r;
  int rc = pll_bringup(&g_bus, nullptr, &r);
  CHECK(rc == PLL_OK, "first lock: pll_bringup returned %d (%s)", rc, pll_rc_name(rc));
  run_ns(1000.0);
  g_drop_clear_lol = true;
  set_fref(127e6);
  g_log.clear();
  int calls = 0;
  rc = PLL_OK;
  while (rc == PLL_OK && calls < 50 && !g_aborted) {
    run_ns(100.0);
    rc = pll_monitor(&g_bus, nullptr, &r);
    ++calls;
  }
  print_sequence("pll_monitor with clear_lol dropped");
  std::fprintf(stderr, "# clear_lol_stuck: rc %d (%s) after %d calls, lol_count %u, lol_seen %u\n", rc,
               pll_rc_name(rc), calls, r.lol_count, r.lol_seen);
  CHECK(rc == PLL_ERR_CLEAR_LOL && r.rc == PLL_ERR_CLEAR_LOL, "pll_monitor returned %d (%s), not the count uncleared",
        rc, pll_rc_name(rc));
  CHECK(r.lol_seen == 1u && r.lol_count == 1u, "reported lol_seen %u, lol_count %u, not 1 and 1", r.lol_seen,
        r.lol_count);
  CHECK(r.locked == 1u && r.state == PLL_STATE_LOCKED, "reported locked %u state %u: not relocked", r.locked, r.state);
  uint32_t st = hread(SLORQ_STATUS_OFFSET);
  CHECK(F(st, SLORQ_STATUS_LOL_COUNT) == 1u, "status lol_count %u, not 1 (the clear dropped)",
        F(st, SLORQ_STATUS_LOL_COUNT));
  g_drop_clear_lol = false;
  rc = pll_monitor(&g_bus, nullptr, &r);
  CHECK(rc == PLL_RELOCKED && r.lol_count == 0u && r.lol_seen == 1u,
        "pll_monitor with the bus mended returned %d (%s), lol_count %u, lol_seen %u", rc, pll_rc_name(rc), r.lol_count,
        r.lol_seen);
  st = hread(SLORQ_STATUS_OFFSET);
  CHECK(F(st, SLORQ_STATUS_LOL_COUNT) == 0u, "status lol_count %u after the clear", F(st, SLORQ_STATUS_LOL_COUNT));
  check_disable("the stuck clear");
  end_case(cs);
}


// ---------------- the spread-spectrum mode ----------------
const double SSC_PPM_PER_CODE = 490.0;   // 0.049 % a depth code (rtl/ssc_ctrl.sv): 4900 ppm at code 10
const double SSC_DEPTH_REL_BELOW = 2e-5; // the logic's step rounds down: at most this below the setting
const double SSC_RATE_REL = 1e-4;        // rate against fref / period (the fb edges of a locked loop)

// first index of each run of the least fraction in g_fb[from, to)
std::vector<size_t> frac_minima(size_t from, size_t to, uint32_t *least) {
  uint32_t lo = 0xFFFFFFFFu;
  for (size_t i = from; i < to; ++i) lo = std::min(lo, g_fb[i].frac);
  std::vector<size_t> out;
  for (size_t i = from; i < to; ++i)
    if (g_fb[i].frac == lo && (i == from || g_fb[i - 1].frac != lo)) out.push_back(i);
  *least = lo;
  return out;
}

// the spread's checks on g_fb[from, to): depth, rate, sums; returns the peak
uint32_t check_profile(size_t from, size_t to, unsigned code, unsigned period, double fref, const char *tag) {
  uint32_t peak = 0;
  for (size_t i = from; i < to; ++i) peak = std::max(peak, g_fb[i].frac);
  double depth_ppm = peak / 16777216.0 / 64.0 * 1e6;
  double want_ppm = code * SSC_PPM_PER_CODE;
  CHECK(depth_ppm <= want_ppm && depth_ppm >= want_ppm * (1.0 - SSC_DEPTH_REL_BELOW),
        "depth %.4f ppm from the fraction, the register says code %u: %.1f ppm", depth_ppm, code, want_ppm);
  uint32_t least = 0;
  std::vector<size_t> mins = frac_minima(from, to, &least);
  CHECK(least == 0u, "the fraction's least value %u, not 0 (the nominal frequency)", least);
  double fmod_khz = 0.0;
  if (mins.size() < 2) {
    fail("%zu minima of the fraction seen, not two", mins.size());
  } else {
    for (size_t k = 1; k < mins.size(); ++k)
      CHECK(mins[k] - mins[k - 1] == period, "minima %zu feedback periods apart, the register says %u",
            mins[k] - mins[k - 1], period);
    double dt_ns = (g_fb[mins.back()].t_ns - g_fb[mins.front()].t_ns) / static_cast<double>(mins.size() - 1);
    fmod_khz = 1e6 / dt_ns;
    double want_khz = fref / period * 1e-3;
    CHECK(std::fabs(fmod_khz / want_khz - 1.0) <= SSC_RATE_REL,
          "rate %.5f kHz from the fraction's minima, the register says %u cycles at %.3f MHz: %.5f kHz", fmod_khz,
          period, fref * 1e-6, want_khz);
  }
  // y against the fraction over one period
  if (to - from > period + 16) {
    double sy = 0.0, sf = 0.0;
    for (size_t i = from + 16; i < from + 16 + period; ++i) {
      sy += g_fb[i].y;
      sf += g_fb[i].frac / 16777216.0;
    }
    CHECK(std::fabs(sy - sf) <= 4.0 + period / 16777216.0,
          "sum of y over a period %.4f, of the fraction %.4f: beyond 4 apart", sy, sf);
  }
  for (size_t i = from; i < to; ++i)
    if (g_fb[i].y < -3 || g_fb[i].y > 4) {
      fail("y = %d at %.3f us, outside -3..4", g_fb[i].y, g_fb[i].t_ns * 1e-3);
      break;
    }
  outf("ssc_depth_ppm_%s = %.4f\n", tag, depth_ppm);
  outf("ssc_fmod_khz_%s = %.5f\n", tag, fmod_khz);
  return peak;
}

// integer mode back: pll_ssc_disable, ph_n 0 from a few fb edges on, lock held
void check_ssc_off(double fref) {
  pll_result_t r;
  int rc = pll_ssc_disable(&g_bus, &r);
  CHECK(rc == PLL_OK && r.dsm_on == 0u && r.ssc_run == 0u, "pll_ssc_disable returned %d (%s), dsm_on %u ssc_run %u",
        rc, pll_rc_name(rc), r.dsm_on, r.ssc_run);
  uint32_t ssc = hread(SLORQ_SSC_OFFSET);
  CHECK(F(ssc, SLORQ_SSC_EN) == 0u, "ssc.en reads %u after pll_ssc_disable", F(ssc, SLORQ_SSC_EN));
  g_fb.clear();
  g_rec = true;
  run_ns(1000.0 * 2e9 / 2 / fref);   // 1000 reference cycles
  g_rec = false;
  size_t nz = 0, unlocked = 0;
  for (const FbSample &s : g_fb) {
    if (s.y != 0) ++nz;
    if (!s.locked) ++unlocked;
  }
  CHECK(g_fb.size() >= 990, "%zu feedback edges in 1000 reference cycles", g_fb.size());
  CHECK(nz == 0, "ph_n nonzero at %zu of %zu feedback edges after pll_ssc_disable", nz, g_fb.size());
  CHECK(unlocked == 0, "lock low at %zu feedback edges after the spread was turned off", unlocked);
  rc = pll_monitor(&g_bus, nullptr, &r);
  CHECK(rc == PLL_OK && r.lol_count == 0u, "pll_monitor after the spread returned %d (%s), lol_count %u", rc,
        pll_rc_name(rc), r.lol_count);
}

void ssc_on_case(double fref, unsigned b_expect) {
  CaseState cs = begin_case("ssc_on");
  set_fref(fref);
  pll_result_t r;
  int rc = pll_bringup(&g_bus, nullptr, &r);
  CHECK(rc == PLL_OK, "integer lock: pll_bringup returned %d (%s)", rc, pll_rc_name(rc));
  CHECK(r.band == b_expect, "locked on band %u, lock_125 found %u", r.band, b_expect);
  run_ns(1000.0);
  const unsigned code = 10u, period = SLORQ_SSC_PERIOD_RESET;
  g_log.clear();
  rc = pll_ssc_enable(&g_bus, code, period, &r);
  print_sequence("pll_ssc_enable");
  CHECK(rc == PLL_OK && r.dsm_on == 1u && r.ssc_run == 1u, "pll_ssc_enable returned %d (%s), dsm_on %u ssc_run %u",
        rc, pll_rc_name(rc), r.dsm_on, r.ssc_run);
  // what the register says
  uint32_t ssc = hread(SLORQ_SSC_OFFSET);
  unsigned reg_code = F(ssc, SLORQ_SSC_DEPTH), reg_period = F(ssc, SLORQ_SSC_PERIOD);
  CHECK(F(ssc, SLORQ_SSC_EN) == 1u && reg_code == code && reg_period == period,
        "ssc reads 0x%08X: en %u, depth %u, period %u, not 1, %u, %u", ssc, F(ssc, SLORQ_SSC_EN), reg_code,
        reg_period, code, period);
  CHECK(period == 3968u, "the period field's reset value %u, not 3968", period);
  g_fb.clear();
  g_rec = true;
  run_ns((2.5 * reg_period + 64.0) * 1e9 / fref);
  g_rec = false;
  std::fprintf(stderr, "# ssc_on: %zu feedback edges recorded\n", g_fb.size());
  size_t unlocked = 0;
  for (const FbSample &s : g_fb)
    if (!s.locked) ++unlocked;
  CHECK(unlocked == 0, "lock low at %zu of %zu feedback edges with the spread on", unlocked, g_fb.size());
  check_profile(0, g_fb.size(), reg_code, reg_period, fref, "125");
  uint32_t st = hread(SLORQ_STATUS_OFFSET);
  CHECK(F(st, SLORQ_STATUS_LOL_COUNT) == 0u && F(st, SLORQ_STATUS_SSC_RUN) == 1u &&
            F(st, SLORQ_STATUS_STATE) == PLL_STATE_LOCKED,
        "status 0x%08X after two profile periods: not locked with the profile running and no loss", st);
  check_ssc_off(fref);
  check_locked(r, g_reset_table, fref);
  check_disable("the spread");
  end_case(cs);
}

void ssc_search_case(double fref, unsigned b_expect) {
  CaseState cs = begin_case("ssc_search");
  set_fref(fref);
  const unsigned code = 10u, period = SLORQ_SSC_PERIOD_RESET;
  pll_result_t r;
  int rc = pll_ssc_enable(&g_bus, code, period, &r);
  CHECK(rc == PLL_OK && r.dsm_on == 1u && r.ssc_run == 0u,
        "pll_ssc_enable before bring-up returned %d (%s), dsm_on %u ssc_run %u", rc, pll_rc_name(rc), r.dsm_on,
        r.ssc_run);
  g_fb.clear();
  g_rec = true;
  rc = pll_bringup(&g_bus, nullptr, &r);
  CHECK(rc == PLL_OK, "pll_bringup with the spread set returned %d (%s)", rc, pll_rc_name(rc));
  // the band for the spread's centre, 0.25 % below the nominal frequency (a
  // quarter of a band step or less): integer mode's band or the next slower
  // one (with these models' integer divider, integer mode's)
  CHECK(r.band == b_expect || r.band == b_expect + 1u, "locked on band %u, lock_122 found %u", r.band, b_expect);
  run_ns((0.6 * period + 64.0) * 1e9 / fref);
  g_rec = false;
  // before lock: one fraction, the centre; after it the profile from there
  size_t i_lock = 0;
  while (i_lock < g_fb.size() && !g_fb[i_lock].locked) ++i_lock;
  CHECK(i_lock > 100 && i_lock < g_fb.size(), "lock at feedback edge %zu of %zu", i_lock, g_fb.size());
  if (i_lock > 100 && i_lock < g_fb.size()) {
    // from the fourth edge of the divider (its domain's reset and synchronisers)
    uint32_t centre = g_fb[i_lock - 1].frac;
    size_t off_centre = 0;
    for (size_t i = 8; i < i_lock; ++i)
      if (g_fb[i].frac != centre) ++off_centre;
    CHECK(off_centre == 0, "the fraction left the centre %u at %zu feedback edges of the search and acquisition",
          centre, off_centre);
    uint32_t peak = 0;
    for (size_t i = i_lock; i < g_fb.size(); ++i) peak = std::max(peak, g_fb[i].frac);
    uint32_t step_max = 0;
    for (size_t i = i_lock; i < g_fb.size(); ++i) {
      uint32_t d = g_fb[i].frac > g_fb[i - 1].frac ? g_fb[i].frac - g_fb[i - 1].frac : g_fb[i - 1].frac - g_fb[i].frac;
      step_max = std::max(step_max, d);
    }
    double one_step = peak / (period / 2.0);
    CHECK(step_max <= one_step + 1.0, "the fraction steps by %u after lock, more than one profile step (%.1f)",
          step_max, one_step);
    CHECK(std::fabs(centre - peak / 2.0) <= one_step + 1.0, "centre %u, not half the peak %u within a step", centre,
          peak);
    double depth_ppm = peak / 16777216.0 / 64.0 * 1e6;
    CHECK(depth_ppm <= code * SSC_PPM_PER_CODE && depth_ppm >= code * SSC_PPM_PER_CODE * (1.0 - SSC_DEPTH_REL_BELOW),
          "depth %.4f ppm after a lock with the spread set, not %.1f", depth_ppm, code * SSC_PPM_PER_CODE);
    outf("ssc_centre_ppm_122 = %.4f\n", centre / 16777216.0 / 64.0 * 1e6);
  }
  uint32_t st = hread(SLORQ_STATUS_OFFSET);
  CHECK(F(st, SLORQ_STATUS_SSC_RUN) == 1u && F(st, SLORQ_STATUS_DSM_ON) == 1u, "status 0x%08X: the profile not running",
        st);
  check_ssc_off(fref);
  check_disable("the spread set before bring-up");
  end_case(cs);
}

}  // namespace

int main(int argc, char **argv) {
  // stdout keeps the figures and FAIL lines alone: the simulator's own
  // messages (the model's $warning and $error, printed on file descriptor
  // 1) go to stderr
  int fd_out = dup(1);
  if (fd_out < 0 || dup2(2, 1) < 0 || (g_out = fdopen(fd_out, "w")) == nullptr) {
    std::fprintf(stderr, "bringup: cannot separate stdout from the simulator's messages\n");
    return 1;
  }
  g_ctx = new VerilatedContext;
  g_ctx->commandArgs(argc, argv);
  g_ctx->errorLimit(1000000);   // the model's $error is counted (model_errors), not a stop
  g_top = new Vbringup_top{g_ctx};

  if (g_ctx->timeprecision() != -15) {
    std::fprintf(stderr, "bringup: time precision 10^%d s, not 1 fs\n", g_ctx->timeprecision());
    return 1;
  }
  const char *arg = g_ctx->commandArgsPlusMatch("icp_reset=");
  const char *hex = (arg && std::strlen(arg) > 11) ? arg + 11 : nullptr;   // "+icp_reset="
  if (!parse_icp_reset(hex)) {
    outf("FAIL: setup: no +icp_reset=<16 hex digits, band 15 first> (the pump table's codes)\n");
    outf("cases = 0\nfailures = 1\n");
    return 1;
  }

  // reset with a real falling edge (two-state flops see no reset without one)
  g_top->fref_hz = 125e6;
  g_top->force_out_win = 0;
  g_top->rst_n = 1;
  g_top->psel = g_top->penable = g_top->pwrite = 0;
  g_top->paddr = 0;
  g_top->pwdata = 0;
  g_top->eval();
  run_ns(10.0);
  g_top->rst_n = 0;
  g_top->eval();
  run_ns(100.0);
  g_top->rst_n = 1;
  g_top->eval();
  run_ns(100.0);
  std::fprintf(stderr, "# oscillator's reach in the tuning table: %.1f to %.1f MHz\n", g_top->osc_fmin_hz * 1e-6,
               g_top->osc_fmax_hz * 1e-6);

  unsigned b125 = lock_case("lock_125", "125", 125e6, nullptr);
  uint8_t prog[16];
  // non-uniform: odd bands at the reset value, each even band at the first of
  // its reset value -1, +1, -2, +2 (within 1 to 15) that differs from both
  // odd neighbours' values, so that every two neighbours differ whatever the
  // reset table holds
  for (int i = 0; i < 16; ++i) prog[i] = g_reset_table[i];
  for (int i = 0; i < 16; i += 2) prog[i] = off_neighbours(g_reset_table, i, -1);
  unsigned b122 = lock_case("lock_122", "122", 122e6, prog);
  {
    int rc = pll_program_table(&g_bus, g_reset_table);   // back to the reset values
    CHECK(rc == PLL_OK, "restoring the pump table returned %d (%s)", rc, pll_rc_name(rc));
  }
  unsigned b128 = lock_case("lock_128", "128", 128e6, nullptr);
  g_case = "bands";
  CHECK(b122 >= b125 && b125 >= b128, "bands %u, %u, %u at 122, 125, 128 MHz: a higher reference took a higher code",
        b122, b125, b128);
  // the end bands; lock_b15 with the reset codes, each odd band moved off its neighbours
  uint8_t alt[16];
  for (int i = 0; i < 16; ++i) alt[i] = g_reset_table[i];
  for (int i = 1; i < 16; i += 2) alt[i] = off_neighbours(g_reset_table, i, +1);
  g_case = "tables";
  for (int i = 0; i < 15; ++i) {
    CHECK(prog[i] != prog[i + 1], "lock_122's table has equal entries at bands %d and %d", i, i + 1);
    CHECK(alt[i] != alt[i + 1], "lock_b15's table has equal entries at bands %d and %d", i, i + 1);
  }
  unsigned bb0 = lock_case("lock_b0", "b0", 134.26e6, nullptr, false);
  g_case = "lock_b0";
  CHECK(bb0 == 0u, "locked on band %u at 134.26 MHz, not 0", bb0);
  unsigned bb15 = lock_case("lock_b15", "b15", 114.2e6, alt, false);
  g_case = "lock_b15";
  CHECK(bb15 == 15u, "locked on band %u at 114.2 MHz, not 15", bb15);
  {
    int rc = pll_program_table(&g_bus, g_reset_table);   // back to the reset values
    CHECK(rc == PLL_OK, "restoring the pump table returned %d (%s)", rc, pll_rc_name(rc));
  }
  range_case("range_high", 138e6, 1u, 0u);
  range_case("range_high_135p9", 135.9e6, 1u, 0u);
  range_case("range_low", 110e6, 0u, 15u);
  range_case("range_low_112p9", 112.9e6, 0u, 15u);
  lol_case(b125, b128);
  timeout_case();
  lock_fail_case(b125);
  clear_lol_stuck_case();
  ssc_on_case(125e6, b125);
  ssc_search_case(122e6, b122);

  g_case = "end";
  outf("model_warnings = %d\n", g_top->model_warnings);
  outf("hold_max_us = %.3f\n", g_hold_max_ns * 1e-3);
  outf("sim_time_us = %.3f\n", now_ns() * 1e-3);
  outf("cases = %d\n", g_cases);
  outf("failures = %d\n", g_failures);
  std::fflush(g_out);
  g_top->final();
  delete g_top;
  delete g_ctx;
  return 0;
}
