# gingham-lna

gingham-lna is an inductorless wideband receive LNA for 0.8 to 2.5 GHz on IHP SG13G2, built from sg13_lv
devices for a 1.14 to 1.26 V supply over -30 to 90 C. It takes a 100 ohm differential source and a 100 uA
bias current, and drives a mixer modelled as 600 ohm in parallel with 100 fF differential. It has a
high-gain mode (HG, `hg` high) and a high-linearity mode (LG, `hg` low), and a 3-bit trim (`t2 t1 t0`) of
its noise-cancelling balance.

Each half of the pseudo-differential pair is a noise-cancelling LNA after Bruccoleri, Klumperink and Nauta
("Wide-band CMOS low-noise amplifier exploiting thermal noise canceling", IEEE JSSC, 2004), with the
cascoded input stage and follower feedback of "Wideband Inductor-less LNA with Resistive Feedback and Noise
Cancelation" (MSc thesis, Chalmers University of Technology, 2010, chapter 5). The channel noise of the input
device M1 reaches the input and its drain x with the same sign, while the signal reaches them with opposite
signs. The feed-forward device M4 senses the input, the follower M5 senses x, and their currents are summed
at the output, where M1's noise cancels when gm4 / gm5 = (2 + b A) / b.

```
 vdd ──┬──────────────────────┬───────────────────────┬──────────────────────────┐
      R_L                    C_3──M3 (follower)      C_A──M5 (follower)        injector units
       │                      │    │                  │    s5 ──C_c──┐         (servo-driven)
       x ─────────────────────┴────┼──────────────────┘    │         │              │
       │                          R_F (LG short)          sink       ▼              ▼
      M2 (29 units:                │                                 out ◄──────────┘
       │  6 kept, 23 steered)     C_F ──► in                          │
      d1 ◄── bleed (PMOS)                                            M4CA, M4CB (9 + 20 units)
       │                                                              │
  in ─M1                                                 in ── C_G ──M4A, M4B (9 + 20 units, trimmed mirror)
       │                                                              │
      vss                            servo: out/2 against vdd/4 ──► injector gates
```

| block | file | contents |
|---|---|---|
| lna_in | cells/lna_in.sp | M1, cascode M2 as 6 kept and 23 steered units with their LG dump load, rppd load R_L, PMOS bleed into the cascode's source |
| lna_fb | cells/lna_fb.sp | C_3 and follower M3 with its sinks (a second one in LG), R_F with its LG short and a lead capacitor across its upper part, C_F, rhigh bias of the input |
| lna_ff | cells/lna_ff.sp | C_G in two parts, M4 as the stacks M4A and M4B switched at their gates with cascodes M4CA and M4CB, the LG shunt on the input, the output level servo with a level shift between its output and the injector gates, the injector units with their degeneration and LG switch |
| lna_add | cells/lna_add.sp | C_A, follower M5 with its own degenerated sink, C_c from its source to out |
| lna_trim | cells/lna_trim.sp | reference diode, PMOS lines, diode replicas of M1 and M4 with the 3-bit trim in M4's, cascode and bleed gate lines, the mode lines (M4B's gate line among them), the output level divider, the degenerated gate line of the adder sink, the `hg` inverter |
| lna_half, lna | cells/lna_half.sp, cells/lna.sp | one half from the five blocks, and the pair, which joins each half's feedback return `fb` to its input and its servo input `sense` to its output |

In LG the 23 steered units of the input cascode pass their current to a dump load, so the x path carries
6/29 of its HG signal. The feed-forward device is two stacks switched at their gates, M4A with 9 units and
M4B with 20. In LG the gate lines of M4B and of its cascode M4CB are clamped to vss and the matching injector
units are turned off, so the feed-forward path carries 9/29 of its HG signal. M4B's part of C_G then
terminates the input in series with an 82 ohm resistor and a switch to vss. The step is set by the unit
counts, and on the extracted pair it lies between 9.3 and 10.7 dB over the corners of CI and every pair of
codes.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| inp, inn | input | 100 ohm differential RF input, DC-biased inside; the source must be floating or AC-coupled |
| outp, outn | output | to the mixer, DC near half of vdd (0.60 V at 1.2 V) |
| ibias | input | 100 uA into the pin |
| hg | input, static | 1 for high gain, 0 for high linearity |
| t2 t1 t0 | input, static | trim code, 0 to 7, mid-code 4 |

