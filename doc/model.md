# Real-number model

`model/tamsa.sv` models the held value of TAMSA in real-number SystemVerilog for Icarus Verilog
(`iverilog -g2012`; Debian's Icarus 12 and Icarus 13 were run). Module `tamsa` has the signal
ports of the transistor-level cell, in its order, with the supply, bias and reference pins left
out, so that an ADC model can put it where the cell stands. Every port is a `real`. Icarus takes
real input and output ports in an ANSI header as they are, and the benches connect `real`
variables to them. The timescale is 1 s / 1 fs, so delays and `$realtime` are in seconds like the
parameters.

The model samples the input where phi1e falls, computes the final held value, and moves the
differential output toward it from hold start, slewing and then settling with two time constants. In track it clears the output as the reset switch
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
| ACM | V/V | 1e-3 | common-mode gain at zero input: held differential output per volt of input common mode away from VICM0 |
| ACM_S | 1/V | 0 | change of the common-mode gain per volt of differential input |
| ACM_SS | 1/V^2 | 0 | change of the common-mode gain per volt squared of differential input |
| VICM0 | V | 0.9 | reference input common mode |
| VOCM | V | 0.85 | output common mode |
| VDD | V | 1.8 | supply, which sets the phase threshold VDD/2 |
| TEMP | K | 300.15 | temperature of the kT/C noise |
| TAU_RESET | s | 1e-9 | output decay time constant in track (the ron_reset row's bound) |
| TAU2 | s | 2e-8 | time constant of the slow tail of settling in hold |
| W2 | | 0 | share of each hold step that settles with TAU2 |
| STEP | s | 1e-10 | output update step |
| SEED | integer | 1 | seed of the kT/C draws |
| NOISE | integer | 0 | 1 adds sampled kT/C noise |

## Operation

At the fall of phi1e the model takes vs = vinp - vinn and vcs = (vinp + vinn)/2, and with NOISE
set draws a differential noise sample of sigma sqrt(2 k TEMP / (BETA CS)) from `$dist_normal`.
That is 2kT/Cs times 1 + Cp/Cs. The final held value is

vf = (vs + noise + VOS/BETA + (ACM + ACM_S vs + ACM_SS vs^2) (vcs - VICM0)) / (1 + 1/(GAIN BETA))

At the rise of phi2 the differential output starts from its value v0 there, and the step is
vf - v0. The part W2 of the step decays as W2 (vf - v0) exp(-t/TAU2) from hold start. The rest,
(1 - W2)(vf - v0), moves at SLEW while its distance from its end exceeds SLEW TAU, and from there
settles exponentially with TAU; its value and slope are continuous at the joint. The held output
is the sum of the two. With W2 = 0 the output slews and settles with one time constant.

The slow part stands for the transistors' slow tail of settling: at tt the settle bench's error
falls with a time constant of about 2 ns down to about 1e-4 of the step, and from there with one
of about 11 ns (doc below, "Model bench"). One time constant left the model's held sample 40 ns
into hold about 100 times closer to its end than the transistors'.

At the rise of phi1 the output decays toward zero with TAU_RESET. A hold start or a reset restarts
the output updates, so they fall on it and every STEP after it.

The model is linear in the input apart from slewing and the common-mode term. The common-mode gain
changes with the input level as a quadratic in vs and is linear in vcs - VICM0. The model has no
memory of earlier holds: a held sample does not depend on the one before it.

## Testbench

`model/tamsa_tb.sv` drives eight instances of the model with the benches' phases and known inputs,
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
| slow tail 20 ns after hold start, distance from 0.4 V | TAU 1 ns, TAU2 10 ns, W2 0.01 | 0.541 mV | 0.1 mV |
| common-mode gain at 1.05, 0.75 and 0.90 V | ACM 0.01 | 1.5, -1.5 and 0 mV | 0.2 mV |
| common-mode gain at +0.4 V and -0.4 V, each at 1.05 and 0.75 V | ACM 0.01, ACM_S 0.02, ACM_SS 0.05 | 3.9, -3.9, 1.5 and -1.5 mV | 0.2 mV |
| kT/C sigma over 400 holds | CS 1 pF, BETA 0.5, TEMP 300 K | 128.7 uV | 15 uV |
| kT/C mean over 400 holds | as above | 0 | 25 uV |
| output common mode | VOCM 0.85 V | 0 | 1 nV |

The tolerance of each parameter's check is below half the change that doubling, halving or
negating that parameter makes. Six planted bugs in `tests/cases/model_*.patch`, each of which
halves, doubles, negates or drops one term, show it. `model/test.tcl` applies each to a copy of the model
under `build/model/` and requires the testbench to fail there and to pass on the model itself.

| patch | bug | failing checks |
|---|---|---|
| model_offset_not_referred | offset without the factor 1/BETA | offset |
| model_gain_without_beta | gain error from GAIN alone | gain error, gain |
| model_hold_tau_reset | hold settles with TAU_RESET | output 4 ns after hold start |
| model_common_mode_sign | common-mode term of the wrong sign | common-mode gain at 1.05 and 0.75 V, at zero input and at +-0.4 V |
| model_slow_tail_fast | the slow part decays with TAU | slow tail |
| model_common_mode_level_sign | ACM_S of the wrong sign | common-mode gain at +-0.4 V |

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

## Replay bench

`model/tamsa_replay_tb.sv` runs the model on a transistor run's own stimulus, so that the model
bench needs no copy of any deck's timing. It has the model's parameters as the record bench has.

| plusarg | meaning |
|---|---|
| +wave=FILE | lines of `time vinp vinn phi1 phi1e phi2`, each value held from its time on |
| +probes=FILE | instants, one a line, rising |
| +out=FILE | output file, columns `time vod`: the differential output at each probe instant |

Each wave line sets the inputs before the phases, so the model samples the input of the same
instant. A probe reads the output a tenth of STEP after its instant, after the model's update at a
hold start plus a whole number of steps. The bench stops with `$fatal` on a missing option, an
unreadable line, a probe after the wave's end or an output that is not a number.

`meas/model.py` writes the wave from a run's table (`held.txt`, columns time, phi2, phi1e, vid,
vod and, for cmshift, vic): phi1e and phi2 step between 0 and VDD where the run's own phases pass
VDD/2, phi1 rises with phi1e and falls 1 ns after it as in the benches (the model acts on its rise
alone), and the input is the run's at every point where it changes and at every phase edge. The
probes are 40 ns after each hold start and 1 ns before each hold end.

## Records

`make spectrum`, `make linearity` and `make cmsweep` run the record bench through
`model/records.tcl` at tt, ss_cold, ss_hot, ff_cold and fs_hot, analyse the held files with
`meas/model_records.py`, and write their sections of doc/records.md, failures included. They are
never run in CI. Each corner's parameters come from `build/records/CORNER/model_params.txt`, which
the Makefile copies out of the model bench's run
(`signoff sim signoff/tamsa.toml model --corner CORNER --samples 0`). `MODEL_PARAMS=FILE` runs
every corner on one file instead, such as the development values in
`tests/cases/model_params_dev.txt`. A parameter file holds lines of `NAME value` with TAU, SLEW,
GAIN, BETA, CS, VOS, ACM, VICM0, VOCM, VDD and TEMP; ACM_S, ACM_SS, TAU_RESET, TAU2 and W2 may be
given or left at their defaults. The records set STEP to 1 ns, SEED to 1 and NOISE themselves.

## Model bench

The bench `model` of `signoff/tamsa.toml` runs `python3 meas/model.py --sample 14` at the corner.
It runs the transistors (two ngspice runs at a time) and then the model (Icarus) on each
transistor run's own stimulus through the replay bench, and prints the parameters and the
comparison.

| parameter | from |
|---|---|
| CS | .ac at 1 MHz of the sampler's MIM capacitors on its top-plate port |
| GAIN, BETA | ota_ac: open-loop gain at 1 Hz and feedback factor at 1 MHz |
| SLEW | settle's two long holds: mean slope between 20 % and 60 % of the step, on a 0.1 ns grid |
| TAU, TAU2, W2 | settle's two long holds: the error from 1e-2 of the step down to 5e-7 of it, fitted in relative error by a e^(-t/TAU) + w e^(-t/TAU2) with TAU and TAU2 common to both holds and a and w each hold's own; W2 is the larger w, so that the model settles no faster than the slower hold |
| VOS | cmshift: held output at zero input and VICM0, times BETA, over the finite gain |
| ACM, ACM_S, ACM_SS | cmshift: at each input level the slope of the held output over the three common modes (least squares; the VICM0 sample, the bench's earliest, does not move it), over the finite gain; then a quadratic in the level through the three slopes |

The comparisons, each on the held samples from 500 ns on:

| figure | row | what |
|---|---|---|
| err_mv (err_mv_075, _090, _105) | model (at most 1 mV, locked) | function bench at VICM 0.75, 0.9 and 1.05 V, largest difference |
| settle_pct, settle_tr_pct | model_settle (at most 0.1 %) | the settle bench's figure on the model and on the transistors, same run: held sample 40 ns into each long hold against the output 1 ns before the hold ends, over the step from the hold before |
| cm_mv, cm_tr_mv | model_cm (at most 1 mV) | the cmshift bench's figure on the model and on the transistors, same run |
| sample_err_mv | | mismatch sample 17: cmshift and function at VICM0, with the sample's own VOS and common-mode gain from its cmshift run and the other parameters as above |
| match_mv | model_match (at most 0.1 mV) | largest difference over all of the above: function at three common modes, settle, cmshift and sample 17 |

Mismatch sample 17 is drawn as signoff draws sample 17 of a row with samples (offset_sigma's
seeds are 1 to 40): the corner's header with the kit's `.param MC_MM_SWITCH=1` and `.option
seed=17`; the kit's `_mm` sections differ from the plain ones by that switch alone. Sample 17 was
chosen once as the worst of offset_sigma's 40 samples at tt (-4.098 mV, doc/compare.md; its held
offset in the model bench's cmshift run is -4.09 mV), so that the model's offset term meets the
transistors; without mismatch the offset is -0.5 uV. With the input pair at four times its area
(commit e5506e1) sample 17 holds only -2.0 mV, so the bench compares on sample 14, the worst of
the 40 on that circuit (3.50 mV input-referred in `signoff sim signoff/tamsa.toml offset
--schematic --samples 40 --corner tt` with Cs at 5 pF, 3.50 mV held in the model bench's run
there, match_mv 0.031 mV). The tables below were made with sample 17 on the circuit of f7bcaa7.

Figures of the work tree on the circuit of f7bcaa7 (`signoff sim signoff/tamsa.toml model
--corner tt --samples 0 -j 2`, tamsa_ota and tamsa_lvtail extracted), and of the same tables with
one term of the model taken out (the model run again on the stored tables):

| model | function, three common modes | settle | cmshift | sample 17 | match_mv |
|---|---|---|---|---|---|
| as it stands | 0.0200 mV | 0.0145 mV | 0.0150 mV | 0.0245 mV | 0.0245 mV |
| without finite gain (GAIN 1e15) | 0.2536 mV | 0.2893 mV | 0.2348 mV | 0.2526 mV | 0.2893 mV |
| without offset (VOS 0) | 0.0206 mV | 0.0139 mV | 0.0156 mV | 4.113 mV | 4.113 mV |
| without both | 0.2542 mV | 0.2887 mV | 0.2355 mV | 4.343 mV | 4.343 mV |
| without slow tail (W2 0) | 0.0179 mV | 0.0167 mV | 0.0168 mV | 0.0263 mV | 0.0263 mV |

The row model_match (0.1 mV) lies between the model as it stands and a model without its finite
gain or without its offset term. The planted fault `tests/faults/model_finite_gain_dropped.patch`
([[fault]] model_finite_gain_dropped) drops the finite gain from `model/tamsa.sv` and must fail it.

Parameters at tt: TAU 2.017 ns, TAU2 10.83 ns, W2 182 ppm (the two long holds gave 182 and 40
ppm: the step into the first follows a hold at -0.5 V, the step into the second a long hold at
+0.5 V; the model has no such memory and takes the larger), SLEW 54.6 V/us. Settle: model
2.27e-4 % against the transistors' 2.09e-4 %, where one time constant gave 2.7e-6 %. At ss_hot
(same command, --corner ss_hot): TAU 2.21 ns, TAU2 14.7 ns, W2 565 ppm, settle 1.85e-3 % against
1.69e-3 %, err_mv 0.031 mV, match_mv 0.031 mV.

The planted fault on a copy of the work tree (patch applied, `make netlist layout`, the same
command): match_mv 0.289 mV, so model_match fails, while err_mv is 0.254 mV and the model row
passes. The fault sampler_cs_quarter on a copy (Cs a quarter of its area) moves every parameter
with the circuit and leaves match_mv at 0.063 mV.

Common mode: the model gives 0.0079 mV on the cmshift stimulus against the transistors' 0.0261 mV.
The rest is not common-mode gain but the bench's start: its VICM0 samples are its first three
(548 to 748 ns), as the design review's M4 found at ss_cold. A copy of the cmshift deck that holds -0.4, 0 and +0.4 V twice at each common
mode gave 0.2103 and 0.2309 mV at -0.4 V and VICM0, 21 uV apart at one common mode, and against the
second pass at VICM0 the largest move at 0.75 and 1.05 V is 0.0092 mV. The function bench at its
three common modes (same levels at the same instants) moves by 0.0066 mV at most over 150 mV.

At the five corners (same command, `--corner CORNER`; the model's rows run at tt alone). tt and
ss_hot ran on the decks of f7bcaa7; ss_cold, ff_cold and fs_hot on the same work tree with another
worker's uncommitted shortening of the bench decks in it (the transient's largest step 1 ns in
place of 0.5 ns, ota_ac's transient 1.59 us in place of 2.99 us):

| corner | err_mv | sample 17 | match_mv | TAU, TAU2, W2 | settle, model | settle, transistors | cmshift, model | cmshift, transistors |
|---|---|---|---|---|---|---|---|---|
| tt | 0.0200 mV | 0.0245 mV | 0.0245 mV | 2.02 ns, 10.8 ns, 182 ppm | 2.27e-4 % | 2.09e-4 % | 0.0079 mV | 0.0261 mV |
| tt, shortened decks | 0.0226 mV | 0.0270 mV | 0.0270 mV | 1.98 ns, 11.2 ns, 170 ppm | 2.37e-4 % | 2.18e-4 % | 0.0085 mV | 0.0277 mV |
| ss_cold | 0.0280 mV | 0.0236 mV | 0.0280 mV | 1.70 ns, 12.1 ns, 382 ppm | 7.06e-4 % | 6.33e-4 % | 0.0037 mV | 0.0142 mV |
| ss_hot | 0.0306 mV | 0.0200 mV | 0.0306 mV | 2.21 ns, 14.7 ns, 565 ppm | 1.85e-3 % | 1.69e-3 % | 0.0071 mV | 0.0339 mV |
| ff_cold | 0.0220 mV | 0.0385 mV | 0.0385 mV | 1.41 ns, 5.21 ns, 716 ppm | 1.66e-5 % | 1.12e-4 % | 0.0080 mV | 0.0260 mV |
| fs_hot | 0.0711 mV | 0.0605 mV | 0.0711 mV | 2.11 ns, 24.0 ns, 63 ppm | 5.98e-4 % | 9.20e-4 % | 0.0441 mV | 0.1155 mV |

At ff_cold the model settles 6.7 times faster than the transistors: there the error of the first
long hold flattens near 1e-6 of the step from about 35 ns on, a part slower still (or the 1 ns
step of that run's deck) that the fit's floor of 5e-7 leaves out (the second long hold reaches the
floor at 24 ns), so the fit's TAU2 (5.2 ns) follows the middle of the tail.
