Design review: cases from the second review of the plan
=======================================================

The four cases that a second reading of the plan raised, in brief, with what the design does about
each. The project's review table (``docs/review.md``) carries the first review (DR1-DR10) and points
here; open parts stand in ``signoff/pending``.

1. **A small supply step drops pgood in mid-chime.** In RUN a legal step of VDD moves VDD/2 at once,
   while the bypassed VCM pin follows in about 100 ms, so a VCM-window check would stop the driver
   for a long time; the 20 kHz ripple of the PSRR bench would trip it too. The case held for the
   plan. The logic now reads the VCM window (vok) only while it waits to start; after that only
   undervoltage (pok) returns it to reset. The pgood block itself and a supply-step run are not
   built yet (pending: pgood, review_supply_step).

2. **A constant-gm current cannot keep the trim over temperature.** The trim is I x Rfb, and a
   constant-gm current times a poly resistor rises roughly with absolute temperature, so a trim set
   cold is worth about 1.7 times as much hot. The case held. Still open: a temperature-stable
   reference through Rfb's poly, and a cold-to-hot run with about 30 mV of raw offset (pending:
   trim_temperature).

3. **START could time out while pgood holds the blocks off.** If the 16 start clocks ran while pgood
   was low, calibration would begin with bias and triangle unsettled. The case held. The bias now
   follows EN alone (the EN pin through its level shifter), and the logic counts its 16 start clocks
   only once pok and vok are both high. The power-up run with 20 mV of raw offset of each sign waits
   for pgood (pending: review_powerup).

4. **With EN low the feedback resistors pull VCM down.** With the bridge held low and R1/R2 on VCM,
   each branch loads the VCM divider with 250 k to ground, so VCM would settle far below mid-rail and
   calibrate at the wrong common mode. The case held. int1's input T-switches now open both legs
   while the bridge is held low, and every whole-circuit bench solves VCM from its operating point
   with EN low instead of presetting it: the cal bench reads VCM within 0.043 mV of VDD/2 at every
   corner (row vcm_at_start).
