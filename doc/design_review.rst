Design review
=============

The plan of TAMSA was reviewed before any circuit was designed, and a second reading of the plan
and the specification added four cases (S1 to S4). Each case below names the run that covers it
and what that run gave on the schematic at the typical corner (tt, 1.8 V, 27 C) unless another
corner is named. Runs are ``signoff sim signoff/tamsa.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - run and result
   * - R1
     - A pfet_01v8 pair needs about 1.24 V of gate drive at ss_cold, which leaves the tail no
       headroom at VICM 0.75 V.
     - fatal
     - pfet_01v8_lvt pair with its wells on x, VCMI 0.30 V, hold common mode 0.13 to 0.38 V.
     - @R1@
   * - R2
     - The error amplifier can't pull z below its own source node, so the tail starves at
       vdd - x = 0.25 V with a standard-threshold M2.
     - fatal
     - M1, M2 and the mirror load pfet_01v8_lvt at L = 0.35 um; the amplifier pair is
       nfet_01v8_lvt in weak inversion.
     - @R2@
   * - R3
     - Plain transmission gates have no overdrive at ss and 1.7 V for mid-rail levels, which puts
       a pole near the loop crossover.
     - fatal
     - Input and flip switches bootstrapped; output reset and CMFB switches lvt transmission
       gates.
     - @R3@
   * - R4
     - Charge-held nodes take leakage-set values in an operating point, so the loop benches
       measure a wrong point.
     - serious
     - Bench-only 1 Gohm paths from sources that keep each node's charge as the transient left
       it; the operating point is printed beside the transient's.
     - @R4@
   * - R5
     - The tail's output resistance is negative, and a dc slope is below the solver's resolution.
     - serious
     - Ratio of magnitudes from .ac at 1 Hz, smallest over 0.25 to 0.6 V, sign printed.
     - @R5@
   * - R6
     - The held offset is the OTA offset times 1 + Cp/Cs, which a 1.5 pF Cs can't meet with the
       lvt pair's matching.
     - serious
     - Cs 2.48 pF, pair of 120 um2 a device.
     - @R6@
   * - R7
     - The bootstrapped drive follows vdd during the supply ramp, so counting from the start of
       the ramp can't meet boot_start.
     - moderate
     - Cycles counted from the end of the 1 us ramp.
     - @R7@
   * - R8
     - An SFDR record that starts at cycle 9 starts before start-up has ended.
     - moderate
     - 20 cycles discarded before the 64 samples.
     - @R8@
   * - R9
     - With the usual reading of the port names the hold loop would latch.
     - moderate
     - outp is on the inp device's side and falls as inp rises; the p sampler's top plate goes
       to inp and its flip switch to outp.
     - @R9@
   * - S1
     - x in the running circuit falls to about 0.55 V at VICM 1.05 V, below the input range of an
       error amplifier sized for x near vdd, and the tail bench never goes there.
     - serious
     - The amplifier's input range is specified from x = 0.5 V to vdd - 0.25 V at every corner,
       and the tail bench sweeps that range (idev_range_pct).
     - @S1@
   * - S2
     - The offset, common-mode and settling rows must hold on the extracted core, but the
       whole-circuit benches instantiate schematics.
     - serious
     - Not built yet: the core is not drawn. The three rows stay on the pending list until the
       benches run with the extracted tamsa_ota and tamsa_lvtail.
     - @S2@
   * - S3
     - With the clocks running through the supply ramp the bootstraps charge before the count
       begins, which hides a weak charging path.
     - moderate
     - The start-up bench runs two cases: clocks held still and boost capacitors discharged until
       the ramp ends, and clocks running through the ramp. The worse is reported.
     - @S3@
   * - S4
     - The common-mode loop is faster in track, where Cs is off the outputs, but its margin was
       checked only in hold.
     - moderate
     - cmloop runs the hold and the track configuration and reports the lower margin.
     - @S4@
