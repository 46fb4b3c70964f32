Design review
=============

The plan of TAMSA was reviewed before any circuit was designed, and a second reading of the plan
and the specification added four cases (S1 to S4). Each case below names the run that covers it
and what that run gave on the schematic at the typical corner (tt, 1.8 V, 27 C) unless another
corner is named. Runs are ``signoff sim signoff/tamsa.toml BENCH --corner CORNER``. Where a
line names no later run, its figures were measured on the first circuit (commit 8784c35, nothing
drawn) and are kept as that review's record; the cases of the next sections changed several of
those sizes, and doc/corners.md gives the present circuit's rows at every corner.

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
     - The amplifier's input range is specified from x = 0.45 V to vdd - 0.25 V at every corner,
       and the tail bench sweeps that range (idev_range_pct).
     - tail, every corner, extracted tail (``signoff sim signoff/tamsa.toml tail --samples 0``):
       current within 0.208 % over x from 0.45 V to vdd - 0.25 V at tt, 0.278 % at worst
       (ff_cold; row tail_range). In the circuit x is lowest at VICM 1.05 V: 0.545 V in the hold
       operating point at fs_hot (window), and 0.460 V for about 2 ns as phi2 falls at the end of
       a hold (settle's transient at fs_hot, 1.05 V).
   * - S2
     - The offset, common-mode and settling rows must hold on the extracted core, but the
       whole-circuit benches instantiate schematics.
     - serious
     - tamsa_ota and tamsa_lvtail are drawn in Magic (layout/), and signoff/tamsa.toml gives both
       their layouts, so every whole-circuit bench simulates them extracted.
     - CI run ``signoff run signoff/tamsa.toml``: offset sigma 1.96 mV over 40 samples at tt,
       common-mode shift 0.458 mV (ss_cold, sample 28) on the worst sample, settling 0.0093 % (ss_hot, 1.05 V) at worst, all on the
       extracted core.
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

Review of the first circuit
---------------------------

The first circuit was read as netlists and run at its four corners and at conditions that its CI
never visited. The cases below (C1 to C13) and the three from the reading of the changed plan (A1
to A3) were each repaired or tested as shown. Unless a run is named, the figures come from the CI
run ``signoff run signoff/tamsa.toml`` (.ci/run of commit 2a2b510), with tamsa_ota and tamsa_lvtail
extracted and the other blocks from their schematics, at all five corners (tt, ss_cold, ss_hot,
ff_cold, fs_hot) and both ends of the common-mode span. The lines below give the worst
corner; doc/corners.md (generated by doc/corners.py) gives every row of that run, and of the
schematic run, at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - run and result
   * - C1
     - At fs_hot and VICM 1.05 V the input pair sat in triode in hold (held error 8.68 mV,
       settling 0.315 %, SFDR 62.4 dB).
     - fatal
     - Every vbn device at a quarter of its first density, dense NMOS cascodes and a wider vbnc
       triode device (folding node 0.1 V lower at fs_hot), VCMI 0.54 V from the window bench.
     - window, own rows window_pair, window_tail, window_m9, window_m8 and window_top: every margin above zero at every corner and both ends of the span; the smallest are pair 0.122 V, M9 0.005 V and M8 0.030 V (fs_hot, 1.05 V), tail 0.011 V (ss_cold, 0.75 V) and top plate 0.083 V (ff_cold, 1.05 V).
       function at fs_hot, VICM 1.05 V: 0.510 mV (8.68 mV before).
   * - C2
     - The settle figure never compared the held value with the sampled input.
     - serious
     - The settle post fails unless each long hold ends within 5 mV of the sampled input and the
       output has stepped; the error is taken against the output's own step.
     - make test: tests of a wrong final value (4 mV passes, 6 mV fails, both signs), a missing
       step, no hold before, and unequal holds in both orders. settle: 0.0093 % (ss_hot, 1.05 V) at worst.
   * - C3
     - The vbpc branch's N cascode had -37 mV of VDS - VDSsat at tt and -126 mV at ss_cold.
     - serious
     - The cascode is removed and the branch's N unit drains vbpc. The two self-cascode triode
       devices (bias M6, M14), the start-up device and diode-connected devices are listed as not
       meant to be saturated.
     - window, own row saturation (every other OTA, tail and bias device, VDS - VDSsat at least
       50 mV in hold): 0.055 V at worst (M9 of the tail, fs_hot, 1.05 V), 0.074 V or more elsewhere.
   * - C4
     - Bootstrap devices saw 2.01 to 2.18 V on every cycle.
     - serious
     - Top plate joined to the gate before the bottom plate lifts, bottom plate pulled down before
       the gate discharges (delayed phase, Mdrop, Mwait), lvt stack device.
     - stress, own rows stress (at most 1.98 V) and stress_junction: 1.9625 V at worst (ff_cold, 0.75 V); junctions 3.04 V at worst (ff_cold, 1.05 V) against 5.5 V.
   * - C5
     - The tail's Rout ratio was taken at 1 Hz only, and the sign at the worst point only.
     - moderate
     - The tail bench prints the sign at every point and the ratio at 1, 3 and 10 MHz.
     - ``signoff sim signoff/tamsa_lvtail.toml tail --corner tt`` on the work tree of the model
       review, circuit of commit f7bcaa7 (tail extracted): rout_sign -1 at every point, 0.25,
       0.3, 0.4, 0.5 and 0.6 V, which the row's magnitudes allow (R5); rout_ratio 15.9, 5.09 and
       1.30 at 1, 3 and 10 MHz against 89.2 at 1 Hz (tail_rout, at least 10).
   * - C6
     - x fell below the amplifier's specified range at hold start, and M9 had no headroom.
     - moderate
     - The tail's range row runs from x = 0.45 V, below the lowest x of the running circuit:
       0.545 V in the hold operating point at fs_hot, VICM 1.05 V (window), 0.567 V at hold start
       and 0.460 V for about 2 ns as phi2 falls at the end of a hold (settle's transient at fs_hot,
       VICM 1.05 V, x printed from a copy of the deck). M9 gets its headroom from VCMI and a wide,
       weakly inverted amplifier pair.
     - tail_range 0.278 % at worst (ff_cold, extracted tail, x from 0.45 V); window_m9 0.005 V at
       worst (fs_hot, 1.05 V).
   * - C7
     - No wire load on the nets between blocks in the top cell.
     - moderate
     - Estimated loads in spice/tamsa.sp on the 16 nets between blocks, alike on the two top
       plates (20 fF each) and outputs (30 fF each).
     - Netlist read. Every whole-circuit row of the CI run includes them.
   * - C8
     - The top plates dipped to -0.25 V at hold start.
     - moderate
     - Cause found: the input switch's gate falls by vdd + VICM while the top plate floats and
       couples into the bottom plate. VCMI at 0.54 V keeps the dip above -0.1 V.
     - window_top: 0.083 V above the -0.1 V bound at worst (ff_cold, 1.05 V), so the lowest top plate is -0.017 V.
   * - C9
     - Tests of the measurement code missed planted slips.
     - moderate
     - Tests of sfdr on a synthetic record with a known HD3, of the worst of unequal holds in both
       orders, and of both start-up cases; meas/tests/test_planted.py applies each slip in
       tests/cases/ to a copy and needs the copied suite to fail.
     - make test: 80 tests pass, and all three slips are caught.
   * - C10
     - Sizing comments disagreed with the circuit.
     - moderate
     - Every sizing note of the OTA, tail and bias rewritten to the present sizes; the tail bench
       prints y - x.
     - tail, tt, extracted: y - x -2.4 mV at vdd - x = 0.25 V and -1.9 mV at 0.4 V; -4.5 mV at worst (fs_hot).
   * - C11
     - make test failed in a fresh clone.
     - moderate
     - make test builds build/venv with numpy and pytest.
     - .ci/run on a fresh clone with an empty HOME.
   * - C12
     - signoff read a tiny err_mv as a value missing its prefix.
     - moderate
     - as_printed on the benches with legitimately small figures.
     - function at ss_cold: 0.143 to 0.148 mV, judged as met.
   * - C13
     - Whole-circuit benches reached their operating point only through ngspice's fallback.
     - moderate
     - The whole-circuit and loop benches start from zero through a 20 ns supply ramp (uic).
     - The CI run's notes name only the noise bench's .op, whose .noise needs it.
   * - A1
     - VCMI at 0.45 V left the pair in triode at fs_hot; the window was about 3 mV wide.
     - serious
     - As C1: room made first, then VCMI set from the window bench's margins.
     - The window allows VCMI from about 0.52 to 0.55 V (M9 at fs_hot and the tail's compliance
       at ss_cold bound it); every margin above zero at every corner and both ends of the span; the smallest are pair 0.122 V, M9 0.005 V and M8 0.030 V (fs_hot, 1.05 V), tail 0.011 V (ss_cold, 0.75 V) and top plate 0.083 V (ff_cold, 1.05 V) at 0.54 V.
   * - A2
     - M8 had VSD - VDSsat of -0.07 V at fs_hot whatever VCMI was.
     - moderate
     - M1 and M2 at L = 0.6 um, so abs(VGS) of M2 rises to 0.25 V at fs_hot; mirror at
       W = 12, L = 0.5 um in four fingers as drawn.
     - window_m8: 0.030 V at worst (fs_hot, 1.05 V), 0.057 V at fs_hot and 0.75 V.
   * - A3
     - A stress figure over every pair of terminals reads 2.94 V in every bootstrap.
     - moderate
     - The figure is abs(VGS), abs(VGD), abs(VDS), and gate to bulk only while the channel is not
       inverted; junction reverse bias apart, against 5.5 V, the class of the kit's diode models
       for these junctions (the kit states no rating).
     - stress at ff_cold, VICM 1.05 V: 1.9625 V at both ends of the span; junctions 3.01 and 3.04 V.

Review of the drawn core
------------------------

Cases found when the drawn cells replaced their schematics (K1 to K6). Figures from one-corner runs of
``signoff sim signoff/tamsa.toml tailloop`` on the extracted cells unless the CI run is named. A
"CI run" without a commit in K1, K2 and K4 is that of 2a2b510, on the circuit before K3 was mended
(commit 1be76bc scaled the tail's amplifier); K3 and K6 name their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - run and result
   * - K1
     - With the drawn tail (about 65 fF of wiring on z against a 10 fF estimate) the tail loop had
       41.4 deg in track at ff_cold, crossover 46 MHz.
     - serious
     - Cc from 0.5 to 0.7 pF.
     - tailloop: 59.3 deg at ff_cold (VICM 0.75 V), 58.5 deg at ff_cold (1.05 V), 61.7 deg at
       fs_hot (1.05 V); CI run, pm_tail: 54.9 deg at worst (ff_cold, both ends; limit 45), 57.3 deg at fs_hot (1.05 V).
   * - K2
     - The loop benches' .op could settle on a solution with the bias's diode off and iref's node
       at 130.8 V, which looked like a second stable state of the tail.
     - serious
     - The loop benches set the bias nodes (iref, vbp, vbpc, vbnc, vbn, vbcm) from the transient
       before .op, as they set the held nodes. K4 later found that ngspice's transient fallback
       started from a supply at 0 V, which may have given this solution too; the bias nodes stay
       set, since without them noise at ss_cold needs the fallback.
     - tailloop at ff_cold with Cc 0.7 pF: x 1.146 V in the hold .op against 1.144 V in the
       transient; CI run, op rows at every other corner: 1.0 to 4.8 mV at tt, ss_cold and
       ff_cold (both ends) and at ss_hot and fs_hot (0.75 V); 10.0 mV at ss_hot, 1.05 V.
   * - K3
     - x and the output common mode still settle 40 ns into hold at fs_hot and ss_hot and VICM
       1.05 V, where x steps by 0.25 V and the weakly inverted error amplifier slews y through
       it.
     - moderate
     - Three attempts (M9 at 20 uA, a capacitor from x to y, a degenerated amplifier) and a
       fourth series (M9 current up, capacitance from x to vss and to y, Cc, faster CMFB sinks)
       each lost a margin or settled worse (doc/failures.md). Fixed the other way: the amplifier
       at 0.3 of its current and equal current densities (M9 2.8 uA, M5 and M6 W = 48 um), with
       its mirror at L = 1 um, so that the loop no longer chases the step of x and M2 keeps its
       current through the hold; drawn.
     - ``signoff sim signoff/tamsa.toml dmloop cmloop tailloop window tail`` at the five corners:
       op rows 1.26 mV at worst (ss_cold, VICM 1.05 V), 0.08 mV at fs_hot (1.05 V); pm_tail
       74.5 deg or more; window_m9 0.081 V; signoff run of ``signoff/tamsa_lvtail.toml`` PASS,
       tail_rout 82.2 x or more. CI run of 1be76bc: the same op figures (1.26 mV at worst), and
       with the tail quiet through the hold cm_shift 0.100 mV at worst (0.459 before), settle
       0.0021 % (0.0093), SFDR 88.3 dB (86.2); SIGNOFF PASS on all three configurations.
   * - K4
     - ota_ac of signoff/tamsa_ota.toml at ss_cold fell back to ngspice's transient operating
       point and stopped on the bias's off state (iref at 217 V, x at 0.12 V, gain 14 dB, no
       crossover); on the schematic so did ota_ac at ss_cold and dmloop at ss_cold, VICM 0.75 V
       (op_err 1202 mV), with vdd at 0 V.
     - serious
     - A diode from iref to vdd in the loop benches stands for the reference's compliance, which
       can't exceed the supply; and every loop bench sets vsup to its full value from t = 0 before
       .op, because ngspice's transient fallback takes each source at t = 0, where the ramp
       starts at 0 V.
     - ``signoff sim signoff/tamsa.toml ota_ac dmloop --schematic --corner ss_cold --at
       vicm=0.75``: 68.5 dB, 78.8 deg, op_err 0.99 mV; the CI run gives every corner.
   * - K5
     - At the crossing sf_cold_1v7 (sf, 1.7 V, -40 C), x sits 0.30 V below vdd in hold at VICM
       0.75 V, under the tail's 0.35 V, and the tail's amplifier device M5 leaves saturation at
       vdd - x = 0.25 V.
     - serious
     - None yet: no fixed VCMI serves both sf_cold and fs_hot, and at sf_cold itself the top
       plates' drop after hold (to -0.078 V at VICM 1.05 V) binds window_top against window_tail.
       Three attempts on schematic copies (doc/failures.md, Crossings) did not mend it without
       breaking a row. It needs the pair's abs(VGS) at sf_cold lowered or that drop reduced, and
       a buffered reference that follows the pair. Listed in signoff/pending (crossings).
     - make crossings: tail_rout 2.85 x, tail_headroom -0.003 V at sf_cold_1v7; window there
       (``signoff sim crossings/tamsa_crossings.toml window --corner sf_cold_1v7``): window_tail
       -0.049 V, saturation 0.038 V at VICM 0.75 V; function 0.18 mV. After the fix of K3
       (make crossings at ee36f4c, and the window and function benches at the crossing):
       tail_rout 3.42 x, tail_headroom -0.003 V; window_tail -0.039 V, saturation 0.058 V at
       VICM 0.75 V; window_top 0.050 V at 1.05 V; function 0.26 mV. Still listed.
   * - K6
     - The output common mode in hold sits under vocm (0.85 V): 14 to 71 mV under it, and
       falling with VICM by up to 42 mV over the span, in the CI run of 9298a85 (0.779 V at
       fs_hot and VICM 1.05 V). A full-scale output then reached 0.53 V per side against the
       plan's 0.6 V, and the hold common mode of the window, and with it the hold-start step of
       K3, was up to 0.06 V lower than the plan's formula gives.
     - moderate
     - Partly mended by the fix of K3: M2 no longer loses current through the hold, and the
       output common mode is now 16 to 41 mV under vocm, within 7.5 mV over the span at each
       corner (0.809 V at fs_hot, 1.05 V). On the circuit before, the rest at fs_hot was 26 mV of
       cmfb under vbcm and 45 mV from the switched-capacitor level shift (one dmloop run, not
       repeated on the present circuit); raising it raises
       x by as much, which the tail's compliance at ss_cold and VICM 0.75 V (0.022 V of margin)
       leaves little room for without a new VCMI. The low side still reaches 0.559 V at full
       scale. Stated in the datasheet (Output common mode) and listed in signoff/pending
       (output_swing).
     - CI run of 1be76bc: op_hold_ocm printed by dmloop at every corner and both ends, 0.809 to
       0.834 V; function and settle hold at every point (0.33 mV and 0.0021 % at worst).


Review of the model and the tail comparison
-------------------------------------------

Cases found while the real-number model was fitted to the transistors and while the low-voltage
tail was compared with a plain tail (``make compare``), and the model cases D4 to D6 of the review
of the drawn core. Model figures from ``signoff sim signoff/tamsa.toml model --corner CORNER
--samples 0`` on the work tree of the model review (meas/model.py with --sample 17), circuit of
commit f7bcaa7 (tamsa_ota and tamsa_lvtail extracted), unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - run and result
   * - M1
     - The feedback factor taken as the ratio of the hold loop gain to the OTA's gain at 1 Hz is
       the fixed 0.83 of the loop benches' 10 Mohm keeper paths, not Cs/(Cs + Cp): with Cs drawn
       at a quarter of its area it still read 0.830, so the model's kT/C and finite gain would
       not follow a capacitor slip.
     - serious
     - ota_ac prints beta as the top plates' differential response to the outputs' at 1 MHz,
       above the keepers' corners and far below crossover; the model bench reads it there.
     - model, tt: beta 0.847, loop gain A beta 65.19 dB, err_mv 0.020 mV (0.0145 mV from the
       model bench of commit f7bcaa7 itself). The planted fault sampler_cs_quarter (Cs at 17.5 um
       on a side), applied to a copy of the same work tree with ``make netlist``, fails
       model_ktc there: 151.4 uVrms against 100, with Cs 0.623 pF and beta 0.581.
   * - M2
     - The model was one slew rate and one time constant, fitted to the error between 1 % and
       0.01 % of the settle bench's step, and model_settle a formula from the two (D5): at tt
       2.7e-6 % against the transistors' 3.1e-4 % (116 times too fast), because the transistors'
       error falls with about 2 ns only down to about 1e-4 of the step, and from there with about
       11 ns.
     - serious
     - The model settles with two time constants: the part W2 of each hold step decays with TAU2
       from hold start, the rest slews and settles with TAU. The three are fitted together over
       the settle run's error from 1e-2 down to 5e-7 of the step (W2 the larger of the two long
       holds'). model_settle is the settle bench's figure on the model run on that bench's own
       stimulus, printed beside the transistors' figure of the same run (settle_tr_pct).
     - model, tt: TAU 2.02 ns, TAU2 10.8 ns, W2 182 ppm; model_settle 2.27e-4 % against
       settle_tr_pct 2.09e-4 %; err_mv 0.020 mV. ss_hot: TAU 2.21 ns, TAU2 14.7 ns, W2 565 ppm;
       model_settle 1.85e-3 % against 1.69e-3 %; err_mv 0.031 mV.
   * - M3
     - The model's common-mode gain was one slope, taken from the zero-input samples of the
       cmshift bench, and model_cm a formula from it: 0.0016 mV against the transistors' 0.026
       mV at tt (D6), while the bench's worst is at +-0.4 V.
     - moderate
     - The common-mode gain is taken at each input level of the cmshift run (slope of the held
       output over its three common modes) and is a quadratic in the level in the model (ACM,
       ACM_S, ACM_SS); model_cm is the cmshift bench's figure on the model run on that bench's
       own stimulus, printed beside the transistors' figure of the same run (cm_tr_mv).
     - model, tt: ACM -0.011 mV/V at zero input, model_cm 0.0079 mV against cm_tr_mv 0.0261 mV
       on the same stimulus. The rest is the bench's start, not common-mode gain: its VICM0
       samples are its first three (548 to 748 ns). A copy of benches/cmshift.sp that holds -0.4,
       0 and +0.4 V twice at each common mode (same header and cells) gave 0.2103 and 0.2309 mV
       at -0.4 V and VICM 0.9 V, 21 uV apart at one common mode, and against its second pass at
       0.9 V the largest move at 0.75 and 1.05 V is 0.0092 mV; the model bench's function runs
       at the three common modes (same levels, same instants) move by 0.0066 mV at most.
   * - M4
     - The cmshift bench takes its reference sample 548 ns after the start of the supply ramp,
       while x is still settling at ss_cold (vdd - x 0.22 V), so its figure there carries
       start-up settling as well as the common-mode shift.
     - moderate
     - None in CI: later inputs would add about 8 cycles to each of the bench's 85 runs. The row
       is met with the settling included, and the datasheet says that the ss_cold figures
       include it.
     - make compare (tail from its schematic): without mismatch at ss_cold 0.295 mV from the
       cmshift bench, 0.005 mV with the inputs 1 us later (compare/cmshift_settled.sp); CI run
       cm_shift 0.459 mV at ss_cold, worst of 40 samples. With the tail amplifier of D3 (make
       compare on the circuit of 1be76bc): 0.012 mV, and 0.004 mV with the inputs 1 us later;
       CI run of 1be76bc: cm_shift 0.100 mV at ss_cold, worst of 40 samples.
   * - M5
     - The startup bench ran at VICM 0.9 V only. In a trial circuit of the noise attempts (tail
       current doubled, doc/failures.md) the output common mode stuck near the rail after start-up
       at ss_cold and VICM 1.05 V, which only the function bench showed.
     - moderate
     - Own rows startup_span and boot_start_span run the startup bench at VICM 0.75 and 1.05 V at
       every corner.
     - ``signoff sim signoff/tamsa.toml startup --corner tt,ss_cold,ss_hot,ff_cold,fs_hot --at
       vicm=0.75,1.05 --samples 0`` on the work tree of the model review, circuit of commit
       f7bcaa7 (extracted core): cycles 2 at every corner and both ends but fs_hot at 1.05 V
       (3), boot_cycles 2 at every one.


Review of the drawn core and the model
--------------------------------------

The landed circuit with the OTA and tail drawn, the model and the documents were read and run at
the crossings of the specified range that no CI corner covers (D1 to D9); the change of the plan
that followed, room in the hold common-mode window and then the stretch rows, was read again (E1
to E4). Unless a run is named, "schematic" figures come from ``signoff sim signoff/tamsa.toml
BENCH --schematic --samples 0`` at the five corners and both ends of the span, on a copy of the
named commit, and "extracted" figures from the CI run named in the line.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - run and result
   * - D1
     - The window had a few tens of mV: window_tail 22 mV at ss_cold (VICM 0.75 V), window_m8
       34 mV and window_top 52 mV on the extracted core, and the tail missed its rows at the
       crossing sf_cold_1v7.
     - serious
     - Room first, in the headroom sum of E2. The lowest top plate was set by the bootstraps'
       turn-off dragging the floating plates down (doc/failures.md): a 0.5 pF capacitor from each
       bottom plate to ground. The tail amplifier's pair at four times its width (VGS falls more
       hot than cold) for M9, its mirror at four times its width for M8, then VCMI from 0.54 to
       0.47 V, and 0.495 V with the larger pair of the offset row. Window rows tightened to 0.05 V.
     - Schematic run of c0c6dac, lowest of each bound over the five corners and both ends:
       saturation 0.075 V (ff_cold), window_pair 0.113 V, window_m9 0.076 V, window_m8 0.087 V
       (fs_hot, VICM 1.05 V), window_tail 0.087 V (ss_cold, VICM 0.75 V), window_top 0.229 V
       (ff_cold, VICM 1.05 V). Extracted core (``signoff sim signoff/tamsa.toml window --samples 0
       --corner ...``), ab0b9b4 at fs_hot and 35ff7fb at ff_cold and ss_cold: 0.076, 0.122,
       0.102, 0.088, 0.091 and 0.186 V in the same order. make crossings (schematic of 35ff7fb): every window bound above 0 at every
       crossing, window_tail 0.029 V at sf_cold_1v7 the lowest.
   * - D2
     - Device stress 1.982 V at fs, 1.9 V, 85 C (Mlow_in, its gate drive overshooting the supply
       while the boost capacitor's bottom plate dips below ground).
     - serious
     - Small nfet gate capacitors on the four phase nodes that overshot the supply (phi1_nd,
       phi2_nd, in_ctl, flip_ctl), Mlow_in at 20 um and Mlow_flip at 12 um, a weaker first phi1
       inverter and a wider Mp_phi2_c; the stress row tightened to 1.95 V at the five corners and
       a crossing row stress_crossing at 1.98 V (doc/failures.md, Phase nodes over the supply).
     - ``signoff sim crossings/tamsa_crossings.toml stress --schematic`` on a copy of 3483ea3 with
       the repair: 1.947 V at ff_cold (1.961 V before), 1.960 V at fs, 1.9 V, 85 C (1.983 V),
       1.967 V at worst over the crossings (ss_cold_1v9).
   * - D3
     - The OTA's gain is 64.95 dB at fs_hot against the plan's 70 dB, with a sizing comment that
       says 70 dB.
     - moderate
     - Not met; listed in signoff/pending (ota_gain) with its figure. The larger input pair of the
       offset row raised it by 2.5 dB; more needs longer cascodes and loads, which the folding
       node's and the load's room at fs_hot pay for. The comment gives the measured gain.
     - ota_ac, schematic of the work tree with the pair at W = 440 um: 67.2 dB at fs_hot, 70.2 dB
       at best (ss_cold).
   * - D4
     - The model row (err_mv at most 1 mV, locked) could not catch a broken model: on the CI's tt
       tables a model without finite gain and offset gave 0.254 mV, and the offset term never
       met the transistors (VOS -0.5 uV without mismatch).
     - serious
     - Own row model_match (at most 0.1 mV): the largest difference of held samples over the
       function bench at three common modes, the settle and cmshift stimuli, and mismatch sample
       17 (cmshift and function at 0.9 V, drawn as signoff draws sample 17: MC_MM_SWITCH=1 and
       .option seed=17), with that sample's own offset and common-mode gain. The planted fault
       model_finite_gain_dropped (tests/faults) drops the finite gain from model/tamsa.sv.
     - model, tt: match_mv 0.0245 mV (sample 17: held offset -4.09 mV, its error 0.0245 mV).
       The same tables with the model's terms taken out: without finite gain 0.289 mV (0.254 on
       the function levels), without offset 4.11 mV (sample 17), without both 4.34 mV. The fault
       on a copy of the work tree: match_mv 0.289 mV, model_match missed, the model row met
       (err_mv 0.254 mV).
   * - D5
     - model_settle was a formula from one slew rate and one time constant, 116 times faster
       than the transistors at tt.
     - serious
     - The model's second time constant and its weight, fitted from the settle run; model_settle
       from the model run on the settle stimulus (row M2 above).
     - Row M2 above.
   * - D6
     - model_cm came from zero-input samples, 16 times under the transistors' figure.
     - moderate
     - Common-mode gain at each input level, model run on the cmshift stimulus (row M3 above).
     - Row M3 above.
   * - D7
     - The sampler schematic was written by a script, which the project's style does not allow.
     - moderate
     - schematic/tamsa_sampler.tcl removed; schematic/tamsa_sampler.sch is the source and is
       edited as such (Cbot, Cs and the stress repairs were made there).
     - The file read; make netlist netlists it.
   * - D8
     - The layout's common centroid was held only by how the script was written, the cmfb and
       vbn lanes coupled unequally into the folding nodes (9.3 against 5.5 fF), Magic added
       31.6 fF of metal4 over Cc, and the tail script routed any device table by net name.
     - moderate
     - Each script stops, with no GDS written, when a matched device's finger centroid differs
       from its partner's by more than 1 nm in x or y (pair, sinks, M1:M2, M5:M6, M7:M8); two
       planted off-centre rows in tests/cases, run by ``make test`` (layout/test.tcl). vbn and
       cmfb lanes on both sides of the sink array, odd rows mirrored. The tail script places and
       wires each device by hand. Cc's top plate contacted by a metal4 strip at its edge.
     - ``signoff extract`` of the redrawn cells: vbn to fold_p and fold_n 9.072 and 9.073 fF,
       cmfb 5.759 and 5.758 fF (9.270/5.455 and 5.455/9.271 before); comp to y at Cc 3.29 fF
       (31.57 fF before). tailloop at ff_cold and fs_hot, extracted: pm_tail 55.6 deg at worst
       with the new Cc drawing, 56.5 deg with the old. ``signoff run`` of both cells' configurations:
       SIGNOFF PASS.
   * - D9
     - Rows C5, M1, M2, M3 and M5 gave figures that the runs of the drawn core contradicted.
     - moderate
     - Each now gives a figure of a named run of commit f7bcaa7 or its model work tree.
     - The rows read against their runs (tail bench for C5, model and startup benches for M1 to
       M5).
   * - D10
     - Datasheet and README results gave the circuit of 1be76bc (Cs 2.47 pF).
     - moderate
     - Regenerated from the shipped circuit's CI run; tables not rerun name their circuit.
     - The generators in doc/ on the CI run of 8a713a5.
   * - E1
     - A 30 % margin on every binding row caps power at 1.4 mW and puts the phase-margin floors at
       71.5 deg, which pm_cmfb already missed.
     - serious
     - Margins in each row's own unit: power at most 1.4 mW at tt, phase margins at least 60 deg
       (OTA, CMFB) and 50 deg (tail), the other binding rows 30 % inside their limits.
     - Schematic run of c0c6dac: power 0.747 mW at tt; pm_ota 79.4 deg, pm_cmfb 68.7 deg,
       pm_tail 60.7 deg (55.6 deg extracted at ff_cold, tailloop with the redrawn Cc); function
       0.34 mV, settle 0.0072 %, cm_shift 0.138 mV, tail_rout 23.4 x, tail_flat 0.19 %, startup 2
       and boot_start 2 cycles, offset_sigma 1.62 mV, all 30 % or more inside their limits;
       sfdr 78.1 dB at ss_cold, 14.1 dB over its 64 dB.
   * - E2
     - VCMI and VOCM cancel out of the window, so the top-plate and tail bounds could only be
       traded; they summed to 74 mV against the 100 mV that 50 mV each needs.
     - serious
     - The top plate's drop was mostly not the flip-around's own step but the bootstraps'
       turn-off dragging the floating plates (after phi2 falls at ff_cold, and after the input
       switch opens); Cbot took it out of the sum, which left the tail against M9 and M8.
     - The lowest top plate on the extracted core at ff_cold, VICM 1.05 V: -0.051 V before
       (copy of the window deck, circuit of f7bcaa7), +0.153 V with Cbot of 0.5 pF at the same
       VCMI; window_top 0.186 V on the extracted core of 35ff7fb (VCMI 0.495 V).
   * - E3
     - At the crossings the tail was judged at vdd - x = 0.25 V, which the running circuit never
       reaches there.
     - serious
     - The window bench prints the lowest vdd - x over its full-scale cycles; make crossings
       passes it to the tail bench (vdx_low), whose rows named _running judge the tail from there
       up, with the 0.25 V rows printed beside them. The crossing list now holds every crossing
       that no CI corner covers, with window and stress.
     - make crossings with ``--schematic`` on a copy of 3483ea3 with the stress repair: every
       judged row met at every crossing; at sf_cold_1v7 the lowest vdd - x is 0.364 V and the tail
       gives 70.9 x and 0.068 V of headroom from there (1.36 x and -0.020 V at 0.25 V, printed).
   * - E4
     - Doubling the tail for noise broke the folding-current rule (each side's fixed sink at
       least half the tail, fixed plus CMFB sinks at least the tail), which cut the cascodes off
       at start-up.
     - serious
     - The rule is printed by the window bench at every corner. The noise row stays missed: the
       attempts that met it on schematic copies (tail doubled within the rule, loads of 1.8 to
       3.2 pF) broke settle or the bias's start-up (doc/failures.md, Stretch rows); the tail keeps
       its current.
     - window, ff_cold, VICM 1.05 V, schematic of 3483ea3 with the stress repair: Msink 67.1 uA,
       Mcm 50.2 uA, a pair side 54.4 uA, tail 109.1 uA; fold_fixed_ratio 0.615, fold_total_ratio
       1.075.
