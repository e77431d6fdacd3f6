# regmap: PeakRDL's register block does not run in Icarus 13

- Aim: one source for the register map, from which the SystemVerilog, the
  C header and the datasheet's table all come; SystemRDL with PeakRDL
  (systemrdl-compiler 1.33.0, peakrdl-regblock 1.3.1, peakrdl-cheader
  1.1.0, peakrdl-markdown 1.0.3, peakrdl-cli 1.5.0, from PyPI) was tried
  first, on the map alone.
- Seen: Icarus 13 (`iverilog -g2012`) rejected the register block that
  peakrdl-regblock wrote (unpacked structs, automatic lifetimes, and a
  syntax error in a port list), and Verilator 5.046 `--lint-only -Wall`
  gave MULTIDRIVEN warnings on it. The logic bench and the reset test run
  in Icarus, so the block could not be used.
- Fix: the map is one TOML file, `regmap/slorq_regs.toml`, and a short
  script, `regmap/gen_regs.py` (`make regmap`), writes the package, the
  register file, `fw/pll_regs.h` and `docs/regmap.md`, each saying that it
  is generated. The PeakRDL packages are not imported by the project and
  are not in requirements.txt.
