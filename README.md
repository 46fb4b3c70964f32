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

Every figure below is from the schematic (xschem netlists with estimated wire loads, no layout
extracted), made by the run `make signoff` (`signoff run signoff/tamsa.toml`), which runs every
bench at tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C) and ff_cold (1.9 V,
-40 C). The worst column names the corner, and VICM where the row runs at 0.75 and 1.05 V. Offset
and common-mode shift are over 40 fixed-seed mismatch samples. No figure is from the model yet.

| row | limit | tt | worst | view |
|---|---|---|---|---|
| held sample error (function) | at most 5 mV | 0.184 mV | 0.218 mV, ss_hot | schematic |
| offset sigma, held, input-referred | at most 2.5 mV | 1.89 mV | tt only | schematic |
| common-mode shift, +-150 mV | at most 1 mV | 0.087 mV | tt (ss_cold 0.017 mV) | schematic |
| settling error at 40 ns | at most 0.1 % | 0.00064 % | 0.0025 %, ss_hot, 0.75 V | schematic |
| OTA hold-loop phase margin | at least 55 deg | 78.1 deg | 77.2 deg, ss_cold, 1.05 V | schematic |
| common-mode loop phase margin, hold and track | at least 55 deg | 79.9 deg | 74.7 deg, ss_cold, track | schematic |
| tail loop phase margin, hold and track | at least 45 deg | 83.7 deg | 83.5 deg, ff_cold, 1.05 V | schematic |
| tail Rout ratio, 0.25 to 0.6 V | at least 10 | 229 | 102, ss_cold | schematic |
| tail current flatness, 0.25 to 0.6 V | at most 2 % | 0.065 % | 0.128 %, ss_cold | schematic |
| bootstrap start-up | at most 3 cycles | 2 | 2, every corner | schematic |
| start-up to valid samples | at most 20 cycles | 2 | 2, every corner | schematic |
| SFDR, 31/64 fs full scale | at least 64 dB | 97.5 dB | 88.4 dB, ss_hot | schematic |
| power at 10 MS/s | at most 2 mW | 0.768 mW | tt only | schematic |
| model against transistors | at most 1 mV | not built | | model |
| noise, stretch | at most 150 uVrms | 194.5 uVrms | 207.3 uVrms, ss_hot | schematic, missed |
| offset sigma, stretch | at most 1.5 mV | 1.89 mV | tt only | schematic, missed |

The project's own rows guard the design choices of the first cut.

| row | limit | tt | worst | view |
|---|---|---|---|---|
| tail current over x from 0.5 V to vdd - 0.25 V | at most 2 % | 0.278 % | 0.377 %, ff_cold | schematic |
| error amplifier VDS - VDSsat at vdd - x = 0.25 V | at least 0.05 V | 0.390 V | 0.232 V, ss_cold | schematic |
| loop-bench operating point against the transient | at most 5 mV | 0.25 mV | 0.71 mV, ss_hot, 1.05 V | schematic |
| input switch on-resistance, 0.5 to 1.3 V | at most 40 ohm | 24.0 ohm | 32.5 ohm, ss_hot | schematic |
| flip switch on-resistance, 0.55 to 1.35 V | at most 200 ohm | 73.0 ohm | 100.0 ohm, ss_hot | schematic |
| output reset switch on-resistance | at most 1500 ohm | 526 ohm | 1126 ohm, ss_cold | schematic |
| CMFB switch on-resistance | at most 15 kohm | 4.54 kohm | 11.3 kohm, ss_cold | schematic |
| OTA dc gain | at least 60 dB | 70.3 dB | 69.0 dB, ss_hot | schematic |
| OTA phase margin, block bench | at least 55 deg | 81.7 deg | 81.2 deg, ss_cold | schematic |

One simulated clock cycle of the whole circuit takes about 0.68 s of CPU at tt: the sfdr bench
(84 cycles, one ngspice thread) took 57 s of user time in `signoff sim signoff/tamsa.toml sfdr
--corner tt`.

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
0.3 ns edges through 200 ohm, feeds vocm (0.85 V) and vcmi (0.53 V, `benches/levels.inc`) through 100 ohm, pushes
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
beside the transient's (op_err_mv). ngspice has no periodic noise analysis, so the noise figure is
an estimate from .noise.
