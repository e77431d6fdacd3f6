* coil: pi model of the oscillator's tank coil (estimated, not drawn or
* extracted; it stays outside every drawn block).
*
* Topology: tp -- Ls -- Rs -- tn (series branch), and from each end to vss a
* shunt oxide capacitance Cp in series with a substrate-loss resistor Rsub.
*
* Sizes:
* - Ls = 1.2 nH. Its parallel loss resistance at 4.0 GHz is 308 ohm
*   (|Z|^2/Re(Z) of the whole model), so the 3.4 mA complementary core gives
*   about 0.56 V single-ended peak (vamp_min_v = 0.558 V, benches/osc.sp,
*   typical, band 15 at vtune 0.4 V) with the tail still in saturation. The first cut used 1.5 nH
*   (380 ohm): with 4 mA its swing went rail to rail and the tail fell into
*   triode (docs/failures/vco-first-cut-8ghz.md). At 4.0 GHz, 1.2 nH needs
*   about 1.3 pF across the tank, which the core, the bank, the varactors
*   and the fixed MIM in the vco supply.
* - Cp = 30 fF and Rsub = 400 ohm at each end: estimated values for a
*   top-metal coil of this size over the substrate (not extracted).
* - Rs = 2.89 ohm: chosen so that the whole model (series branch with both
*   shunt branches) has Q = Im(Z)/Re(Z) = 10.0 at 4.0 GHz between tp and tn,
*   computed from the element values (series branch alone: w*L/Rs = 10.4).
*   Effective inductance of the whole model at 4.0 GHz: 1.21 nH.
.subckt coil tp tn vss
Ls tp nmid 1.2n
Rs nmid tn 2.89
Cpp tp nsp 30f
Rsubp nsp vss 400
Cpn tn nsn 30f
Rsubn nsn vss 400
.ends coil
