# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix that is
in the design now.

## Sampler

**Boost capacitor bottom plate below ground.** At switch turn-on the bottom plate of the input
bootstrap capacitor floated while the capacitor charged the switch gate, and it dipped to -0.4 V.
That put 2.27 V across the phase devices of the bootstrap at ff_cold with a 1.9 V supply. An nfet
on the true phase (Mpre) now ties the bottom plate to the tracked terminal at turn-on. It is kept
small (W = 1 um on the input side, 0.5 um on the flip side), because a larger one overstressed the
charging device's gate to drain instead.

**Unequal phase delays.** The true phi1 path took 0.17 ns against 0.13 ns for phi1e, because
phi1_n carries the heaviest load, so the 1 ns between the top plate and the input switch opening
shrank. phi1's first inverter was widened to 1.5/3 um and phi1e's second inverter to 2/4 um. The
three true phases now arrive within 20 ps of each other at every corner.

## Benches

**Loop operating points far from the transient.** The first loop benches held the top plates and
cmfb at fixed voltages through 1 Gohm. That opens both hold loops at dc, because their feedback is
capacitive, and the operating point put the output common mode 455 mV away from the transient.
Each bench-only path now comes from a source that keeps the node's charge as the transient left
it (top plates follow their outputs by the feedback factor, cmfb follows the output common mode),
so .op closes the loops as the capacitors do.

**Track operating point in the wrong phase.** At ss_cold the track .op of the loop benches did not
converge by Newton iteration and fell back to ngspice's transient operating point. That fallback
follows the clock pulses from t = 0 rather than their dc values, so it solved the circuit with
every phase low, and the output common mode came out 423 mV above the transient's. Each .op now
gets the phase in the pulses as well as in the dc values, and starts from the transient's values
of x, the outputs, the top plates and cmfb (.nodeset through parameters and `reset`).

**Keeper paths against gmin.** With the phases right, the transient fallback still left the
output common mode 12 mV above the transient, whatever its length. ngspice's junction gmin draws
about 10 pA from cmfb, which through a 1 Gohm keeper is a 12 mV error at the output, because the
open common-mode path has a gain of about 5,000 from cmfb. The keepers are now 10 Mohm (noisy=0),
with corners below 100 kHz, and the fallback runs for 1 ms. Every loop bench now agrees with the
transient within 0.8 mV at every corner and both ends of the common-mode span.

## Low-voltage tail source and bias

**Tail latched off.** With x and y low the error amplifier's pair is off, nothing pulls z down, and
z floats to vdd with M1 and M2 off: a second stable state with no tail current, met in a
transient at ss_cold. A long, narrow nfet (M10, W = 0.42 um, L = 8 um, about 0.2 uA) now pulls z
down, so that state no longer exists.

**Bias generator at zero current.** The cascoded bias branches have a state with every branch
off. A start-up device on the iref pin (W = 0.42 um, L = 1 um) charges vbnc while vbnc is low and
is off in operation (VGS -0.24 V or lower).

**iref pin and vbn line on one net.** With the diode of the N unit on the iref pin, the bench's
current source and every vbn gate shared one node, so the start-up device's charge and the
switching kick of the OTA's sinks reached the reference directly. An 11 kohm res_high_po between
them keeps the two apart and filters the vbn line.

**Tail loop underdamped in hold.** With a 20 uA reference copied six times, the loop through z, M2
and x has a gain of six times that through M1 and y. In hold the pair's gates float on the top
plates, so x moves with the sources of the pair and the path through M2 has no load to damp it:
the tail loop opened at z gave 26 deg of phase margin in hold at VICM 0.75 V, and the transient
rang on x for about 40 ns after hold start. The reference now carries 60 uA, copied twice, with
Cc cut from 1 pF to 0.5 pF so that M2 throws less charge into x when x steps at hold start. The
same run now gives 85 deg in hold and 95 deg in track; power rose by 0.07 mW.

## Benches, tail loop

**Tail loop broken at the amplifier's inputs.** The first tail-loop bench broke the loop at the
error amplifier's inputs and loaded the break with a stand-in of the OTA. It gave 60 to 82 deg
but never saw the path from z through M2, x and the OTA's pair, which is the weaker one in hold.
The bench now breaks the loop at z, where every loop through the tail passes: the gates of M1
and M2 and the compensation's terminal on z move to a new node (z_gate) in a copy of the cell
that the bench writes, and the injection sits between z and z_gate.

## OTA

**Offset from the folding sinks.** With the four folding sinks (two on vbn, two on cmfb) at
W = 12 um, L = 1 um, the held offset sigma was 2.43 mV over 40 samples at tt, against 2.5 mV. Each
sink of 12 um2 adds about 0.9 mV at the input, as much as the pair. The sinks now have L = 2 um
and about three times the area. The first try, W = 24 um at L = 2 um, carried 30 % more current
than its L = 1 um reference at the same gate voltage, and because the switched-capacitor CMFB
sets the output common mode to vocm plus the difference between cmfb and vbcm, the output common
mode fell by 60 mV. W = 18.5 um at L = 2 um matches the reference within 1 % at every corner.

## Hold common-mode window

**Input pair in triode at fs_hot.** With fast PMOS and slow NMOS at 1.7 V and 85 C, and VICM at
1.05 V, the pair's gates sat at 0.13 V in hold, x at 0.49 V and the folding node at 0.42 V, so
the pair had 62 mV of VDS against 199 mV of VDSsat (held error 8.5 mV). Raising VCMI alone left no
window against the tail's compliance at ss_cold. Room was made first: every vbn device now runs
at a quarter of its first density (bias unit W = 16 um, folding sinks W = 74 um, tail sink
W = 48 um), which brought the sinks' and M9's VDSsat from 0.24 and 0.21 V to about 0.15 V at
fs_hot; the NMOS cascodes became dense (W = 16 um) and the vbnc triode device wider (1.4 um), which
lowered the folding node by 0.1 V there. VCMI was then set to 0.53 V from the window bench at all
five corners. The bounds that remain are M9 at fs_hot and VICM 1.05 V and the tail's compliance
at ss_cold and VICM 0.75 V, which allowed VCMI from about 0.52 to 0.55 V; VCMI is 0.54 V since
the mirror's margin was mended on the drawn tail (below).