Mode and trim are static pins decoded by one inverter, so the IP has no logic, no RTL and no logic fault.

## Results

doc/datasheet.rst gives every row at mid-code and trimmed, at each corner and in the mismatch samples,
with the figures for integration and the trim procedure. Its tables come from `signoff run
signoff/lna.toml` in `make test` of `.ci/run` on a clean clone at ab7baa7, on the extracted pair (Magic's
extraction reduced as in doc/layout.rst, which the agreement bench holds within 0.05 dB of Magic's own
netlist) with 150 fF of pad on each input. The worst figures of that run over tt, ss_cold, ss_hot and
ff_cold are below.

| row | limit | worst | met |
|---|---|---|---|
| gain_hg: HG gain, pins to mixer load, least over 0.8 to 2.5 GHz and every code | at least 14 dB | 11.95 dB at ss_hot (13.06 dB at tt, 13.47 dB at ss_cold, 14.08 dB at ff_cold) | no, out of reach at ss_hot; met at ff_cold |
| gain_step, and in 10 mismatch samples | 8.5 to 11.5 dB | 9.29 to 10.70 dB, samples 9.26 to 10.61 dB | yes |
| s11_hg, s11_lg: input reflection into the mixer load | at most -9 dB | -9.79 dB at ss_hot, -9.85 dB at ff_cold | yes |
| nf_hg: HG noise figure, trimmed, worst over the band, and in the samples | at most 4.0 dB | 3.65 dB at ss_hot (3.14 dB at tt), samples 3.11 to 3.20 dB; 3.96 dB at the crossing ss_hot_bcs (doc/crossings.rst) | yes |
| iip3_lg: LG IIP3 at codes 0, 4, 7 | at least -8 dBm | 7.77 dBm at ss_cold | yes |
| k_hg, k_lg | above 1 | 3.11, 4.44 | yes |
| power_hg (tt) | at most 30 mW | 29.18 mW at code 7 | yes |
| model_hg, model_lg: model against transistors at 1.5 GHz | at most 0.5 dB | 0.06 dB, 0.09 dB | yes |
| main_tt, main: tone gain after the supply ramp | at least 14 dB | 15.06 dB at ss_hot | yes |
| fb_stability, servo_stability | at least 45 deg | 60.7 deg, 51.1 deg | yes |
| headroom (own row) | at least 50 mV | 52.3 mV at ss_hot | yes |
| netlist agreement rows (own rows), tt and ss_hot | at most 0.05 dB | 0.013 dB (HG S11 at ss_hot) | yes |
| trim_centre, trim_centre_mismatch | code 1 to 6 | 7 at every corner and sample | no, out of reach |
| trim_loss rows (own rows), both modes, corners and samples | at most 0.1 dB | 0 | yes |

The rows that are missed stand in `signoff/pending` with their attempts in doc/failures.rst, and the records
of the rows out of reach in doc/records. The drawn pair and half pass DRC and LVS in `signoff/lna_pair.toml`,
and the three planted faults are caught. The crossings outside CI are recorded in doc/crossings.rst, and the
model's sweeps in doc/sweeps.rst. The whole of `.ci/run` on a clean clone at ea24c63 took 15 minutes on this
machine.

## Use

These commands serve the design:

| command | what it does |
|---|---|
| `make results` | runs every bench at tt and prints each bench's figures |
| `make touchstone` | runs the sp bench at tt on the extracted pair and writes, for each mode at mid-code, the single-ended four-port (50 ohm, ports inp, inn, outp, outn) and the differential two-port (100 ohm, outputs unloaded) as Touchstone files into `build/touchstone` |
| `make plots` | runs the ac, noise and sp benches on the extracted pair at tt, ss_cold, ss_hot and ff_cold, redraws doc/lna_layout.png, and writes the datasheet's plots into `doc/` (gain, HG noise figure at mid-code and trimmed, S11 into the mixer load, and the model's IIP3 sweeps from `build/sweeps`, which `make sweeps` writes). It fails when those files are missing |
| `make sweeps` | runs the model bench on the extracted pair at the four corners of CI, then the Verilog-A model at each corner's fitted parameters over the band (flatness, two-tone intercept for tone pairs from 0.8 to 2.5 GHz, input levels from -40 to +16 dBm), writes the tables into `build/sweeps` and records the results in doc/sweeps.rst |
| `make datasheet` | writes doc/datasheet.rst from the last `make test` (its `signoff run` in `build/signoff/lna`) and from `make sweeps`; `DATASHEET_RUN` names the run |
| `make model` | compiles model/lna.va with OpenVAF into `build/model`, with a start-up file that lets ngspice load it |
| `make test` | runs the pytest tests of the measurement code, draws and extracts the pair, then runs `signoff run` on every configuration in `signoff/`: `signoff/lna.toml` (every row on every corner, on the extracted pair) and `signoff/lna_pair.toml` (DRC, LVS and extraction of the drawn pair and half) |

