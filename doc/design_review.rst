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
     - dmloop, tt, hold operating point: vdd - x = 0.876, 1.021 and 1.165 V at VICM 0.75, 0.90
       and 1.05 V, tail current 120.6, 120.6 and 120.5 uA. The lowest vdd - x is 0.573 V, at
       ss_cold and VICM 0.75 V.
   * - R2
     - The error amplifier can't pull z below its own source node, so the tail starves at
       vdd - x = 0.25 V with a standard-threshold M2.
     - fatal
     - M1, M2 and the mirror load pfet_01v8_lvt at L = 0.35 um; the amplifier pair is
       nfet_01v8_lvt in weak inversion.
     - tail, tt: at vdd - x = 0.25 V, v(z) = 1.408 V, amplifier source node 0.967 V and output
       device VDS - VDSsat 0.390 V; at 0.4 V, 1.425 V, 0.836 V and 0.539 V. The margin is
       0.232 V at ss_cold (row tail_headroom).
   * - R3
     - Plain transmission gates have no overdrive at ss and 1.7 V for mid-rail levels, which puts
       a pole near the loop crossover.
     - fatal
     - Input and flip switches bootstrapped; output reset and CMFB switches lvt transmission
       gates.
     - sampler_ron and cmfb_ron, tt (worst corner): input switch 21.8 to 24.0 ohm over 0.5 to
       1.3 V (32.5 ohm, ss_hot), flip switch 73.0 ohm (100.0 ohm, ss_hot), top-plate switch
       285 ohm, output reset 526 ohm (1126 ohm, ss_cold), CMFB switch 4.54 kohm (11.3 kohm,
       ss_cold). Rows ron_input, ron_flip, ron_reset and ron_cmfb.
   * - R4
     - Charge-held nodes take leakage-set values in an operating point, so the loop benches
       measure a wrong point.
     - serious
     - Bench-only paths from sources that keep each node's charge as the transient left it; the
       operating point is printed beside the transient's. The paths are 10 Mohm rather than the
       planned 1 Gohm, because ngspice's junction gmin through 1 Gohm moved the output common mode
       by 12 mV.
     - dmloop, cmloop and tailloop at every corner, VICM 0.75 and 1.05 V: operating point within
       0.25 mV of the transient at tt and 0.71 mV at worst (ss_hot, 1.05 V). Rows op_dmloop,
       op_cmloop and op_tailloop.
   * - R5
     - The tail's output resistance is negative, and a dc slope is below the solver's resolution.
     - serious
     - Ratio of magnitudes from .ac at 1 Hz, smallest over 0.25 to 0.6 V, sign printed.
     - meas/tests/test_tail.py: a known negative ratio, a factor of two, the smallest point in
       either order, the sign, and missing or garbled input, all passing in make test. tail, tt:
       rout_ratio 229 (sign positive), idev_pct 0.065 %; worst 102 and 0.128 % at ss_cold.
   * - R6
     - The held offset is the OTA offset times 1 + Cp/Cs, which a 1.5 pF Cs can't meet with the
       lvt pair's matching.
     - serious
     - Cs 2.48 pF, pair of 120 um2 a device.
     - noise, tt: beta = 0.867 from the hold .ac at 1 MHz, which with Cs = 2.48 pF gives
       Cp = Cs (1/beta - 1) = 0.38 pF. Offset sigma 1.89 mV over 40 samples (row
       offset_sigma).
   * - R7
     - The bootstrapped drive follows vdd during the supply ramp, so counting from the start of
       the ramp can't meet boot_start.
     - moderate
     - Cycles counted from the end of the 1 us ramp.
     - startup, every corner: bootstraps settled by cycle 2 and samples within 1 mV by cycle 2,
       counted from the end of the ramp.
   * - R8
     - An SFDR record that starts at cycle 9 starts before start-up has ended.
     - moderate
     - 20 cycles discarded before the 64 samples.
     - sfdr, tt: 97.5 dB from 64 samples after 20 discarded cycles; 88.4 dB at ss_hot.
   * - R9
     - With the usual reading of the port names the hold loop would latch.
     - moderate
     - outp is on the inp device's side and falls as inp rises; the p sampler's top plate goes
       to inp and its flip switch to outp.
     - function, tt: held sample error 0.184 mV with a gain of +0.9996, so the loop is negative
       and the output is not inverted.
   * - S1
     - x in the running circuit falls to about 0.55 V at VICM 1.05 V, below the input range of an
       error amplifier sized for x near vdd, and the tail bench never goes there.
     - serious
     - The amplifier's input range is specified from x = 0.5 V to vdd - 0.25 V at every corner,
       and the tail bench sweeps that range (idev_range_pct).
     - tail, every corner: current within 0.278 % over x from 0.5 V to vdd - 0.25 V at tt,
       0.377 % at ff_cold (row tail_range). In the circuit x is lowest at VICM 1.05 V in hold:
       0.636 V at tt and 0.627 V at ss_hot (dmloop).
   * - S2
     - The offset, common-mode and settling rows must hold on the extracted core, but the
       whole-circuit benches instantiate schematics.
     - serious
     - Not built yet: the core is not drawn. The three rows stay on the pending list until the
       benches run with the extracted tamsa_ota and tamsa_lvtail.
     - None yet. The row extracted_core in signoff/pending holds the three rows open.
   * - S3
     - With the clocks running through the supply ramp the bootstraps charge before the count
       begins, which hides a weak charging path.
     - moderate
     - The start-up bench runs two cases: clocks held still and boost capacitors discharged until
       the ramp ends, and clocks running through the ramp. The worse is reported.
     - startup, tt: 2 cycles with the clocks held during the ramp, 1 cycle with the clocks
       running through it; 2 cycles at every corner.
   * - S4
     - The common-mode loop is faster in track, where Cs is off the outputs, but its margin was
       checked only in hold.
     - moderate
     - cmloop runs the hold and the track configuration and reports the lower margin.
     - cmloop, tt: 82.1 deg in hold and 79.9 deg in track; the lowest is 74.7 deg in track at
       ss_cold.