**Starved vbpc branch.** The N cascode in the vbpc branch had 36 mV of VDS at ss_cold, because
vbpc sits only about 0.2 V above ground there. The cascode was removed, and the branch's N unit
drains vbpc directly with 0.1 V to spare.

**Mirror output without room at fs_hot.** With M1 and M2 at L = 0.35 um, abs(VGS) of M2 fell to
0.06 V at fs_hot (the short device's DIBL at 1.2 V of VDS), which is all the VDS that the mirror
output M8 gets. M1 and M2 went to L = 0.5 um (0.21 V at fs_hot, 0.68 V at ss_cold).

**Tail mirror collapsed at fs_hot.** With the mirror load M7 and M8 at W = 24, L = 0.35 um, the
diode M7 needed only 33 mV of VSG at 1.2 uA at fs_hot, so it sat in triode and carried a third of
M8's current. The amplifier lost its balance (y 50 mV from x) and the Rout ratio fell to 3.8. The
mirror now has M2's length (W = 12, L = 0.5 um), and the ratio is 32 or more at every corner on
the schematic.

**Tail slow to settle in hold.** With the amplifier at 5 uA the tail node x was still moving by
5 mV 40 ns after hold start at ss_hot and fs_hot, and the loop benches' operating points came out
4.9 mV from the transient against 5 mV. M9 went back to 10 uA (1.4 mV).

**Top plates below ground before hold.** The top plates dipped to -0.12 V at ff_cold with VICM at
1.05 V. The cause is the input switch's gate, which falls by vdd + VICM while the top plate
already floats and couples into the bottom plate; both plates move down together and return when
the flip switch closes, so the sampled charge is kept. VCMI at 0.53 V kept the lowest top plate
at -0.01 V or higher at every corner (window bench), and 0.54 V keeps it higher still.

**Top plates dragged down by the bootstraps' turn-off.** On the extracted core at ff_cold and
VICM 1.05 V (a copy of the window deck with the plates, bot, the outputs and x written out,
circuit of f7bcaa7) the lowest top plate, -0.051 V, came after phi2 fell and not at hold start.
When the flip switch turns off, Mdrop_flip pulls its boost capacitor's bottom plate down while
Mtrk_flip, whose gate is the still boosted switch gate, ties that plate to the output: the
outputs fell by 0.31 V in 0.4 ns and took bot and the top plates with them. The input switch's
turn-off does the same to the input (a 0.2 V dip through the bench's 50 ohm) after the top plate
floats. With bot floating the top plate is light, so it follows x down through the pair's
gate-source capacitance while x follows it, which about doubles the drop. The sampled charge is
kept, since the top plate is isolated. Mdrop_flip at 0.42 um and Mdrop_in at 1 um raised the
lowest plate by 54 mV; a capacitor from bot to vss of 0.5 pF raised it by 0.20 V and 1 pF by
0.25 V (all at VCMI 0.54 V). The pull-downs stay as they were, because their size bears on
device stress. Cbot went in at 1 pF first, but the loop benches' operating points then stood
3.2 mV from the transient at ss_hot, VICM 0.75 V, against the 5 mV of the op rows, from the
hold-start kick of
the charged capacitor onto the outputs; at 0.5 pF the figure is 2.2 mV, and Cbot is 0.5 pF.
Runs: the window deck of `signoff sim signoff/tamsa.toml window` copied and edited, and
`signoff sim signoff/tamsa.toml dmloop --schematic --corner ss_hot --at vicm=0.75`.

**The tail's bound against M9's and M8's.** With the top plate's room made, the tail's
compliance at ss_cold (VICM 0.75 V) and M9 at fs_hot (VICM 1.05 V) bound VCMI from both sides,
and M8 at fs_hot had 0.030 V over its 50 mV whatever VCMI was. On the schematic
(`signoff sim signoff/tamsa.toml window --schematic`, `signoff sim signoff/tamsa_lvtail.toml tail
--schematic`):

| change | window_m9, fs_hot | window_m8, fs_hot | tail_headroom, ss_cold | Rout ratio, fs_hot |
|---|---|---|---|---|
| none (Cbot at 1 pF, VCMI 0.54 V) | 0.073 V | 0.031 V | 0.097 V | 104 x |
| M5 and M6 at W = 96 um | 0.107 V | 0.030 V | 0.080 V | 108 x |
| and M7, M8 at W = 14.4 um | 0.103 V | 0.065 V | 0.080 V | 67 x |
| and M1, M2 at L = 0.7 um in place of the mirror | 0.103 V | 0.064 V | 0.062 V | 274 x |
| M5 and M6 at W = 192 um, M7 and M8 at 14.4 um | 0.144 V | 0.065 V | 0.063 V | 67 x |
| M5 and M6 at 192 um, M7 and M8 at 28.8 um, VCMI 0.47 V | 0.084 V | 0.087 V | 0.063 V | 23 x |

In weak inversion each doubling of M5's width lowers its VGS by about 28 mV at 85 C and 18 mV at
-40 C, so the amplifier's source rises for M9 at fs_hot by more than tail_headroom loses at
ss_cold. The last line is adopted: VCMI at 0.47 V leaves the tail's compliance 0.100 V at ss_cold
and every other window bound 0.075 V or more at the five corners on the schematic.

## Benches

**Tail bench slow on the high-gain loop.** Each point of the 901-point gate sweep of the single
transistor solved the whole tail again through gmin stepping, four CPU minutes at ss_cold. The
sweep is now 10 mV coarse over the whole supply and 0.5 mV fine around the crossing (50 s).

**Operating point by transient fallback.** The whole-circuit benches reached their first
operating point only through ngspice's transient fallback. They now start from zero through a
20 ns supply ramp (`uic`), and the loop benches run 30 cycles before their operating points (16
since the bench time was cut: the common-mode refresh halves the output common mode's error every
cycle and leaves it within 0.1 mV by the sixteenth hold at tt).

## Sampler bootstraps

**Top plate joined after the bottom plate was lifted.** Mpre lifted the boost capacitor's bottom
plate on the true phase before Mtop joined it to the gate, so Mchg and Mtop saw up to 2.13 V at
ff_cold hold start. Mpre is gone; Mlow holds the bottom plate until a delayed copy of the phase
(three more inverters), and Mtrk lifts it once the gate is up.

**Bottom plate dip while the boost capacitor charges the gate.** Released one stage after the
true phase, the bottom plate fell to -0.44 V and put 2.3 V on Mon and Moff at ff_cold. Mlow is
14/10 um and released on the delayed phase; the dip is now 60 mV at most.

**Stack device at turn-off.** With its gate at vdd, Mstk conducts only below vdd - Vt, so a 2.9 V
gate put 2.18 to 2.43 V across it at ss_cold however wide it was. Mdrop now pulls the bottom plate
down first, the discharge opens on the delayed phase through Mwait, and Mstk is an lvt device of
12/6 um.

**Coupling spikes at hold start.** ctl rose to 1.96 V while the gate dipped to -0.05 V, about
2.0 V across Mtop and Mctl at ff_cold. Mon is now 0.7 um, Moff 0.42 um and Mdis 2/1 um.

**Flip drive late at start-up.** More grounded capacitance on the flip gate made its drive follow
the outputs' slow common-mode settling, three start-up cycles at ss_cold. The flip boost capacitor
went from 14 to 16 um a side.

**Flip gate ahead of the output after the ramp.** With Mdrop_flip at 4 um, gate to bulk of
Msw_flip reached 2.01 V at ff_cold and VICM 1.05 V while the outputs sat at 1.5 V. Mdrop_flip is
2 um.

**Phase nodes over the supply.** With device stress held to 1.95 V at the five corners, the
stress bench found 1.960 to 1.961 V at ff_cold (Mlow_in VGD, Mtop_flip VGD, the phi1 buffer's c
stage) and 1.983 V at fs, 1.9 V, 85 C. A lightly loaded node held at vdd by an on device is
pushed over the supply when that device's gate switches: at ff_cold phi1_nd rose 59 mV over vdd,
phi2_nd 57 mV, flip_ctl 43 mV and in_ctl 32 mV, while the boost capacitors' bottom plates dipped
as they charged the gates (in_low -42 mV at ff_cold, -69 mV at fs, 1.9 V, 85 C). Small nfet gate
capacitors (W = 0.5 um, L = 0.5 or 1 um) on those four nodes, Mlow_in at 20 um and Mlow_flip at
12 um, a weaker first phi1 inverter and a wider Mp_phi2_c (so the flip switch still opens as
early) brought the overshoots to 25 to 46 mV and the dips to -29 mV: stress 1.947 V at ff_cold,
1.960 V at fs, 1.9 V, 85 C, 1.967 V at worst over the crossings (schematic, `signoff sim
crossings/tamsa_crossings.toml stress --schematic`). Dead ends, each at ff_cold and VICM 1.05 V:
wider holding devices (1.976 V, more channel charge), longer delay stages (2.075 V, phi1_td driven
to -0.17 V), weaker second inverters (1.961 and 1.964 V), larger gate capacitors (1.946 V, but
window_top fell by 34 mV), Mlow_flip at 14 um (8 mV less window_top).

## Layout

**Gate straps off their pads.** The kit's generator centres its bounding box, not the diffusion,
when a device has no bottom gate contact, so straps placed from the box missed the pads by
0.015 um (met1.2). The scripts now measure the diffusion and gate-pad boxes inside each generated
cell.

**Sink fingers far from a tap.** The OTA's sink fingers lay more than 15 um from a p-tap (LU.2).
Tap bars now cross the substrate ring between the sink rows, drawn across the ring's full width so
that they leave no notch (li.3, met1.2).

**Top-cell metal over generated contacts.** Magic refuses top-cell li and met1 that partly overlap
a subcell's contacts. The generator draws the gate vias, and the top cell meets its metal beyond
them.

**Well and capacitor spacing in the tail.** The gap between blocks was measured from the ring, not
the well edge (nwell.2a), and Cc sat over a trunk channel (capm.8, capm.11). Both are placed from
the right edges now.

**Pair rows out of a tap's reach.** With the input pair at W = 440 um drawn as four rows of
twenty 11 um fingers, the middle of the array lay more than 15 um from an n-tap (LU.3, six errors
near y = 38.6 um). An n-tap bar now crosses the pair's well between the second and third rows.

**Lanes split but still unequal.** With the vbn and cmfb lanes drawn on both sides of the sink
array, the coupling into fold_p and fold_n still differed by 2 to 3 % (vbn 9.164 against 8.981 fF),
because the sink rows' unit order was not mirror-symmetric. Each odd row is now its even neighbour
mirrored with the two sides swapped: 9.072 against 9.073 fF from vbn and 5.759 against 5.758 fF
from cmfb (`signoff extract signoff/tamsa_ota.toml tamsa_ota`).

**A procedure that hid Magic's own.** The rewritten tail script stopped at once with "key internal
not known", because a procedure named `units` replaced Magic's command of that name. It is
`unit_list` now.

## Extracted core

**Tail loop margin in track at ff_cold.** With the drawn tail (about 65 fF of wiring on z against
the 10 fF estimate) the tail loop's margin in track fell to 41.4 deg at ff_cold, crossover
46 MHz, against 45 (hold 54.6 deg). Three attempts, each run with tailloop at ff_cold, VICM 0.75 V,
and fs_hot, VICM 1.05 V, on the extracted cell:

| attempt | track margin, ff_cold | hold margin, ff_cold | op error, fs_hot | result |
|---|---|---|---|---|
| Rc 5.9 to 11.8 kohm (zero at 27 MHz) | 33.3 deg | 76.4 deg | 5.5 mV | worse in track, reverted |
| Cc 0.5 to 0.7 pF | 60.2 deg | not valid | 11.0 mV | hold .op found a second solution (x at 5 mV), reverted |
| Cc 0.7 pF and M10 at L = 2 um | 60.6 deg | not valid | 10.9 mV | same second solution, M8 margin -4 mV at fs_hot, reverted |

**Operating point on the bias's off branch.** The second solution of the second and third attempts
was no state of the tail: printed whole, it had vbn at 130.8 V, vbp at -0.2 V and the tail
current at 0.4 nA, the bias's diode off and iref's current source driving its node far above the
supply. The loop benches set only the held nodes (x, outputs, top plates, cmfb) from the
transient before .op, so ngspice's gmin stepping could reach such a point. They now set the bias
nodes (iref, vbp, vbpc, vbnc, vbn, vbcm) from the transient too. With that, Cc at 0.7 pF holds
the tail loop at 59.3 deg (ff_cold, VICM 0.75 V), 58.5 deg (ff_cold, 1.05 V) and 61.7 deg
(fs_hot, 1.05 V) on the extracted cell (signoff sim tailloop, one corner each), and Cc is
0.7 pF now.

**Tail settling at hold start on the extracted core.** The loop benches' operating points differ
from the transient 40 ns into hold at fs_hot and VICM 1.05 V: 6.0 mV with Cc at 0.5 pF and
10.95 mV with 0.7 pF, against 5. The output common mode and x are both off by that much, because
x steps by 0.25 V between track and hold there and the tail's error amplifier, a pair in weak
inversion, is linear over about 50 mV: y slews through the step for about 30 ns while the loop
cuts M1 and M2 to 80 to 92 uA. The settle row, which judges the differential output, still
holds there with Cc at 0.7 pF (0.0047 % at fs_hot, signoff sim settle). Three attempts, each on the extracted cell's netlist edited in the
tailloop deck (ff_cold at VICM 0.75 V, fs_hot at 1.05 V) and the last one drawn:

| attempt | track margin, ff_cold | op error, fs_hot | result |
|---|---|---|---|
| M9 at 20 uA (slew doubled), Cc 0.5 pF | 21.1 deg | 4.1 mV | crossover 78 MHz in track, unstable; reverted |
| 1 pF from x to y, to carry the step to y | not reached | 31.8 mV (margin 36 deg at fs_hot) | worse, reverted |
| degenerated amplifier: M9 split into two 5 uA halves with 20 kohm between the sources, Cc 0.25 pF, Rc 16 kohm; drawn with M5 and M6 in separate segments | 38.2 deg, and 100 MHz ringing through track | 8.2 mV (track) | reverted |

The third attempt met every figure on the schematic (57.2 deg at ff_cold, 1.2 mV at fs_hot) and
on an extracted netlist where the sources carried no diffusion, but the drawn pair puts about
0.15 pF of junction and dummy capacitance on each source, which shorts the 10 kohm halves above
about 100 MHz. The op rows stay on the pending list; with M1 and M2 at 0.6 um (below) the figure is
11.9 mV.

**Hold-start kick, a fourth series.** The waveforms of dmloop's deck at fs_hot and VICM 1.05 V on
the extracted core (one run with x, y, z and s written out) show where the 11.9 mV comes from. At
hold start the top plates fall from VCMI (0.54 V) to 0.26 V, beta times the difference between VICM
and the output common mode, and x follows from 0.81 to 0.56 V. M5 turns off, y slews from 0.80 V
at about 6.5 mV/ns and reaches x only near the held-sample instant, and z rises by 45 mV, which cuts
M2 with M1; x and the output common mode then dip and recover with a time constant near 14 ns,
which is both the tail loop's (11.3 MHz hold crossover at fs_hot) and the output common-mode loop's
(11.2 MHz in hold at fs_hot, cmloop in the CI run of 8f86cf6). At 40 ns about 6 % of the kick is
left. A fourth series of attempts, each at fs_hot and VICM 1.05 V (op error of dmloop's deck;
tailloop's track margin at ff_cold and VICM 0.75 V and hold margin at fs_hot), on the extracted
netlists with the tail's devices edited in a copy of each deck:

| change | op error, mV | track margin, ff_cold | hold margin, fs_hot |
|---|---|---|---|
| none | 11.93 | 54.9 deg | 57.3 deg |
| M9 at 20 uA | 6.70 | 42.2 deg | |
| M9 at 30 uA | 3.00, x rising by 5 mV/ns there | 32.2 deg | |
| M9 at 20 uA, Cc 1.4 pF | 22.5 | | |
| Cc returned to vdd in place of y | 18.8 | | |
| 1, 3, 3.9, 5.8 pF from x to vss | 11.6, 5.36, 1.02, 7.78 (tailloop's deck 11.6, 6.32, 7.23, 7.77) | 57.0 to 65.7 deg | 66.3 to 85.7 deg |
| M9 at 20 uA, 2 pF from x | 8.09 | 52.4 deg | 78.1 deg |
| M9 at 30 and 40 uA, 3 pF from x | 4.53, 3.83 | 54.1, 52.4 deg | 88.6, 90.0 deg |
| Cc 0.35 pF, 3 pF from x | 0.52 (tailloop's deck 4.22) | 29.2 deg | 59.6 deg |
| 3 and 5 pF from x to y, 3 pF from x to y and to vss | 6.4, 18.5, 13.8 (tailloop's deck 29.3, 30.0, 27.1) | 23.2, 19.2, 27.8 deg | 25.1, 20.4, 45.5 deg |
| the CMFB sinks at L = 1 um, W halved (a faster common-mode loop); with 3 pF from x | 4.71; 8.55 | 57.8; 62.9 deg | 60.1; 74.1 deg |

Written out (x against its operating point, 4 to 40 ns into hold), the readings under 5 mV are of
three kinds. M9 at 30 uA alone (5.2 mV/ns at the instant), 3.9 pF from x (1.2 mV/ns) and the
faster common-mode loop (1.5 mV/ns) catch a swing of 38 to 114 mV as it crosses, and dmloop's and
tailloop's decks then differ by up to 6 mV. M9 at 30 and 40 uA with 3 pF from x leave 4.5 and
3.8 mV moving by 0.3 to 0.5 mV/ns, a margin of 10 to 25 %. Cc at 0.35 pF with 3 pF from x settles
(0.52 mV, 0.05 mV/ns) but leaves 29.2 deg in track at ff_cold, under the 45 deg of pm_tail.
On schematic copies (every block from its schematic, `--schematic --samples 0`)
the costs elsewhere show: M9 at 30 uA with 3 pF from x gave 2.46 mV but window_m9 -0.013 V,
window_m8 -0.029 V, saturation 0.021 V at fs_hot and 39.3 deg of tail margin at ss_cold; 3 pF from
x alone gave 4.52 mV (dmloop) and 4.99 mV (tailloop) with every margin met; the amplifier scaled
three or two times at equal current densities (M9, M5 and M6, M7 and M8) with 3 pF from x kept the
window but left 12.4 and 34.4 deg in track at ff_cold (50.2 deg with Cc at 1 pF, then 9.87 mV), and
the hold loops found no crossover at fs_hot. The kick is the hold common mode's own step, beta
(VOCM - VICM) in the plan's window, and both loops that settle it would need to be about 1.5 times
faster in hold at fs_hot; no change that sped the tail up gave that. None adopted.

**Hold-start kick, the amplifier scaled down (adopted).** The fourth series sped the tail loop up;
the other way is to let it not chase the step at all. On the extracted netlists with M9's fingers
narrowed in copies of the CI run's dmloop decks, M9 at W = 1.6, 2.4 and 4 um (about 2, 3 and 5 uA)
gave 2.1 to 4.7, 0.1 to 2.4 and 3.3 to 5.6 mV at VICM 1.05 V (fs_hot, ss_hot, ss_cold, tt); at
2.4 um x stays within 6 mV of its operating point from 12 ns into hold on. Drawn with M9 alone
narrowed, the tail bench gave a Rout ratio of 8.65 at fs_hot (limit 10), y 14.5 mV from x at
vdd - x = 0.25 V (signoff run of `signoff/tamsa_lvtail.toml`); with the pair and mirror also at
0.3 of their width and L = 0.5 um, 13 and 9.1 mV; with the mirror at L = 1 um, 82 to 328 and about
1 mV (tail bench on edited extracted netlists). The adopted amplifier is the old one at 0.3 of its current and equal current densities (M5 and M6
at W = 48 um, M9 at 2.4 um) with the mirror at L = 1 um (W = 7.2 um), drawn. signoff run of
`signoff/tamsa_lvtail.toml`: DRC and LVS clean, tail_rout 82.2 to 328 x, tail_flat 0.137 % at worst,
fault caught. `signoff sim signoff/tamsa.toml dmloop cmloop tailloop window tail` at the five
corners (extracted OTA and tail): op rows 0.08 to 1.26 mV (ss_cold, VICM 1.05 V), pm_tail 74.5 deg
or more (crossover 3.8 to 9.3 MHz), window_m9 0.081 V (0.005 V before), window_m8 0.034 V,
window_tail 0.022 V, tail_headroom 0.097 V. The output common mode in hold rose from 0.779 to
0.809 V at fs_hot and VICM 1.05 V, since M2 is no longer cut through the hold. In dmloop's deck of
the CI run of 1be76bc, written out at tt and fs_hot (VICM 1.05 V): M9 carries 2.75 and 2.56 uA on
average, y moves at 2 to 4 mV/ns and trails x by 80 and 101 mV at the held sample.

**Mirror margin on the drawn tail.** With the tail drawn, M8 kept 47 mV of VDS - VDSsat at fs_hot
and VICM 1.05 V (rows saturation and window_m8 missed in the CI run), 6 mV less than on the
schematic: the layout draws M7 and M8 as four 3 um fingers where the schematic had two of 6 um.
The schematic now has nf = 4 as drawn, and M1 and M2 are 0.6 um long, which raises abs(VGS) of M2,
the room of M8, from 0.21 to 0.26 V at fs_hot. The longer devices cost M9 about 6 mV of its
margin, so VCMI went from 0.53 to 0.54 V. On the extracted cells (signoff sim window at fs_hot
and ss_cold): M8 0.030 V over its 50 mV, M9 0.005 V over its 50 mV, the tail's compliance
0.011 V; M1 and M2 at 0.55 um left M8 only 0.006 V. The tail loop keeps 54.9 deg at ff_cold.

## Benches, drawn core

**Tail bench slow on the extracted tail.** The gate search of the single transistor solved the
tail's loop again at each of its 230 points, five minutes a corner on the extracted tail. The
single transistor now has a supply of its own, and the tail and bias are switched off during the
search: 16 s at fs_hot, same figures (signoff sim signoff/tamsa_lvtail.toml tail).

**Gate search out of range under a broken tail.** With the planted fault (amplifier inputs
swapped), the tail gave 5.5 uA at fs_hot, which the single transistor exceeds with its gate at
vdd, so the search found nothing and the run gave no value, which signoff does not count as a
caught fault. The search starts with the gate 0.3 V above vdd.

**ota_ac's .op with the bias nodes set.** Setting the bias nodes from the transient, as the other
loop benches do, made the ac analyses' own .op fail at ff_cold (gain 21 dB from a transient
fallback). ota_ac leaves them out; the hold .op and both ac analyses then converge
(67.1 dB, 76.6 deg).

**ota_ac's .op on the bias's off state at ss_cold.** In the CI run of `signoff/tamsa_ota.toml`, the
hold .op and both ac analyses of ota_ac at ss_cold failed gmin and source stepping, fell back to
ngspice's transient operating point and stopped with iref at 217 V, vbnc at 0 and x at 0.12 V
(gain 14 dB, no crossover). A diode from iref to vdd in `benches/hold_loop.inc`, standing for the
reference's compliance, which can't exceed the supply, let gmin stepping converge there: pm_ota
76.6 to 77.1 deg over the five corners (`signoff sim signoff/tamsa_ota.toml ota_ac --samples 0`).
The schematic run of `signoff/tamsa.toml` still failed ota_ac at ss_cold (x at 0.125 V) and dmloop
at ss_cold, VICM 0.75 V (op_err 1202 mV), both through the fallback. Printing every node there
showed vdd at 0 V: the transient fallback takes each source at t = 0, where vsup's ramp starts, so
whatever it returned was a circuit without supply. Every loop bench now sets vsup to its full
value from t = 0 before each .op, as it sets the clock phases; ota_ac at ss_cold and VICM 0.75 V
then gives 68.5 dB and 78.8 deg on the schematic, dmloop there 0.99 mV of op_err, and dmloop at
fs_hot (1.05 V, extracted) is unchanged at 11.93 mV. A run of dmloop, cmloop, tailloop, noise
and ota_ac of `signoff/tamsa.toml` at every corner with neither the diode nor the bias nodes set
gave the CI run's 75 figures within 1.5 %, but noise at ss_cold then needed the fallback; that run does
not tell which of the two it needs, so both stay.

**x below the tail's tested range at the end of a hold.** The tail bench swept x from 0.5 V, the
lowest x of the hold operating point being 0.545 V (fs_hot, VICM 1.05 V). x printed over the settle
bench's transient there falls to 0.460 V for about 2 ns as phi2 falls at the end of each hold. The
range now starts at 0.45 V; tail_range is 0.278 % at worst (ff_cold) on the extracted tail.

## Crossings

**Tail amplifier out of room at sf, 1.7 V, -40 C.** `make crossings` found the tail's M5 out of
saturation at vdd - x = 0.25 V at sf_cold_1v7: abs(VGS) of M2 is 0.76 V with the slow PMOS cold,
so z sits at 0.92 V, while the fast NMOS pair's common source sits at 0.89 V (tail_headroom
-0.003 V, tail_rout 2.85 x). The window bench at that crossing (`signoff sim
crossings/tamsa_crossings.toml window --corner sf_cold_1v7 --samples 0`) puts vdd - x at 0.30 V in
hold at VICM 0.75 V (window_tail -0.049 V, M5 at 0.038 V of VDS - VDSsat); function still holds
its samples to 0.18 mV there. The window that the five corners left for VCMI was bounded by the
tail's compliance at ss_cold and M9 at fs_hot (0.011 V and 0.005 V of margin): sf_cold needs x
about 0.05 V lower, which M9 at fs_hot can't give. Not mended: a VCMI that follows the pair's
abs(VGS), or a tail amplifier with room at both ends of x, is a change of the plan's fixed VCMI.

**A second bound at sf, 1.7 V, -40 C.** Three attempts on schematic copies (every block from its
schematic, `--schematic --samples 0`; on the schematic the crossing gives tail_rout 3.28 x,
tail_headroom 0.00003 V, window_tail -0.043 V and window_top 0.022 V) showed that sf_cold has a
bound of its own besides M9 at fs_hot. After phi2 falls the output common mode drops by 0.31 V
while the flip switch is still on, and the floating top plates and x follow until phi1e closes: at
VICM 1.05 V the top plates reach -0.078 V, 0.41 V under their hold level. With VCMI at 0.495 V
the crossing gives window_tail 0.001 V (VICM 0.75 V) and window_top -0.022 V (VICM 1.05 V), both
moving one for one with VCMI, so no top-plate reference serves sf_cold while the pair keeps its
abs(VGS) of about 0.77 V there.
- M1 and M2 at L = 0.44 um with the mirror load at W = 108, L = 0.75 um: tail_rout 20.98 x,
  tail_headroom 0.053 V and saturation 0.067 V at the crossing, every tail and window row met at
  the five corners, but window_tail still -0.046 V at the crossing, window_m9 1.5 mV and window_m8
  6 mV at fs_hot, and op_tailloop 8.77 mV at fs_hot (6.53 before).
- A top-plate reference from a replica of the pair in the bias cell, one abs(VGS) below a
  resistor from vdd: window_tail 0.141 V but window_top -0.153 V at the crossing, and window_top
  -0.058 V at ss_cold.
- The pair at twice its width (W = 320 um) with a reference halfway between the pin and the
  replica, and the first attempt's tail: every tail and window row met at the crossing (window_tail
  0.020 V, window_top 0.086 V) and at the five corners, but cm_shift_nominal 10.1 mV at fs_hot,
  because the network's 10 kohm of source resistance lets the input's common-mode step move the
  reference (1.29 mV at 200 uA in the network, 0.22 mV with a MIM capacitor added on it), beta
  0.789 at tt, power 0.806 mW, and M8 at 9 mV at fs_hot.
Not mended. The crossing needs the pair's abs(VGS) at sf_cold to fall, or the top plates' drop
after hold to shrink, and a reference that follows the pair at the pin's impedance, which is a
buffered block of its own and a change of the plan's fixed VCMI pin.

**The tail over its running range.** At the crossings the tail is now judged from the lowest
vdd - x that the running circuit reaches there (the window bench's vdd_x_min_v over its full-scale
cycles, passed to the tail bench), with the 0.25 V figures printed beside it. With the room of
Cbot, the tail amplifier at four times its width and VCMI at 0.47 V, sf_cold_1v7 has vdd - x of
0.364 V at its lowest, and the tail gives 70.9 x and 0.068 V of headroom from there (1.36 x and
-0.020 V at 0.25 V), on a schematic copy of 3483ea3 with the stress repair (make crossings with
`--schematic`); every judged row met at every crossing there.

## Stretch rows

**Noise.** The hold configuration gives 230 of the 238 uVrms at fs_hot (track 61 uVrms). ngspice's
per-device noise of the schematic's hold .noise at fs_hot (a copy of the noise deck with a summary
point) puts 38 % of the hold noise power in the folding sinks Msink, 28 % in the CMFB sinks Mcm,
11 % in the loads, 11 % in the input pair and 10 % in the cascodes: the folding node's devices,
at the quarter vbn density that the common-mode window needs, have more gm than the pair.
One attempt on a copy of that deck: Mcm degenerated by 1 kohm per side gave 222 uVrms at fs_hot
(hold 213), with Mcm's source at 48 mV, taken from the folding node's room at fs_hot. Degenerating
Msink as well gave 180 uVrms, but only because Msink's current fell from 70 to 6 uA with its
reference in the bias left undegenerated, which moved x by 0.26 V; a real degeneration needs every
vbn device's reference degenerated alike. Not adopted: neither reaches 150 uVrms, and 150 uVrms
needs the sinks' noise current cut by about three, which the folding node's room at fs_hot can't
pay for in degeneration.

**Offset.** The pair gives about 1.4 mV of the 1.96 mV sigma at tt (an attempt with the folding
sinks at four times their area left that part). One attempt on the schematic (`signoff sim
signoff/tamsa.toml offset --schematic --corner tt`): Msink and Mcm at L = 4 um, W = 148 um (29 %
more current than at L = 2 um, W = 74 um, at one gate voltage) and then W = 115 um (within 4 % at
tt in a one-device deck); the held gain fell to 0.40 to 0.43 in 6 and then in all 40 samples, and
the cause was not traced. Reverted. The next step is a larger pair with a larger Cs, which moves
beta and the window.

The attempts below ran on copies of the project with every block from its schematic
(`signoff sim signoff/tamsa.toml BENCH --schematic -j 2`); the circuit was not changed. The
unchanged circuit gives noise 237.9 uVrms at fs_hot and offset sigma 1.967 mV at tt there. In hold
at fs_hot Msink carries 70 uA at 0.90 mS, Mcm 48 uA at 0.69 mS and the pair 57 uA at 0.66 mS, and
flicker noise is 2.4 % of the hold power.

**Noise, a larger output load.** Hold noise of a one-stage OTA is kT/C of its load times the excess
noise factor, and settle at ss_hot had a margin of about 20. A cap_mim_m3_1 of 22 um by 22 um
(about 1 pF) from each OTA output to vss gave 184.8 uVrms at fs_hot, settle 0.0288 % at ss_hot,
function 0.658 mV (fs_hot, VICM 1.05 V), every window row met, ota_ac 65.07 dB and 82.5 deg or
more at all five corners. 31 um by 31 um (about 2 pF) gave 159.2 uVrms, but settle 0.335 %,
because slewing the larger load at 60 uA takes most of the 40 ns. 150 uVrms needs close to 3 pF
per side, which the slew current can't settle. Not adopted.

**Noise, the tail current doubled.** The excess factor falls with the pair's gm against that of the
folding node, and 1.24 mW of the power limit was unused. The tail went to twice its current (M1 W
= 256, M2 W = 512, M3 W = 96, M4 W = 24 um), the pair to W = 320 um, Msink and Mcm to W = 109 um
at their density, and Cs to 49.5 um by 49.5 um (4.9 pF) to hold beta. Noise at fs_hot was 127.4
uVrms, which meets the stretch row, with settle 0.0267 % (ss_hot), every window row met, ota_ac
66.95 dB and 67.1 deg, pm_tail 67.0 deg, pm_ota 67.3 deg, pm_cmfb 75.4 deg and power 1.062 mW. But
function missed by 25.6 mV at ss_cold, VICM 1.05 V: after start-up the output common mode sat at
1.58 V and came down by only 0.1 to 0.2 V a cycle, so the first held level was clipped. The cause
in the CMFB and tail at start-up was not traced, and the startup bench, which runs at VICM 0.9 V
only, met (3 cycles). Not adopted.

**Offset, a larger pair with a larger Cs.** Four times the pair's area halves its part per Pelgrom,
and Cs must grow with the pair's gate capacitance to hold beta (60 um by 60 um, 7.2 pF). VCMI was
set from the window bench at fs_hot and ss_cold for each shape. W = 640, L = 0.75 um left no VCMI
that meets both M9 and the tail (M9 -0.013 V); W = 320, L = 1.5 um gave 1.550 mV at VCMI 0.523 V;
W = 440, L = 1.1 um gave 1.417 mV at VCMI 0.5685 V, which meets the stretch row, with M9 and the
tail at 0.08 mV and 0.5 mV of window margin. There function rose from 0.37 to 1.49 mV at fs_hot
(a gain error of 0.27 % whose cause was not traced), settle was 0.00496 %, ota_ac 67.59 dB and
76.8 deg, noise 192.5 uVrms. Not run on it: window at tt, ss_hot and ff_cold, cm_shift, sfdr,
startup, the loop benches, the extracted layout. Not adopted: the extracted core's window figures
differ from the schematic's by several mV, more than the margin left, and the pair would need a
drawn layout of four times the area.

**Offset, the larger pair with the window's room (adopted).** With Cbot and the tail's new
amplifier the window had room for the pair of four times the area (W = 440, L = 1.1 um), and VCMI
went to 0.495 V for the pair's lower abs(VGS). On the schematic (`signoff sim signoff/tamsa.toml
offset --schematic --samples 40 --corner tt`, with the window, sfdr and the other benches at the
five corners on the same copies):

| Cs | offset sigma | sfdr, ss_cold | noise, fs_hot | lowest window bound |
|---|---|---|---|---|
| 2.5 pF, the first pair (commit 13103f5) | 1.97 mV (extracted, CI of 1be76bc) | 90.8 dB | 193.7 uVrms | 0.075 V |
| 4.05 pF (45 um) | 1.495 mV | 81.1 dB | | |
| 5 pF (50 um) | 1.426 mV | 78.3 dB | | 0.075 V (saturation, ff_cold) |
| 7.2 pF (60 um) | 1.337 mV | 73.1 dB | 176.2 uVrms | 0.075 V (saturation, ff_cold) |

The input switch's Ron against Cs sets the distortion, so SFDR falls with Cs; Cs is 5 pF. The
pair's part of the offset is now about 0.7 mV, and the rest comes from the folding sinks and the
CMFB sinks, which the noise budget also weighs.

**Noise, three more attempts on the doubled tail.** On a schematic copy of commit f7bcaa7 the
tail went to about 228 uA (M1 W = 256, M2 W = 512, M3 W = 96, M4 W = 24 um), the pair to W = 640,
L = 0.75 um, Msink to W = 133.2 um at L = 2 um (127 uA, 1.12 times half the tail, so the folding
rule holds), Mcm to W = 72 um on a higher vbcm (119 uA, Msink and Mcm 1.08 times the tail at
fs_hot), the NMOS cascodes to W = 72 um, the PMOS cascodes and loads to the new current, and Cs to
7.2 pF. Per unit of gm the NMOS sinks give 2.5 to 2.8 times the noise of the lvt pair, so the
noise factor stays near 9 at any tail current and only the load capacitance lowers the figure:

| load from each output to vss | noise, fs_hot | what broke |
|---|---|---|
| none, bias M6 at W = 1 um | 194.6 uVrms | saturation 0.060 V at bias M8 (ss_cold) |
| 40 um by 40 um MIM (about 3.2 pF) | 119.4 uVrms | settle 0.0948 % at ss_hot, VICM 0.75 V |
| 34 um by 34 um (about 2.3 pF) | 130.8 uVrms | settle 0.0788 % at ss_hot |
| 30 um by 30 um (about 1.8 pF), VCMI 0.56 V | 139.4 uVrms at fs_hot, 108.1 to 137.2 elsewhere | function 9.7 to 367 mV: vbn's gate area (1.9 times) charged from the 20 uA reference settles 200 ns later at ss_cold, so the first held samples are out of range; saturation 0.043 V at bias M18; settle at ss_cold, VICM 1.05 V ended 13 mV off |

Power was 1.309 mW at tt in the last. Not adopted: the bias's start-up with that vbn load needs a
start-up path of its own, and settling at the larger load needs more slew current. The adopted
circuit gives 176 to 194 uVrms at fs_hot (Cbot and the larger Cs lowered it from 238 uVrms).

**Common-mode shift at ss_cold on the redrawn core.** The CI run of 35ff7fb missed cm_shift at
ss_cold: 2.61 mV on mismatch sample 17, 0.53 mV median over the 40 samples, against 0.138 mV on the
schematic of c0c6dac. In that sample's held.txt the first -0.4 V sample at VICM 0.9 V (548 ns)
errs by 2.73 mV against 0.13 to 0.15 mV for the later -0.4 V samples, and the zero-input samples
still move from -0.53 mV (448 ns) to -0.08 mV (648 ns) and -0.02 mV (1248 ns): the extracted core's
offset settles for several hundred ns after the supply ramp at ss_cold, and the bench's reference
falls inside it (the case M4 of the design review, now far larger). function at ss_cold, VICM
1.05 V reads 1.90 mV on the extracted core for the same reason. The cmshift bench now holds zero
input for 1.06 us before its levels (six cycles more, its post and the model bench read from
1.1 us): on the extracted core at ss_cold (`signoff sim signoff/tamsa.toml cmshift --corner ss_cold
--samples 17`) samples 1 to 17 give 0.125 mV at worst and sample 17 0.017 mV, and the model bench
at tt still matches (model_match 0.067 mV). What settles for so long at ss_cold is not yet traced;
the function bench's 1.90 mV at ss_cold, VICM 1.05 V, met against 5 mV, carries it too.

## Model bench

**Feedback factor from the bench's keepers.** The first model bench took beta as the ratio of the
hold loop gain to the OTA's gain at 1 Hz in ota_ac. At 1 Hz the loop closes through the bench-only
10 Mohm paths, whose sources follow the outputs by a fixed 0.83, so beta read 0.830 whatever the
capacitors were: with Cs drawn at a quarter of its area (the planted fault) it still read 0.830.
ota_ac now prints beta as the top plates' differential response to the outputs' at 1 MHz, above
the paths' corners and far below crossover: 0.847 at tt (`signoff sim signoff/tamsa.toml model
--corner tt`, extracted core).

## Benches, common-mode shift

**Reference sample during start-up at ss_cold.** The cmshift bench takes its first held sample at
VICM 0.90 V, the reference of the shift, 548 ns after the start of its 20 ns supply ramp. At
ss_cold x is still falling there (1.477 V, so vdd - x is 0.22 V, under the tail's compliance) and
settles near 1.19 V only after about 1.2 us, so the bench's figure carries start-up settling. The
same bench with its inputs 1 us later (compare/cmshift_settled.sp, in `make compare`) gives 0.005
mV without mismatch at ss_cold against the bench's 0.295 mV (tail from its schematic). Not
changed in CI: the later inputs would add about 8 cycles to each of the bench's 85 runs, and the
row is met with the settling included (0.459 mV worst of 40 samples, CI run).
