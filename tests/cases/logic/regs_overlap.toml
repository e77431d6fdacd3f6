# test case: restart placed on enable's bit (an overlap the generator must refuse)
# Slorq register map: the single source of the APB register block.
# regmap/gen_regs.py writes from it rtl/slorq_regs_pkg.sv, rtl/slorq_regs.sv,
# fw/pll_regs.h and docs/regmap.md (`make regmap`). The pump-current table's
# reset values come from regmap/pump_table.json.
#
# APB3, 32-bit data, byte addresses, word aligned; the block decodes
# paddr[7:0]. An access to an address not listed here, or a write to a
# read-only register, ends with pslverr and changes nothing.
#
# Field access: rw (software writes and reads back), ro (hardware drives it),
# w1p (a write of 1 gives a one-cycle pulse; reads 0), const (read-only
# constant, the reset value). reset = "pump_table" takes entry `entry` of
# pump_table.json's "codes".

name = "slorq"
prefix = "SLORQ"
addr_bits = 8
data_bits = 32

[[reg]]
name = "ctrl"
offset = 0x00
about = "Control"
fields = [
  { name = "enable",     lsb = 0,  width = 1, access = "rw",  reset = 0, about = "1: power up, calibrate and lock; 0: every analog block off" },
  { name = "restart",    lsb = 0,  width = 1, access = "w1p", reset = 0, about = "write 1: power down and start again from the bias (if enable is 1)" },
  { name = "clear_lol",  lsb = 2,  width = 1, access = "w1p", reset = 0, about = "write 1: clear the loss-of-lock count" },
  { name = "band_ovr_en",lsb = 4,  width = 1, access = "rw",  reset = 0, about = "1: no band search; the band is band_ovr" },
  { name = "band_ovr",   lsb = 8,  width = 4, access = "rw",  reset = 0, about = "band code used when band_ovr_en is 1 (0 is the highest frequency)" },
  { name = "icp_ovr_en", lsb = 12, width = 1, access = "rw",  reset = 0, about = "1: the pump code is icp_ovr instead of the table's entry" },
  { name = "icp_ovr",    lsb = 16, width = 4, access = "rw",  reset = 8, about = "pump code used when icp_ovr_en is 1 (25 uA a step)" },
]

[[reg]]
name = "status"
offset = 0x04
about = "Status (read-only)"
fields = [
  { name = "state",     lsb = 0,  width = 4, access = "ro", about = "sequencer state: 0 off, 1 bias, 2 oscillator, 3 divider, 4 pump, 5 band search, 6 acquire, 7 locked, 8 calibration failed" },
  { name = "band",      lsb = 8,  width = 4, access = "ro", about = "band code at the oscillator now (the chosen band once calibration is done)" },
  { name = "locked",    lsb = 16, width = 1, access = "ro", about = "1: the lock detector reports lock" },
  { name = "cal_done",  lsb = 17, width = 1, access = "ro", about = "1: band search ended on a band (or the band is overridden)" },
  { name = "cal_fail",  lsb = 18, width = 1, access = "ro", about = "1: band search failed: no band reaches 32 x fref" },
  { name = "cal_dir",   lsb = 19, width = 1, access = "ro", about = "direction of the miss when cal_fail is 1: 1 the reference is above what band 0 reaches, 0 below what band 15 reaches" },
  { name = "lol_count", lsb = 24, width = 8, access = "ro", about = "losses of lock since enable or clear_lol (saturates at 255)" },
]

[[reg]]
name = "lock_cfg"
offset = 0x08
about = "Lock detector thresholds"
fields = [
  { name = "lock_n", lsb = 0, width = 8, access = "rw", reset = 32, about = "successive in-window samples for lock (one sample per logic cycle, 2 reference cycles: 32 is 0.5 us, about the loop's settling); 0 acts as 1" },
  { name = "lock_m", lsb = 8, width = 8, access = "rw", reset = 4,  about = "successive out-of-window samples for loss of lock; 0 acts as 1" },
]

[[reg]]
name = "id"
offset = 0x0C
about = "Identification (read-only)"
fields = [
  { name = "version", lsb = 0,  width = 16, access = "const", reset = 0x0001, about = "register map version" },
  { name = "magic",   lsb = 16, width = 16, access = "const", reset = 0x510A, about = "Slorq's identifier" },
]

[[reg]]
name = "icp_tab0"
offset = 0x10
about = "Pump-current table, bands 0 to 7 (pump code for each band code)"
table = { field = "icp", first = 0, count = 8, width = 4, access = "rw", reset = "pump_table", about = "pump code used while the band is ENTRY" }

[[reg]]
name = "icp_tab1"
offset = 0x14
about = "Pump-current table, bands 8 to 15 (pump code for each band code)"
table = { field = "icp", first = 8, count = 8, width = 4, access = "rw", reset = "pump_table", about = "pump code used while the band is ENTRY" }
