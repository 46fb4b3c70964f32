# TAMSA

TAMSA is a differential bootstrapped flip-around sample-and-hold for the baseband ADC of a low-IF
receiver, built from SKY130 1.8 V devices. It samples at 10 MS/s with 1 Vpp differential full
scale, settles to 0.1 % within 40 ns of hold start into 1 pF per side, and holds its output to
within 1 mV while the input common mode moves by +-150 mV. The OTA's tail is the low-voltage
current source of F. You, S. H. K. Embabi, J. F. Duque-Carrillo and E. Sanchez-Sinencio ("An
Improved Tail Current Source for Low Voltage Applications", IEEE JSSC, vol. 32, no. 8, 1997,
Sec. II): an error amplifier copies the output transistor's drain voltage onto a matched reference
transistor fed from a cascode current, which gives a cascode's output resistance at one VDSsat of
compliance.

```
 vinp --[sampler p]--top p--+--[ota inp     outp]--+-- voutp (1 pF)
        \_ flip on phi2 ____|_____________________/|
 vinn --[sampler n]--top n--+--[ota inn     outn]--+-- voutn (1 pF)
        \_ flip on phi2 ____|_____________________/|
             [lvtail] --> tail x      cmfb <-- [cmfb: outp outn vocm vbcm]
             [bias: iref --> vbp vbpc vbnc vbn vbcm]
```

In track (phi1) the bottom plate of each sampling capacitor follows its input through a
bootstrapped switch while the top plate sits at vcmi and the OTA outputs are shorted. The top
plates open 1 ns before the input switches (phi1e), so the input switch's charge lands on a
floating node. In hold (phi2) the bottom plates are flipped onto the outputs through bootstrapped
switches, and the held differential output equals the sampled differential input.

## Results

Two runs give the figures below, each row's worst over its corners (tt 1.8 V 27 C, ss_cold
1.7 V -40 C, ss_hot 1.7 V 85 C, ff_cold 1.9 V -40 C, fs_hot 1.7 V 85 C with fs models) and, where
the row runs there, over VICM 0.75 and 1.05 V. Offset and common-mode shift are over 40
fixed-seed mismatch samples at tt (common-mode shift at ss_cold too).

- schematic: `signoff sim signoff/tamsa.toml function settle offset cmshift dmloop cmloop
  tailloop startup sfdr power noise tail sampler_ron cmfb_ron ota_ac window stress --schematic`,
  with `signoff sim signoff/tamsa_lvtail.toml tail --schematic` and
  `signoff sim signoff/tamsa_ota.toml ota_ac --schematic`: every block from its xschem netlist
  with estimated wire loads.
- extracted core: the CI run (`.ci/run`, `signoff run` of each configuration in `signoff/`):
  tamsa_ota and tamsa_lvtail extracted from their layouts (capacitance only), the sampler, CMFB
  and bias from their schematics with estimated wire loads.

No figure is from the model yet. Noise is an estimate from .noise. "not run" marks a row that the
run does not include: the model's row has no bench yet, and the drawn cells' configurations run
only their own rows.

<!-- results: begin -->
<!-- results: end -->

One simulated clock cycle of the whole circuit takes about 0.68 s of CPU at tt: the sfdr bench
(84 cycles, one ngspice thread) took 57 s of user time in `signoff sim signoff/tamsa.toml sfdr
--corner tt`.

## Layout

`layout/tamsa_ota.tcl` and `layout/tamsa_lvtail.tcl` place the kit's device generators in Magic
and paint their wiring. The OTA's input pair is a two-dimensional common centroid of equal fingers
with dummies in its own n-well on the tail node; the tail's M1 and M2 are unit fingers in a 1:2
common centroid with dummies, and its error amplifier's pair and mirror are interdigitated. In the
CI run both cells pass the kit's DRC (KLayout and Magic) and LVS through signoff; their areas there
are 4515.5 um2 (tamsa_ota) and 4291.7 um2 (tamsa_lvtail). The pictures are drawn from the built GDS
by `layout/png.py` (`make layout-png`):

![tamsa_ota layout](doc/tamsa_ota_layout.png)
![tamsa_lvtail layout](doc/tamsa_lvtail_layout.png)

## Use

The project needs xschem, ngspice, Magic, Netgen, KLayout, the sky130A kit under `$PDK_ROOT`,
Python 3 (`make test` installs NumPy and pytest into `build/venv`), and `signoff`, the project's
sign-off command. Only SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that every failing item is on the pending list
(`signoff/pending`).

| command | what it does |
|---|---|
| `make sim` | netlists the schematics and runs the function bench at tt (the main job) |
| `make test` | the tests of the measurement code |
| `make netlist` | xschem to SPICE in `build/netlist/` |
| `make layout` | the drawn OTA and tail source from their Magic scripts into `build/layout/` |
| `make layout-png` | the layout pictures in `doc/` from the built GDS |
| `make signoff` | `signoff run signoff/tamsa.toml`, every row at every corner |
| `make crossings` | each block's shortest bench at the crossings that no CI corner covers, into `doc/crossings.md` (outside CI) |

