# TAMSA sample-and-hold

TAMSA is a differential bootstrapped flip-around sample-and-hold for the baseband ADC of a low-IF
receiver, built from SKY130 1.8 V devices. It samples at 10 MS/s with 1 Vpp differential full
scale and settles to 0.1 % within 40 ns of hold start into 1 pF per side. A +-150 mV shift of the
input common mode moves the held output by less than 1 mV, because the OTA's tail is the
low-voltage current source of F. You, S. H. K. Embabi, J. F. Duque-Carrillo and E.
Sanchez-Sinencio ("An Improved Tail Current Source for Low Voltage Applications", IEEE JSSC, vol.
32, no. 8, 1997, Sec. II). Its error amplifier copies the output transistor's drain voltage onto a
matched reference transistor fed from a cascode current, which gives a cascode's output resistance
at one VDSsat of compliance.

## Block diagram

```
 vinp --[sampler p]--top p--+--[ota inp     outp]--+-- voutp (1 pF)
        \_ flip on phi2 ____|_____________________/|
 vinn --[sampler n]--top n--+--[ota inn     outn]--+-- voutn (1 pF)
        \_ flip on phi2 ____|_____________________/|
             [lvtail] --> tail x      cmfb <-- [cmfb: outp outn vocm vbcm]
             [bias: iref --> vbp vbpc vbnc vbn vbcm]
```

| block | function |
|---|---|
| tamsa_sampler (two) | bootstrapped NMOS input switch, sampling capacitor Cs (cap_mim_m3_1, 50 um by 50 um, about 5 pF), a 0.5 pF capacitor (16 um by 16 um) from the bottom plate to ground, top-plate switch to vcmi on phi1e, bootstrapped flip switch from the bottom plate to the output on phi2 |
| tamsa_ota | folded-cascode OTA with a pfet_01v8_lvt input pair whose sources and n-well sit on the tail node x |
| tamsa_lvtail | the low-voltage tail source: output transistor M2, reference M1, NMOS error amplifier with mirror load, Miller Cc with series Rc |
| tamsa_cmfb | switched-capacitor common-mode feedback and the output reset switch |
| tamsa_bias | wide-swing cascode bias from the 20 uA reference |

## Operation

In track (phi1 high) the bottom plate of each Cs follows its input through the bootstrapped
switch, the top plate sits at vcmi, and the OTA outputs are shorted while the CMFB holds their
common mode. The top plates open on the fall of phi1e, 1 ns before the input switches, so the
sample is taken there and the input switch's charge lands on a floating node. In hold (phi2 high)
the bottom plates are flipped onto the outputs. The held differential output is the sampled
differential input, plus the OTA offset times 1 + Cp/Cs, divided by 1 + 1/(A beta), where beta =
Cs/(Cs + Cp). Capacitor matching does not enter. The next stage samples the output 40 ns after hold
start.

The OTA's input common mode in hold follows the mixer's, VCMI + beta (VOCM - VICM), so the tail
node x moves by about 0.25 V over the common-mode span. The low-voltage tail holds the pair's
current while x moves, and with it the common-mode-to-differential gain that the pair's mismatch
would otherwise give.

## Pins

| pin | type | description |
|---|---|---|
| vdd | supply | 1.7 to 1.9 V |
| vss | ground | |
| vinp, vinn | analog input | differential input, 1 Vpp differential full scale, common mode 0.75 to 1.05 V |
| voutp, voutn | analog output | held output, 1 pF load per side; common mode in hold 13 to 47 mV under vocm (Output common mode) |
| phi1 | clock | track phase |
| phi1e | clock | early track phase, opens the top plates (the sampling instant) |
| phi2 | clock | hold phase |
| iref | bias input | 20 uA sunk from vdd into the pin |
| vocm | reference | output common mode, 0.85 V |
| vcmi | reference | top-plate reference, 0.495 V |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V |
| temperature | -40 | 27 | 85 | C |
| input common mode | 0.75 | 0.90 | 1.05 | V |
| differential input | -0.5 | | 0.5 | V |
| sample rate | | 10 | | MS/s |
| load per output | | 1 | | pF |
| iref | | 20 | | uA |
| vocm, through 100 ohm | | 0.85 | | V |
| vcmi, through 100 ohm | | 0.495 | | V |

