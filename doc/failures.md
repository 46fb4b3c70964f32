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