`.ci/run` does all of this from a clean clone and prints the pending list.

## Blocks

| cell | ports | source |
|---|---|---|
| tamsa | vdd vss vinp vinn voutp voutn phi1 phi1e phi2 iref vocm vcmi | `spice/tamsa.sp` |
| tamsa_sampler | vdd vss in top out vcmi phi1 phi1e phi2 | `schematic/tamsa_sampler.sch`, generated by `schematic/tamsa_sampler.tcl` |
| tamsa_ota | vdd vss inp inn outp outn tail cmfb vbp vbpc vbnc vbn | `schematic/tamsa_ota.sch`, drawn by `layout/tamsa_ota.tcl` |
| tamsa_lvtail | vdd vss x vbn vbnc | `schematic/tamsa_lvtail.sch`, drawn by `layout/tamsa_lvtail.tcl` |
| tamsa_cmfb | vdd vss outp outn cmfb vocm vbcm phi1 phi2 | `schematic/tamsa_cmfb.sch` |
| tamsa_bias | vdd vss iref vbp vbpc vbnc vbn vbcm | `schematic/tamsa_bias.sch` |

outp of the OTA is on the side of the inp device and falls as inp rises. The bench drives phi1
(high 0 to 46 ns), phi1e (high 0 to 45 ns) and phi2 (high 48 to 98 ns) of a 100 ns period with
0.3 ns edges through 200 ohm, feeds vocm (0.85 V) and vcmi (0.54 V, `benches/levels.inc`) through 100 ohm, pushes
20 uA into iref, and loads each output with 1 pF. Every leaf buffers its own phases.

Each internal net of a schematic leaf (sampler, CMFB, bias) carries an estimated wire load, a
plain capacitor named `Cw_<net>`. The drawn OTA and tail source carry none, because every
configuration simulates them as extracted (capacitance only). The top cell carries estimated loads
on the 16 nets between blocks, alike on the two sides of the signal path.

## Benches

The decks in `benches/` are plain ngspice decks that `signoff` runs at each corner; the
measurement code is in `meas/`.

| bench | figures | method |
|---|---|---|
| function | err_mv | eight held samples over +-0.45 V at {vicm}, worst difference from the sampled input |
| settle | err_pct | steps of -0.5 to +0.5 V and back, error 40 ns after hold start against the output's own step; fails unless each 400 ns hold ends within 5 mV of the sampled input |
| offset | vos_mv | held output at zero input over the gain measured at +-0.25 V, one mismatch sample a run |
| cmshift | dvod_mv | -0.4, 0 and +0.4 V at VICM 0.75, 0.90 and 1.05 V, worst change from 0.90 V |
| tail | rout_ratio, idev_pct, idev_range_pct | tamsa_lvtail with tamsa_bias against one transistor of M2's size and current |
| dmloop, cmloop, tailloop | pm_deg | double injection (voltage and current) in the hold configuration, cmloop and tailloop also in track |
| startup | boot_cycles, cycles | 1 us supply ramp; clocks still and boost capacitors discharged until it ends, or clocks running through it; the worse case |
| sfdr | sfdr_db | 31/64 fs full-scale tone, 20 cycles discarded, 64 held samples, unwindowed FFT |
| power | p_mw | average supply power over ten cycles, bench clocks from their own sources |
| noise | vn_uvrms | estimate from .noise of the track (sampled charge) and hold (OTA) configurations |
| window | margins in V | hold operating point at the held sample, zero input, after full-scale cycles: every bound of the common-mode window and VDS - VDSsat of every OTA, tail and bias device, through copies of each device driven at its terminals |
| stress | vmax_v, vjunction_v | 1 us supply ramp, then full-scale cycles: abs(VGS), abs(VGD), abs(VDS) of every MOS and gate to bulk while not inverted; junction reverse bias |
| ota_ac | pm_deg, gain_db | the hold loop as in dmloop, with the OTA's open-loop gain at 1 Hz; in signoff/tamsa_ota.toml with the OTA drawn and the other blocks from their netlists |

Every whole-circuit bench starts from zero through a 20 ns supply ramp. A held sample is the
differential output 40 ns after phi2 crosses vdd/2. The loop benches hold
each charge-held node (top plates, cmfb, boost capacitors) through a bench-only 10 Mohm path from a
source that keeps the node's charge as a transient left it, and print their operating point
beside the transient's (op_err_mv). A diode from iref to vdd in these benches stands for the
reference's compliance, which can't exceed the supply, so that .op can't stop on the bias's off
state with iref far above vdd. ngspice has no periodic noise analysis, so the noise figure is
an estimate from .noise.