Every figure below is simulated at five corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C,
high passives), ss_hot (ss, 1.7 V, 85 C, high passives), ff_cold (ff, 1.9 V, -40 C, low
passives) and fs_hot (fast PMOS and slow NMOS, 1.7 V, 85 C, high passives). The benches drive the
inputs through 50 ohm per side, the references through 100 ohm, and the phases with 0.3 ns edges
through 200 ohm.

## Timing

| phase | high within each 100 ns period |
|---|---|
| phi1 | 0 to 46 ns |
| phi1e | 0 to 45 ns |
| phi2 | 48 to 98 ns |
| held sample | 40 ns after phi2 crosses vdd/2 |

## Electrical characteristics

The whole-circuit rows run with tamsa_ota and tamsa_lvtail extracted from their layouts
(capacitance only) and the sampler, CMFB and bias from their schematics with estimated wire loads.
The tail rows come from tamsa_lvtail alone, fed by tamsa_bias. Noise is an estimate from .noise of
the track and hold configurations with kT/C added, because ngspice has no periodic noise analysis.

<!-- characteristics: begin -->
<!-- generated by doc/datasheet.py; edit that script, not these lines -->

| characteristic | conditions | min | typ | max | unit | limit | view |
|---|---|---|---|---|---|---|---|
| held sample error, worst of eight levels over +-0.45 V differential, typical | eight levels over +-0.45 V differential, VICM 0.9 V, tt |  | 0.2315 |  | mV | at most 5 mV | extracted core |
| held sample error, worst of eight levels over +-0.45 V differential, over the common-mode span | eight levels over +-0.45 V differential, VICM 0.75, 0.9 and 1.05 V | 0.2164 | 0.2356 | 1.904 | mV | at most 5 mV | extracted core |
| input-referred hold offset, sigma of 40 fixed-seed mismatch samples, untrimmed, extracted core, typical | zero input, 40 fixed-seed mismatch samples, tt |  | 1.249 |  | mV | at most 2.5 mV (sigma of 40 samples) | extracted core |
| held differential output moved by a +-150 mV input common-mode shift, worst mismatch sample, extracted | inputs -0.4, 0 and +0.4 V, VICM 0.75 to 1.05 V, worst of 40 samples, tt and ss_cold | 0.06632 | 0.06632 | 0.1252 | mV | at most 1 mV | extracted core |
| magnitude of the low-voltage tail output resistance over that of a single transistor of equal size and current, smallest from 0.25 to 0.6 V, on transistors | tamsa_lvtail with tamsa_bias, vdd - x from 0.25 to 0.6 V, 1 Hz | 20.83 | 101.5 | 319.3 | x | at least 10 x | extracted core |
| tail current deviation from its 0.6 V value, output voltage from 0.6 V down to 0.25 V, on transistors | vdd - x from 0.6 V down to 0.25 V | 0.01974 | 0.01974 | 0.2197 | % | at most 2 % | extracted core |
| error 40 ns after hold start for a 1 Vpp differential step, 1 pF per side, both ends of the common-mode span, extracted | 1 Vpp differential step, 1 pF per side, 40 ns after hold start, VICM 0.75 and 1.05 V | 0.0006057 | 0.001207 | 0.01028 | % | at most 0.1 % | extracted core |
| phase margin of the OTA's differential hold loop | hold configuration, VICM 0.75 and 1.05 V | 77.39 | 77.61 | 78.05 | deg | at least 55 deg | extracted core |
| phase margin of the common-mode feedback loop | hold and track, VICM 0.75 and 1.05 V | 68.09 | 73.56 | 74.53 | deg | at least 55 deg | extracted core |
| phase margin of the low-voltage tail source's loop | hold and track, VICM 0.75 and 1.05 V | 55.5 | 59.24 | 63.84 | deg | at least 45 deg | extracted core |
| clock cycles after the end of the supply ramp until every bootstrap gives its settled gate drive | 1 us supply ramp, clocks running, cycles after the ramp | 2 | 2 | 2 | cycles | at most 3 cycles | extracted core |
| clock cycles after the supply ramp until held samples are within 1 mV of their settled value | 1 us supply ramp, held samples within 1 mV | 2 | 2 | 2 | cycles | at most 20 cycles | extracted core |
| SFDR of 64 coherent held samples taken after start-up, near-Nyquist full-scale tone, on transistors | 31/64 fs tone, 1 Vpp differential, 64 coherent samples | 78.81 | 86.23 | 91.51 | dB | at least 64 dB | extracted core |
| supply power while sampling at 10 MS/s, bench clocks excluded | 10 MS/s, bench clocks excluded, tt |  | 0.7499 |  | mW | at most 2 mW | extracted core |
| largest difference between the model's and the transistors' held samples | function bench's levels at VICM 0.75, 0.9 and 1.05 V, tt |  | 0.01311 |  | mV | at most 1 mV | model against the extracted core |
| integrated differential output noise with kT/C, an estimate from .noise (stretch) | track and hold .noise with kT/C, estimate | 141.4 | 169.3 | 184.2 | uVrms | at most 150 uVrms | extracted core |
| input-referred hold offset sigma, stretch (stretch) | zero input, 40 fixed-seed mismatch samples, tt |  | 1.249 |  | mV | at most 1.5 mV (sigma of 40 samples) | extracted core |
| phase margin of the OTA alone in the hold configuration, with the circuit's feedback factor and 1 pF loads, extracted | ota_ac, hold loop with the real CMFB, bias and tail, VICM 0.9 V | 77.39 | 77.74 | 78.03 | deg | at least 55 deg | tamsa_ota extracted |
| magnitude of the drawn tail's output resistance over that of a single transistor of equal size and current, smallest from 0.25 to 0.6 V, extracted | tamsa_lvtail with tamsa_bias, vdd - x from 0.25 to 0.6 V, 1 Hz | 20.83 | 101.5 | 319.3 | x | at least 10 x | tamsa_lvtail extracted |
| drawn tail's current deviation from its 0.6 V value, output voltage from 0.6 V down to 0.25 V, extracted | vdd - x from 0.6 V down to 0.25 V | 0.01974 | 0.01974 | 0.2197 | % | at most 2 % | tamsa_lvtail extracted |