Each first runs `make setup`, which creates `build/venv` with the Python packages pinned in `requirements.txt`
and is redone when that file changes. `make test` is what CI runs (`.ci/run`, which installs the system
packages that it needs). It needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT` and the `signoff` sign-off tool, which
judges every row of the specification over the corners and mismatch samples. The last line that `signoff`
prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

The IIP3 rows read the bench `iip3`, which runs codes 0, 4 and 7 one after the other in a single run. Each
transient keeps exactly one 50 ns period, the common period of the tones and of their third-order products,
after 20 ns of settling.

The production tester trims each mode on its own with `python3 -m lna_measure.trim`. For every code it
takes the gain from the source EMF by a least-squares sine fit over whole periods of a 1.5 GHz tone after
settling, and the output noise density at 1.5 GHz with the input terminated in 100 ohm. The noise figure
estimate is that density over 4 k T0 R_s |gain|^2 (T0 = 290 K, R_s = 100 ohm), and the code of the lowest
estimate is chosen. The bench `trim` runs this procedure on the extracted pair with a tone of 8.944 mV EMF
(-40 dBm available), 1 ns of settling and three fitted periods. The noise comes from .noise, because
ngspice's devices are silent in a transient. Each mode is one ngspice run over the eight codes, which keeps
a mismatch sample's draw. The bench prints the chosen code, its noise figure worst over 0.8 to 2.5 GHz and
the trim loss against the best of the eight codes, which the project's own rows `trim_loss_hg`,
`trim_loss_lg` and their mismatch rows hold to at most 0.1 dB. In `signoff sim signoff/lna.toml trim` on the
extracted pair, at the four corners of CI and in 10 fixed-seed samples at tt, it chooses code 7 in both
modes, which is also the best code, so the loss is 0. Its estimate lies within 0.002 dB of the .noise
figure at 1.5 GHz.

`make layout` draws the pair into build/layout (it needs Magic and `$PYTHON_EXE` with the klayout module),
`make extracted` writes the extracted netlists of the pair and the half that the rows run on, `make
layout-png` redraws doc/lna_layout.png, and `make layout-caps` prints the extracted capacitance of the signal
nets (doc/layout.rst).

`make crossings` runs the short benches (ac, sp, noise, op and loop) and their rows at the crossings that the
locked corners leave out, from `crossings/lna_crossings.toml`, and prints each bench's table. CI does not run it.

| corner | process | supply | temperature | passives (res, cap, hbt) |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.14 V | -30 C | bcs |
| ff_hot_low | ff | 1.14 V | 90 C | typical |
| ss_hot_bcs | ss | 1.14 V | 90 C | bcs |
| ff_cold_wcs | ff | 1.26 V | -30 C | wcs |
| ff_hot_low_bcs | ff | 1.14 V | 90 C | bcs |
| ff_hot_high_bcs | ff | 1.26 V | 90 C | bcs |

The measurement code in `lna_measure/` (S-parameter conversion with the mixer termination, Rollett K, noise
figure, two-tone IIP3) uses numpy, scipy and scikit-rf, and the plots use matplotlib. All of them are served
at the pinned versions.

## Documents

| file | contents |
|---|---|
| doc/design_review.rst | the findings on the plan and on the built circuit, their fixes and the runs that cover them |
| doc/failures.rst | design failures met on the way, with cause and fix |
| doc/crossings.rst | the short benches at the crossings that CI leaves out |
| doc/layout.rst | the drawn pair, its sign-off and its extracted capacitance |
| doc/datasheet.rst | pins, conditions, every row at mid-code and trimmed at each corner and in the mismatch samples, figures for integration, the trim procedure, the plots and the figure of merit (generated by `make datasheet`) |
| doc/sweeps.rst | the Verilog-A model's flatness, IIP3 and compression sweeps at each corner, against the transistors where CI has both (generated by `make sweeps`) |
