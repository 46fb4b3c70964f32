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
so .op closes the loops as the capacitors do. The operating points now agree with the transient
within 1 mV.