Figures from the CI run (`.ci/run` on a clean clone) of commit 8a713a5. Min and max are over the corners that the row runs at, each corner's figure being its worst over the row's common-mode ends and mismatch samples; typ is tt's.
<!-- characteristics: end -->

One row is missed: noise, a stretch row, at 184.2 uVrms at fs_hot against 150 uVrms; it is
dominated by the OTA's folding and CMFB sinks. Offset sigma, 1.249 mV, meets the 1.5 mV stretch as
well as its binding limit of 2.5 mV. The function row's worst figure, 1.904 mV at ss_cold and VICM
1.05 V, is the first of the bench's eight held samples there (-0.45 V, after five zero-input
cycles); the other seven are within 0.25 mV of their inputs (read from that run's held.txt). The
project's own rows, each at each corner, are in the corner table of the repository (Rows at each
corner).

### Output common mode

<!-- output common mode: begin -->
<!-- generated by doc/datasheet.py; edit that script, not these lines -->

The output common mode in hold sits under vocm (0.85 V). The figures are the hold operating points that the dmloop bench prints (op_hold_ocm: .op of the hold configuration started from the node voltages 40 ns into the sixteenth hold, which the op_dmloop row holds within 5 mV of the transient), from the CI run (`.ci/run` on a clean clone) of commit 8a713a5:

| corner | VICM 0.75 V | VICM 1.05 V | unit |
|---|---|---|---|
| tt | 0.818 | 0.824 | V |
| ss_cold | 0.822 | 0.837 | V |
| ss_hot | 0.808 | 0.821 | V |
| ff_cold | 0.824 | 0.827 | V |
| fs_hot | 0.803 | 0.814 | V |

That is 13 to 47 mV under vocm. With a full-scale output of 0.25 V per side about that level, the low side reaches 0.553 V at fs_hot (VICM 0.75 V) and 0.568 V at tt, under the 0.6 V of the plan's swing per side.
<!-- output common mode: end -->

