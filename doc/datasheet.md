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
| tamsa_sampler (two) | bootstrapped NMOS input switch, sampling capacitor Cs (cap_mim_m3_1, 35 um by 35 um, 2.47 pF at tt), top-plate switch to vcmi on phi1e, bootstrapped flip switch from the bottom plate to the output on phi2 |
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
| voutp, voutn | analog output | held output, common mode set by vocm, 1 pF load per side |
| phi1 | clock | track phase |
| phi1e | clock | early track phase, opens the top plates (the sampling instant) |
| phi2 | clock | hold phase |
| iref | bias input | 20 uA sunk from vdd into the pin |
| vocm | reference | output common mode, 0.85 V |
| vcmi | reference | top-plate reference, 0.54 V |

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
| vcmi, through 100 ohm | | 0.54 | | V |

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
<!-- characteristics: end -->

Two rows are missed. Noise (a stretch row) is dominated by the OTA's folding and CMFB sinks, and
offset sigma meets its binding limit of 2.5 mV but not the 1.5 mV stretch. The project's own rows,
each at each corner, are in the corner table of the repository (Rows at each corner).

## Model

`model/tamsa.sv` is a real-number SystemVerilog model of the held value with the ports of
`tamsa`: the inputs, the three phases and the outputs, all real. It samples the input where phi1e
falls, adds sampled kT/C noise of variance 2kT/(beta Cs) from a seeded generator, and from hold
start moves the differential output toward

vf = (vs + noise + VOS/beta + ACM (vcs - VICM0)) / (1 + 1/(A beta))

at the slew rate until it is within slew rate times TAU of vf, then exponentially with TAU. In track
the output decays to zero (the reset switch). The model bench (`meas/model.py`) takes the
parameters from short transistor runs at the corner: Cs by .ac of the sampler's capacitor, A and
the loop gain A beta from the ota_ac bench, the slew rate and TAU from the settle bench's two long
holds, the offset and ACM from the zero-input samples of the cmshift bench. It then runs the
function bench's eight levels at VICM 0.75, 0.9 and 1.05 V on the transistors and on the model,
with noise off, and compares the held samples.

<!-- model: begin -->
<!-- model: end -->

The model is linear apart from slewing, and its ACM is taken at zero input over 0.75 to 1.05 V,
so it does not carry the small level-dependent part of the common-mode shift that the cmshift
bench sees at +-0.4 V.

## Long records

The model carries the records too long for transistors (`make spectrum`, `make linearity`,
`make cmsweep`, recorded in "Model records" in `doc/`), each at the parameters of the model bench's
run at each of the five corners. These figures come from the model. Its noise is the sampled kT/C
alone: the OTA's hold noise, which the .noise estimate puts at about 230 uVrms, is not in the
model, so SNDR and ENOB below are those of the sampling network and not of the whole circuit.

| record | tt | worst corner |
|---|---|---|
| 4096-point spectrum, 4.84 MHz full-scale tone, kT/C on: SFDR | 99.5 dB | 85.5 dB (ss_hot) |
| same: SNDR, ENOB | 75.07 dB, 12.18 bits | 74.50 dB, 12.08 bits (ss_hot) |
| slow full-scale ramp, INL against the best-fit line, kT/C off, 12-bit LSB | 3.3e-05 LSB | 0.171 LSB (ss_hot) |
| common-mode sweep 0.6 to 1.2 V, largest held shift from 0.9 V | 0.0076 mV | 0.0088 mV (ff_cold) |

SFDR and INL at ss_hot come from slewing: with its longer time constant the model is still 0.02 %
short of its final value 40 ns into hold there, and the shortfall grows with the step. Outside 0.75
to 1.05 V the common-mode sweep is the model's extrapolation of a slope taken over that span.

## Low-voltage tail against a plain tail

`make compare` (recorded in "Low-voltage tail against a plain tail" in `doc/`) replaces the tail
by a plain one, M2 mirroring a diode-connected M1 at the same current (114.83 uA against
114.68 uA at tt in hold), and runs offset and common-mode shift over 40 mismatch samples on the
transistors, with tamsa_ota extracted and the tail from its schematic in both circuits.

| figure | low-voltage tail | plain tail |
|---|---|---|
| M2 current change over VICM 0.75 to 1.05 V, tt | 2.86 % | 10.96 % |
| M2 current change over VICM 0.75 to 1.05 V, ss_cold | 1.87 % | 15.66 % |
| offset sigma, 40 samples, tt | 1.956 mV | 1.968 mV |
| common-mode shift, worst of 40 samples, tt | 0.152 mV | 0.280 mV |
| common-mode shift, worst of 40 samples, ss_cold | 0.432 mV | 0.685 mV |
| common-mode shift without mismatch, ss_cold | 0.295 mV | 0.022 mV |
| same, inputs 1 us later | 0.005 mV | 0.011 mV |

The low-voltage tail holds M2's current to within 3 % over the common-mode span where the plain
tail moves it by 11 to 16 %, and it cuts the worst sample's common-mode shift by 1.6 to 1.8 times.
The offset, which the tail does not set, is unchanged. The cmshift bench takes its reference
sample 548 ns after the start of the supply ramp, while x is still settling at ss_cold (vdd - x
is 0.22 V there, below the tail's compliance). Its figure at ss_cold therefore carries start-up
settling, which the low-voltage tail's slower loop makes larger: with the inputs 1 us later the
shift without mismatch falls to 0.005 mV. The mismatch samples were not rerun that way, so the
cm_shift figures at ss_cold, here and in the characteristics, include that settling.

## Plots

The plots are drawn by `doc/plots.py` (`make plots`) from runs at tt with tamsa_ota and
tamsa_lvtail extracted; each caption names its run.

![settling](settling.png)
![spectrum](spectrum.png)
![tail](tail.png)
![loops](loops.png)
![offset](offset.png)
![held output](held.png)
![tamsa_ota layout](tamsa_ota_layout.png)
![tamsa_lvtail layout](tamsa_lvtail_layout.png)
