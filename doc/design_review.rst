Design review: second round
===========================

A second round of review worked two more cases through the plan and the specification by
reading. The first round's findings, R1 to R13, and their runs are in ``docs/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1. No deviation or INL run sees the drawn array or its ground-wire drop. Deviation is held
       on the extracted core, but dcsweep and offset_inl run the schematic array, and Magic's
       default extraction has no wire resistance. A 1.2 mV VSS difference between two 64-LSB cells
       (0.6 ohm at 2 mA) moves one cell by 0.5 LSB, and common-centroid placement cancels a
       gradient but not a centre-to-edge bowl.
     - High
     - Not built yet. The unit array is still a schematic. When it is drawn, dcsweep and
       offset_inl must run with the extracted array in place of the schematic one, with the VSS
       source lines' resistance extracted or added per site, and be held to the same limits.
     - Listed in ``signoff/pending`` (``drawn_array_in_dcsweep``); dcsweep and offset_inl on the
       extracted array.
   * - S2. The drivers never switch with VDDD low and VDDA high. Every locked corner has
       VDDD = VDDA, and the planned crossings run this pair only in the pd bench, which judges
       static current. A level shifter or clock input that flips too late for the falling edge at
       VDDA 1.32 V, VDDD 1.08 V, ss, -20 C would pass every row.
     - High
     - The tone bench now runs at that crossing on every sign-off, with the sample error and SFDR
       held to the same limits as at the corners. Still open: at that crossing ngspice stops with
       'timestep too small' 1.06 ns after a rising clock edge (76 ns), as the drivers' master latches
       take the new words, so neither row is measured yet and both stand in ``signoff/pending``.
     - Rows ``function_vdda_high`` and ``sfdr_vdda_high`` (tone at ss_cold with VDDA 1.32 V);
       the driver's own arrival bench was run there too (``docs/review.md``, R9).