The held samples still meet the function and settle rows there: 0.342 mV and 0.0072 % at
fs_hot in the same run. On an earlier circuit (before the tail amplifier was scaled) one dmloop
run at fs_hot and VICM 1.05 V put 26 mV of the shortfall in cmfb sitting under vbcm and 45 mV in
the switched-capacitor level shift; that split was not measured again. Not corrected: a higher
vocm would fit the window (window_tail keeps 0.091 V at ss_cold and VICM 0.75 V in the same run),
but the 34 mV spread of the hold common mode over the corners leaves no level that keeps both ends
of a full-scale output within 0.6 to 1.1 V per side.

## Model

`model/tamsa.sv` is a real-number SystemVerilog model of the held value with the ports of
`tamsa`: the inputs, the three phases and the outputs, all real. It samples the input where phi1e
falls, adds sampled kT/C noise of variance 2kT/(beta Cs) from a seeded generator, and from hold
start moves the differential output toward

vf = (vs + noise + VOS/beta + (ACM + ACM_S vs + ACM_SS vs^2) (vcs - VICM0)) / (1 + 1/(A beta))

at the slew rate until it is within slew rate times TAU of vf, then exponentially with TAU, while a
part W2 of each hold step decays with the slower TAU2 from hold start. In track the output decays
to zero (the reset switch). The model bench (`meas/model.py`) takes the parameters from short
transistor runs at the corner: Cs by .ac of the sampler's capacitor, A at 1 Hz and beta at 1 MHz
from the ota_ac bench, the slew rate, TAU, TAU2 and W2 from the settle bench's two long holds, the
offset and the common-mode gain at each input level from the cmshift bench. It then runs the model
on the stimulus of each transistor run (the function bench's eight levels at VICM 0.75, 0.9 and
1.05 V, the settle and cmshift benches, and cmshift and function on mismatch sample 14), with noise
off, and compares the held samples.

<!-- model: begin -->
<!-- generated by doc/datasheet.py; edit that script, not these lines -->

| parameter | unit | tt |
|---|---|---|
| settling time constant | ns | 3.537 |
| slew rate, differential | V/us | 111.6 |
| OTA dc gain A | dB | 68.67 |
| hold loop gain A beta | dB | 66.27 |
| feedback factor |  | 0.7589 |
| Cs per side | pF | 5.03 |
| OTA offset, no mismatch | mV | 0.0004966 |
| common-mode-to-differential gain | mV/V | 0.0003058 |
| sampled kT/C, differential | uVrms | 46.6 |
| largest model-to-transistor difference | mV | 0.01311 |

Parameters from the CI run (`.ci/run` on a clean clone) of commit 8a713a5.
<!-- model: end -->

The table below comes from the earlier circuit of 1be76bc, with Cs of 2.47 pF at tt, before Cs went
to 5 pF and the input pair, the tail amplifier, VCMI and the flip bootstrap changed; it was
generated by doc/datasheet.py from the model bench's runs at commit 0d6f4e6 at each corner
(`signoff sim signoff/tamsa.toml model --corner CORNER --samples 0 --out build/records/CORNER`),
which give the long records below their parameters. The other corners were not rerun on the present
circuit.

| parameter | unit | tt | ss_cold | ss_hot | ff_cold | fs_hot |
|---|---|---|---|---|---|---|
| settling time constant | ns | 2.104 | 1.892 | 2.698 | 1.688 | 2.535 |
| slew rate, differential | V/us | 48.94 | 52.72 | 48.41 | 49.49 | 51.23 |
| OTA dc gain A | dB | 66.64 | 68.31 | 66.09 | 67.02 | 64.95 |
| hold loop gain A beta | dB | 65.19 | 67.14 | 64.76 | 65.45 | 63.53 |
| feedback factor |  | 0.8465 | 0.8737 | 0.8576 | 0.8347 | 0.8484 |
| Cs per side | pF | 2.471 | 2.77 | 2.77 | 2.187 | 2.77 |
| OTA offset, no mismatch | mV | -0.0005218 | 0.000349 | -0.000617 | -0.0001308 | -0.0002429 |
| common-mode-to-differential gain | mV/V | -0.01095 | -0.01076 | -0.009588 | -0.01285 | -0.01055 |
| sampled kT/C, differential | uVrms | 62.94 | 51.58 | 64.52 | 59.38 | 64.87 |
| largest model-to-transistor difference | mV | 0.01449 | 0.0336 | 0.01748 | 0.01447 | 0.04629 |

