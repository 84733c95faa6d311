# achene-bridge: design notes

Each design failure met, with its cause and fix, newest session last. Figures are from the schematic
(transistors) at tt unless a note says otherwise.

## Session 1: first cut of the whole driver at typical

### Blocks
- **MIM `MF=` is ignored.** The kit's cap_mim_m3_1 model multiplies only with `m`, so `MF=` silently
  gave one unit's capacitance. Fix: one instance a unit (C1 = 8 x 5 pF units), convention corrected in
  docs/blocks.md.
- **`m=` alone kept one unit's mismatch.** The kit divides the Vth sigma by sqrt(l*w*mult), and `m`
  leaves `mult=1`, so an m=128 DAC bit drew one unit's sigma: steps up to 6.8 LSB and non-monotonic
  over seeds. Fix: `m=N mult=N` on every bit cell.
- **L = 32 um has no nfet_g5v0d10v5 bin** (L max 20.2 um): the half-LSB cell became two L = 16 um
  units in series.
- **int2's CMFB phase margin 58.5 deg, CM ripple 100 mV.** The unbypassed 150 k VH let the CMFB pair's
  gate capacitance couple the tail node into CMREF. Fix: 1 pF to VDD plus 1 pF to VSS on CMREF inside
  the OTA (VDD/2 for AC, so VH still tracks the supply as DR1 needs).
- **int1's CM ripple 92 mV** against 100 mV with the bridge's CM current: ripple goes as I/G_cm, not as
  load capacitance. Fix: a wider CMFB pair (gm/Id about 16) and output branches from 35 to 45 uA; that
  cost CM phase margin at ff_cold (61.5 deg), restored with 4 pF output load caps.
- **OTA output CM 6 mV high**: the CMFB pair's drains saw unequal loads. Fix: a dummy diode on the
  sense side.
- **DAC 127->128 step 0.948 LSB** from the 24 mV drop across the MSB switch. Fix: switch widths scale
  with bit weight.
- **DAC LSB 2.5 % low** from the splitter's drain-voltage difference. Fix: IB diode of 79 units, not 80.
- **DAC zero point sigma 8 LSB** from a weak-inversion splitter device. Fix: splitter units W = 4,
  L = 8 um (sigma 5.4 LSB over 20 seeds).
- **int1 series switches 215-260 ohm**, a signal-dependent gain term. Fix: N 20 / P 60 um, 94-107 ohm.
- **pwmcmp decision gain too low** (35 V/V with L = 0.5 um mirrors): at +-20 mV the decision node sat at
  1.6-3.0 V and the first inverter drew 337 uA. Fix: mirrors at L = 1 um; rail-to-rail, 138 uA.
- **hbridge gates overlapped** (dead time -0.4 / 1.1 ns): the non-overlap gates sensed the other power
  gate at their own threshold while the power gates' edges were slow. Fix: two L = 3 um inverters
  with 290 fF of MIM in each request path: 6.3 / 8.6 ns.
- **trigen servo**: a proportional servo's static error times bandwidth is fixed, about 16 kV/s at 5 %
  duty error, so 50 mV would need a 320 kHz loop. Fix: proportional plus integral servo (T-network and
  a gm-C with a divided output); its filter capacitors go to VDD and VSS, not to the unbypassed VH.

### Benches and tools
- **An XSPICE device cuts ngspice's trtol to 1.** With calctl's d_cosim in the circuit, the whole
  driver took 2300 time points (51 s) for 12 us. Fix: `.option xtrtol=7` (signoff/achene.toml) and a
  50 ns largest step: about 0.9 s per simulated us.
- **Bench measures lost or empty**: a vector made with `let` after an AC run vanishes when `tran`
  switches plots; `.param` expressions in a `meas ... val=` inside `.control` are not evaluated;
  `v(vdd)` after AC is complex; a node left out of `.save` reads empty. Fix: echo each figure right
  after its analysis, measure on `let` vectors, keep supply values in shell variables, save what is read.
- **signoff ships only the cells that a deck instantiates**, so helper subcircuits of a block (the
  loop-breaking variants) were missing. Fix: each block bench instantiates the real cell too.
- **d_cosim maps a vector port MSB first**: with bit 0 listed first the clock landed on vok and every
  output stayed unknown. Fix: calctl_cosim's ports listed MSB first in the top cell.
