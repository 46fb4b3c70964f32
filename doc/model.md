# Real-number model

`model/tamsa.sv` models the held value of TAMSA in real-number SystemVerilog for Icarus Verilog
(`iverilog -g2012`; Debian's Icarus 12 and Icarus 13 were run). Module `tamsa` has the signal
ports of the transistor-level cell, in its order, with the supply, bias and reference pins left
out, so that an ADC model can put it where the cell stands. Every port is a `real`. Icarus takes
real input and output ports in an ANSI header as they are, and the benches connect `real`
variables to them. The timescale is 1 s / 1 fs, so delays and `$realtime` are in seconds like the
parameters.

The model samples the input where phi1e falls, computes the final held value, and moves the
differential output toward it from hold start. In track it clears the output as the reset switch
does. The outputs are VOCM +- vod/2 at every instant. Between events the output is recomputed
every STEP from a closed-form trajectory, so a held sample taken a whole number of steps after hold
start does not depend on STEP.

## Ports

| port | direction | meaning |
|---|---|---|
| vinp, vinn | input | input voltages (V) |
| voutp, voutn | output | output voltages (V) |
| phi1 | input | track phase and output reset, as a voltage from 0 to VDD |
| phi1e | input | top-plate phase, falls 1 ns before phi1 and sets the sampling instant |
| phi2 | input | hold phase |

A phase event is a crossing of VDD/2: rising means from below VDD/2 to at or above it, falling
means from above VDD/2 to at or below it.

## Parameters

| parameter | unit | default | meaning |
|---|---|---|---|
| TAU | s | 2.5e-9 | settling time constant in hold |
| SLEW | V/s | 4e8 | differential output slew rate |
| GAIN | V/V | 1800 | OTA open-loop dc gain |
| BETA | | 0.83 | feedback factor Cs/(Cs + Cp) |
| CS | F | 2.45e-12 | sampling capacitor per side |
| VOS | V | 0 | OTA input-referred offset |
| ACM | V/V | 1e-3 | held differential output per volt of input common mode away from VICM0 |
| VICM0 | V | 0.9 | reference input common mode |
| VOCM | V | 0.85 | output common mode |
| VDD | V | 1.8 | supply, which sets the phase threshold VDD/2 |
| TEMP | K | 300.15 | temperature of the kT/C noise |
| TAU_RESET | s | 1e-9 | output decay time constant in track (the ron_reset row's bound) |
| STEP | s | 1e-10 | output update step |
| SEED | integer | 1 | seed of the kT/C draws |
| NOISE | integer | 0 | 1 adds sampled kT/C noise |

## Operation

At the fall of phi1e the model takes vs = vinp - vinn and vcs = (vinp + vinn)/2, and with NOISE
set draws a differential noise sample of sigma sqrt(2 k TEMP / (BETA CS)) from `$dist_normal`.
That is 2kT/Cs times 1 + Cp/Cs. The final held value is

vf = (vs + noise + VOS/BETA + ACM (vcs - VICM0)) / (1 + 1/(GAIN BETA))

At the rise of phi2 the differential output starts from its value v0 there. While abs(vf - v)
exceeds SLEW TAU it moves at SLEW, and from there it settles exponentially with TAU. Both the value
and the slope are continuous at the joint. At the rise of phi1 the output decays toward zero with
TAU_RESET. A hold start or a reset restarts the output updates, so they fall on it and every
STEP after it.

The model is linear in the input apart from slewing. ACM is a single slope, so a common-mode
dependence that changes with the input level is not modelled.

## Testbench

`model/tamsa_tb.sv` drives six instances of the model with the benches' phases and known inputs,
and prints a PASS or FAIL line for each check. It fails on any output that is not a number (NaN or
infinity, the real-valued form of an unknown), and ends with `$fatal` when a check fails, so that
vvp exits non-zero. `make test` runs it through `model/test.tcl`, before the Python tests.

| check | instance parameters | answer | tolerance |
|---|---|---|---|
| offset at zero input | VOS 2 mV, BETA 0.5 | 4.000 mV | 0.2 mV |
| gain error from +-0.4 V | GAIN 100, BETA 0.5 | 1.961 % | 0.05 % |
| output 4 ns after hold start | TAU 4 ns, 0.4 V step | 252.85 mV | 1 mV |
| slewing 2 and 5 ns after hold start | SLEW 0.1 V/ns, TAU 1 ns, 0.5 V step | 200.0 and 463.2 mV | 2 mV |
| held value after slewing | as above | 500.0 mV | 0.1 mV |
| reset 0.5 ns after phi1 rises | TAU_RESET 0.5 ns | 183.9 mV | 2 mV |
| common-mode gain at 1.05, 0.75 and 0.90 V | ACM 0.01 | 1.5, -1.5 and 0 mV | 0.2 mV |
| kT/C sigma over 400 holds | CS 1 pF, BETA 0.5, TEMP 300 K | 128.7 uV | 15 uV |
| kT/C mean over 400 holds | as above | 0 | 25 uV |
| output common mode | VOCM 0.85 V | 0 | 1 nV |

The tolerance of each parameter's check is below half the change that doubling, halving or
negating that parameter makes. Four planted bugs in `tests/cases/model_*.patch`, each of which
halves, doubles or negates one term, show it. `model/test.tcl` applies each to a copy of the model
under `build/model/` and requires the testbench to fail there and to pass on the model itself.

| patch | bug | failing checks |
|---|---|---|
| model_offset_not_referred | offset without the factor 1/BETA | offset |
| model_gain_without_beta | gain error from GAIN alone | gain error, gain |
| model_hold_tau_reset | hold settles with TAU_RESET | output 4 ns after hold start |
| model_common_mode_sign | common-mode term of the wrong sign | common-mode gain at 1.05 and 0.75 V |

## Record bench

`model/tamsa_record_tb.sv` is a root module with the model's parameters, which it passes down
(override them with `iverilog -Ptamsa_record_tb.NAME=VALUE`). It draws the three phases as the
transistor benches do, with 0.3 ns edges on a 50 ps grid whose points include every VDD/2
crossing, and writes one line for each hold.

| plusarg | meaning |
|---|---|
| +cycles=N | number of 100 ns cycles, and of holds |
| +held=FILE | held file to write |
| +tone | sine input, with +frequency=HZ (default 1983/4096 of 10 MS/s), +amplitude=V (differential peak, default 0.5) and +common=V (default VICM0) |
| +ramp | differential ramp over the whole run, from +from=V to +to=V (defaults -0.5 and +0.5) at +common=V |
| +stimulus=FILE | piecewise-linear input, lines of `time_s vinp vinn`, held after the last point |

Exactly one of +tone, +ramp and +stimulus is given. The held file has the columns `start vid vic
vod`: the hold start (phi2 rising through VDD/2), the differential and common-mode input at the
fall of phi1e before it, and the differential output 40 ns after hold start. The bench stops with
`$fatal` on a missing option, an unreadable stimulus line, a STEP that does not divide 40 ns, or an
output that is not a number.

## Records

`make spectrum`, `make linearity` and `make cmsweep` run the record bench through
`model/records.tcl` at tt, ss_cold, ss_hot, ff_cold and fs_hot, analyse the held files with
`meas/model_records.py`, and write their sections of doc/records.md, failures included. They are
never run in CI. Each corner's parameters come from `build/records/CORNER/model_params.txt`, which
the Makefile copies out of the model bench's run
(`signoff sim signoff/tamsa.toml model --corner CORNER --samples 0`). `MODEL_PARAMS=FILE` runs
every corner on one file instead, such as the development values in
`tests/cases/model_params_dev.txt`. A parameter file holds lines of `NAME value` with every
parameter from TAU to TEMP. The records set STEP to 1 ns, SEED to 1 and NOISE themselves.