The model is linear apart from slewing, with a common-mode gain that is a quadratic in the input
level, fitted over 0.75 to 1.05 V at -0.4, 0 and +0.4 V.

## Long records

The model carries the records too long for transistors (`make spectrum`, `make linearity`,
`make cmsweep`, recorded in "Model records" in `doc/`), each at the parameters of the model bench's
run at each of the five corners. These figures come from the model, at the parameters of the
earlier circuit of 1be76bc with Cs of 2.47 pF (the five-corner table under Model); they were not
rerun on the present circuit. The model's noise is the sampled kT/C alone: the OTA's hold noise,
which puts the .noise estimate of the present circuit at 141 to 184 uVrms over the corners
(Electrical characteristics), is not in the model, so SNDR and ENOB below are those of the
sampling network and not of the whole circuit.

| record | tt | worst corner |
|---|---|---|
| 4096-point spectrum, 4.84 MHz full-scale tone, kT/C on: SFDR | 99.5 dB | 99.3 dB (ss_hot, fs_hot) |
| same: SNDR, ENOB | 75.07 dB, 12.18 bits | 74.80 dB, 12.13 bits (fs_hot) |
| slow full-scale ramp, INL against the best-fit line, kT/C off, 12-bit LSB | 5.6e-05 LSB | 0.0014 LSB (ss_hot) |
| common-mode sweep 0.6 to 1.2 V, largest held shift from 0.9 V | 0.0033 mV | 0.0039 mV (ff_cold) |

With kT/C off the model's INL stays under 0.002 of a 12-bit LSB at every corner. Outside 0.75 to 1.05 V
the common-mode sweep is the model's extrapolation of a slope taken over that span.

## Low-voltage tail against a plain tail

`make compare` (recorded in "Low-voltage tail against a plain tail" in `doc/`) replaces the tail
by a plain one, M2 mirroring a diode-connected M1 at the same current (112.82 uA against
112.25 uA at tt in hold), and runs offset and common-mode shift over 40 mismatch samples on the
transistors, with tamsa_ota extracted and the tail from its schematic in both circuits (copies of
the work tree at ee36f4c, the earlier circuit of 1be76bc with Cs of 2.47 pF; not rerun on the
present circuit).

| figure | low-voltage tail | plain tail |
|---|---|---|
| M2 current change over VICM 0.75 to 1.05 V, tt | 1.51 % | 11.00 % |
| M2 current change over VICM 0.75 to 1.05 V, ss_cold | 1.42 % | 15.71 % |
| offset sigma, 40 samples, tt | 1.965 mV | 1.979 mV |
| common-mode shift, worst of 40 samples, tt | 0.057 mV | 0.287 mV |
| common-mode shift, worst of 40 samples, ss_cold | 0.082 mV | 0.700 mV |
| common-mode shift without mismatch, ss_cold | 0.012 mV | 0.023 mV |
| same, inputs 1 us later | 0.004 mV | 0.011 mV |

The low-voltage tail holds M2's current to within 1.5 % over the common-mode span where the plain
tail moves it by 11 to 16 %, and it cuts the worst sample's common-mode shift by 5.0 times at tt
and 8.6 times at ss_cold. The offset, which the tail does not set, is unchanged. In these runs
the cmshift bench took its reference sample 548 ns after the start of the supply ramp; with the
inputs 1 us later the shift without mismatch at ss_cold fell from 0.012 to 0.004 mV, so without
mismatch the start-up settling in the ss_cold figure was under 0.01 mV; the mismatch samples were
not rerun that way. The cmshift bench now holds zero input for 1.06 us before its levels.

## Plots

The plots are drawn by `doc/plots.py` (`make plots`) from runs at tt with tamsa_ota and
tamsa_lvtail extracted; each caption names its run. The six plots of the circuit's behaviour
(settling, spectrum, tail, loops, offset, held output) come from runs of the earlier circuit of
1be76bc with Cs of 2.47 pF and were not redrawn on the present circuit; the two layout pictures
are the present drawing.

![settling](settling.png)
![spectrum](spectrum.png)
![tail](tail.png)
![loops](loops.png)
![offset](offset.png)
![held output](held.png)
![tamsa_ota layout](tamsa_ota_layout.png)
![tamsa_lvtail layout](tamsa_lvtail_layout.png)
