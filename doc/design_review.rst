Design review
=============

The plan was reviewed before design work by reviewers given only the requirements and the plan, and a second
set of cases was worked through the plan later. The first built circuit was then reviewed against its corners
(R10 to R17), its revision got a fresh review of its plan (V1 to V5), and the circuit as revised got another
(W findings). The drawn pair got a review of its own (X1 to X5, and X6 from the crossings), and the split of the feed-forward
device a fresh review of its plan (Y1 to Y7), each with the run that covers it. Each finding names the bench, row or test that covers it and its result on the schematic in the
full run of `signoff run signoff/lna.toml` at dde3c67, at tt unless a corner is named; a figure said to be
on the extracted pair comes from the run whose table the README gives. No limit
was eased.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by, result at tt
   * - R1
     - LG, 2.5 GHz. The match was computed without 1/gm3, so Z_in came out at 70 ohm in HG and 93 ohm in LG.
     - serious
     - R_F = R_s (1 + b A) - 1/(gm3 + gmb3) in each mode, with A near 3 and a second M3 sink in LG, and only
       part of R_F switched. C_F is 10 pF.
     - rows s11_hg and s11_lg, and zin_hg_ohm and zin_lg_ohm of the sp bench: -13.6 dB, -10.4 dB, 47.8 and
       41.3 ohm; the worst corner is ss_hot, -10.5 and -9.5 dB
   * - R2
     - HG, ss_hot, 2.5 GHz. C_G was sized without M4's Miller capacitance, so M4's gate saw 0.78 of the input.
     - serious
     - M4 is cascoded and C_G is 10.8 pF, so the gate sees 0.93 of the input.
     - rows gain_hg and main (ac and tran benches): 13.7 dB and 15.8 dB; at ss_hot, the failing case,
       gain_hg is 12.7 dB and main 15.2 dB; gain_hg is still missed and listed (R10)
   * - R3
     - HG, 2.5 GHz. gm4 of 75 mS made the input capacitance 0.84 pF or more.
     - serious
     - M4 is 320 um at 6.4 mA with a cascode, and the input capacitance is printed per mode.
     - cin_hg_ff and cin_lg_ff of the sp bench at 1.5 GHz: 141 to 169 fF in HG and about 800 fF in LG,
       with the 150 fF pad, because the sp ports sit on the pad nets (the feedback loop cancels more of it
       in HG); rows s11_hg and s11_lg
   * - R4
     - HG, ss_hot, band edges. The noise budget left out the injector, M3's sink and the bias resistors.
     - serious
     - rhigh bias resistors of 40 kohm and more, rppd-degenerated injector fingers, spare current to M4.
     - the noise bench prints each device's share at 1.5 GHz: the source 52 %, M4 16 %, the upper part of R_F
       5 %, the switched injector units and their resistor 8.6 % (both halves); row nf_hg: 3.00 dB, and 3.32 dB
       at ss_hot, the failing case
   * - R5
     - Both modes, ss_cold. M3 and M5 DC-coupled to x put their sinks and M4 in triode.
     - fatal
     - M3 and M5 are coupled to x by C_3 and C_A and biased from replicas.
     - row headroom of the project's own (op bench, least V_DS - V_DSsat of every device that carries signal
       or bias current, both modes, codes 4 and 7): 63 mV, and 78 mV at ss_cold, the failing case
   * - R6
     - LG, ss_cold. The R_L switch conducted in HG, the R_O switch had no drive and the R_F switch sat at the
       input's DC.
     - fatal
     - R_F's NMOS switch sits at M3's source (0.4 V). The R_L and R_O switches of the first circuit were
       replaced by current steering in both cascodes (R11), which switches bias lines only.
     - rows gain_step, s11_lg and iip3_lg: 9.2 to 10.7 dB over every pair of codes, -10.4 dB, 6.0 dBm; at
       ss_cold, the failing case, 9.6 to 11.0 dB, -11.1 dB and 4.9 dBm
   * - R7
     - HG, 10 mismatch samples. I5 was a small difference of two large mirrored currents.
     - fatal
     - A servo holds out at its reference. In the revision M5 has a sink of its own, so I5 is a mirrored
       current, and the servo drives the injector (R14).
     - I5 of each half from the op bench: 0.62 mA in both; row servo_stability: 74 degrees; row
       nf_hg_mismatch: 3.05 dB in the worst of 10 samples
   * - R8
     - sp bench. ngspice ports are part of the DC circuit and pulled the inputs to ground.
     - fatal
     - Every port is coupled through 1 uF in the bench.
     - inp_dc_v of the sp bench equals that of the ac bench: 0.565 V in both
   * - R9
     - sp bench, HG, 2.5 GHz. S11 with 50 ohm output ports passed a part that fails with the mixer load.
     - serious
     - The outputs are terminated in the mixer model in Python before S11 is taken. K is taken on the bare
       amplifier.
     - test_loaded_s11_and_k_match_nodal_analysis and test_known_answer_catches_faults in
       tests/test_sparams.py: pass

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by, result at tt
   * - C1
     - The trim procedure picks a code per mode, so a part that passes the gain step at mid-code can run with
       HG near code 0 and LG near code 7, where the step is smaller, and IIP3 is only known at mid-code.
     - serious
     - The ac bench bounds the least HG gain over every code and the gain step over every pair of codes (the
       highest HG code against the lowest LG code and the reverse). The sp and iip3 benches run codes 0, 4
       and 7 in each mode and each row takes the worst of the three.
     - row gain_step: 9.2 to 10.7 dB and row gain_hg: 13.7 dB over every code; rows s11_hg, s11_lg,
       k_hg, k_lg and iip3_lg over codes 0, 4 and 7: -13.6 dB, -10.4 dB, 2.84, 10.6 and 6.0 dBm
   * - C2
     - The drawn pair is never checked. A missing strap across the mirror axis (R_O, ibias) passes every row
       because the benches join the halves by name.
     - serious
     - The pair is drawn by mirroring the half, and it gets a configuration of kind analog of its own with
       DRC, LVS and extraction, on whose extracted netlist the binding rows are to run.
     - signoff/lna_pair.toml: DRC clean, LVS match; the planted fault ibias_strap_missing (the ibias strap
       across the axis left out) fails LVS; the binding rows are not on the extracted pair yet (layout,
       listed)

Review of the first built circuit
---------------------------------

The circuit of the first landing was read as netlists and benches, and its sign-off run was repeated. Each
fault has its failing case in that circuit; the fix column gives what the revision did.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - R10
     - HG, ss_hot, 2.5 GHz: gain 13.0 dB. out carried 660 fF behind 15.5 mS, x 260 fF behind 205 ohm, and the
       currents fell at ss_hot (I4 -19 %, I5 -27 %).
     - fatal
     - R_O, its switches and the servo's gate taken off out, the bleed moved off x into the cascode's source,
       the injector current set by the servo, A raised from 5.9 to 7.3. A constant-gm cell was simulated
       and dropped (doc/failures.rst). The headroom fixes of R14 widened M4C and the injector again.
     - row gain_hg: 13.7 dB at tt, 12.7 dB at ss_hot, still missed and listed with seven attempts
   * - R11
     - LG, ss_cold and ff_cold: step 7.6 and 12.5 dB, set by the R_O switches' gate drive at out's level.
     - fatal
     - Current steering in both cascodes: 6 of 29 units kept, 23 passed to dump loads in LG, the matching
       injector units switched off. Only bias lines are switched.
     - row gain_step: 9.0 to 11.0 dB over every corner and pair of codes; own row gain_step_mismatch:
       9.1 to 10.9 dB in 10 samples
   * - R12
     - HG, ss_hot: S11 -8.8 dB, Z_in 58 ohm; C_F's bottom plate on in.
     - serious
     - Every MIM's top plate on in, x or out, the capacitors as repeated 30 x 30 um units, M4 narrowed from
       400 to 320 um, R_F retuned for A = 7.3.
     - rows s11_hg and s11_lg: -10.5 and -9.5 dB at ss_hot on the schematic, -7.6 and -7.3 dB on the
       extracted pair (open, doc/failures.rst, "Input match on the extracted pair")
   * - R13
     - HG, tt: NF moved 0.07 dB over the codes and the best code was 7.
     - serious
     - The trim now sets M4's current directly (22 base and 1, 2, 4 code quarter-units of its replica), so a
       code moves I4 from 0.85 to 1.12 of its code-4 value, I5 was raised from 0.42 to 0.62 mA toward the
       balance, and the noise bench prints NF per code.
     - own rows trim_centre and trim_centre_mismatch: the best code is still 7, because M4's own noise
       outweighs the balance inside the range; missed and listed with the analysis
   * - R14
     - ss_cold: I5 0.41 mA against 0.70 mA; the servo tail and the vcas feed in triode; vo set by I times rppd.
     - serious
     - M5's source keeps its own level and sink (I5 0.58 to 0.65 mA over the corners); out's reference is
       half the supply, the injector's headroom; the cascode gate feeds come from a deep weak-inversion line;
       the op bench lists every device that carries signal or bias current, in both modes at codes 4 and 7.
     - row headroom: 52 mV at ss_hot, 55 mV at ff_cold, 63 mV at tt
   * - R15
     - Layout: C_G and C_F larger than the kit's 5625 um2 per MIM and Magic's 30 um clamp.
     - fatal (at drawing)
     - Every capacitor over 30 x 30 um is a set of repeated 30 x 30 um instances in the schematic and in the
       layout.
     - signoff/lna_pair.toml: DRC clean, LVS match
   * - R16
     - The loop bench rebuilt the half by hand; op and power read @-device probes.
     - serious
     - The feedback return `fb` and the servo input `sense` are pins of lna_half, joined in lna, and the loop
       bench instantiates lna_half, drawn and extracted, with its probes in those breaks. The extracted
       devices are merged by finger and named after the schematic's (layout/merge_fingers.py), so the op
       bench reads them on the extracted pair; power reads the supply only.
     - rows fb_stability and servo_stability on the extracted half: 53.1 and 64.9 deg worst; headroom and
       power_hg on the extracted pair
   * - R17
     - CI: the two-tone bench ran 6 transients of 120 ns per corner.
     - serious
     - Each transient keeps one coherent 50 ns window after 20 ns of settling (0.05 dB from a 110 ns settle).
       The codes stay in one bench, because a locked row reads one bench.
     - row iip3_lg: 4.9 dBm worst (ss_cold); the CI time of the full run

Review of the revised plan
--------------------------

A reviewer given only the specification and the revised plan (current steering, servo on the injector, a
constant-gm cell, cascoded replicas) worked these cases through it with single-device simulations.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - V1
     - HG, ss_hot: a 50 um injector gives at most 4.7 mA with its gate at 0.1 V, against 5.2 to 6.2 mA needed.
     - fatal
     - The injector is 304 um with 22 ohm of degeneration, split like the cascode.
     - row headroom at code 7 and the loop bench's check of the servo inputs (within 10 mV at every corner)
   * - V2
     - HG, ss_hot: input capacitance 1.26 pF before feedback, not 0.8 pF, so S11 had no margin.
     - serious
     - M4 narrowed to 320 um, R_F retuned.
     - rows s11_hg and s11_lg: -10.5 and -9.5 dB at ss_hot
   * - V3
     - LG, ss_hot: gm3 does not double with its current, so Z_in in LG was 57 to 63 ohm.
     - serious
     - The second sink carries 1 mA and the LG part of R_F is 22 ohm.
     - row s11_lg: zin_lg_ohm 41.3 ohm at tt
   * - V4
     - The constant-gm cell does not hold the match or the cancelling ratio, because both follow rppd against
       the fixed source.
     - minor
     - The constant-gm cell was dropped (doc/failures.rst).
     - rows s11_hg, s11_lg and nf_hg at every corner
   * - V5
     - LG, tt: x rises from 0.84 to 1.06 V and the bleed on x runs in triode.
     - minor
     - The bleed feeds the cascode's source instead.
     - row headroom in LG: 50 mV or more at every corner

Review of the revised circuit
-----------------------------

A second reviewer, given only the specification and a description of the circuit as revised, worked these
cases through a reduced half-circuit of its own with the kit's devices. Its absolute figures sit within about
0.9 dB of the full schematic, so its cases were checked again on the full schematic before each fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - W1
     - HG, ss_hot and the hot crossings, 2.5 GHz: the gain falls 0.85 to 1.14 dB from tt, below 14 dB.
     - fatal
     - None found within the power row and headroom at 1.14 V (doc/records/gain_band_edge_second_series.rst).
     - row gain_hg: 12.7 dB at ss_hot, missed and listed
   * - W2
     - Both modes, every corner: in the reduced half-circuit, 4 of 20 kept units gave a step of 12.3 to
       12.9 dB.
     - fatal
     - Not reproduced on the full schematic, whose LG keeps more gain through the conductances that the
       switched units leave; the split was set on the full schematic to 6 of 29 units.
     - rows gain_step and gain_step_mismatch: 9.0 to 11.0 dB over the corners, codes and samples
   * - W3
     - A source with a DC path to ground pulls `in` to 0.6 mV, because the input is biased through 40 kohm.
     - serious
     - The benches drive from a floating source or through DC blocks, and the pin table states that the
       source must be floating or AC-coupled.
     - inp_dc_v of the ac and sp benches: 0.565 V in both
   * - W4
     - HG, every corner: NF moves at most 0.11 dB over the codes, the best code is 7, and the residual of a
       current injected at d1 is least near 0.65 of the code-4 current, below code 0.
     - serious
     - I5 raised from 0.42 to 0.62 mA toward the balance, which lowered NF by 0.3 dB; the best code is
       still 7.
     - rows trim_centre and trim_centre_mismatch: missed and listed
   * - W5
     - HG, ss 90 C bcs crossing: NF 4.17 dB in the reduced half-circuit.
     - serious
     - The same I5 change.
     - doc/crossings.rst: 3.74 dB at ss_hot_bcs
   * - W6
     - The cascode drains follow bench current times rppd, so M4 keeps 19 to 41 mV at ff_cold, code 7 and
       at ss 90 C bcs.
     - minor
     - d4 comes from a denser diode with a smaller rppd drop, and the op bench holds codes 4 and 7.
     - row headroom: 52 mV worst (ss_hot); doc/crossings.rst
   * - W7
     - LG, ss corners, code 7: the M4C dump node sags to 0.41 V, so the kept units carry 24 % instead of 20 %.
     - minor
     - The dump load was lowered from about 100 to 90 ohm.
     - row headroom in LG at code 7 (M4CD 51 mV at ss_hot) and row gain_step

Review of the drawn pair
------------------------

The drawn pair was read as netlists, benches and logs, its sign-off run was repeated on a clean clone, and
single benches were run on the merged extracted netlist and on Magic's own per-finger netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - X1
     - ss_hot, every code: the merged netlist read better than Magic's own (S11 HG -7.54 against -7.14 dB,
       least HG gain 11.55 against 11.35 dB), because its devices took ng=N with the kit's pre-layout
       parameters, and the kit's overlap, charge length and fringe follow both.
     - serious
     - The fingers are merged as m copies of Magic's own finger device (ng=1, pre_layout=0).
     - rows netlist_gain_hg, netlist_s11_hg, netlist_s11_lg and netlist_nf_hg (agreement bench, at most
       0.05 dB at tt and ss_hot): at most 0.0006, 0.0125, 0.0091 and 0.0011 dB in the last full run of signoff/lna.toml
   * - X2
     - LG, tt, code 4, one 2.1 GHz tone: -0.96 dB of gain at -6 dBm and out's mean 0.18 V low, because M4's
       rectified current has no common-mode path at out. The datasheet's LG P1dB of -2.9 dBm is the model's
       cubic.
     - serious
     - Open: input P1dB from transistor transients in both modes, and a common-mode path at out if one costs
       no row.
     - not yet covered, listed in signoff/pending under compression
   * - X3
     - ss_cold with the mismatch libraries, HG code 7 against LG code 0: step 11.500 dB in one seed against
       11.5 dB, nominal 11.36 dB.
     - serious
     - Open: the step is to be centred and held by a mismatch row at ss_cold as well as tt.
     - row gain_step_mismatch at tt; listed in signoff/pending under step_centre
   * - X4
     - The pending text of s11_lg gave about 1.1 pF per side, and an earlier finding said that the printed
       input capacitance excludes the pad, but the sp ports sit on the pad nets, so it includes it.
     - minor
     - Corrected: R3 says that the printed capacitance includes the pad, and the s11_lg row is met, so its
       pending text is gone.
     - reading
   * - X5
     - HG, ss_hot: gain_hg is bounded near 14.0 dB at 2.5 GHz inside 30 mW with the five blocks (out 843 fF
       against 13.9 mS, x 197 fF against 3.24 mS on the merged netlist).
     - fatal
     - None within the specification's power row; the row is out of reach and stays printed with its best
       figure (doc/records/gain_band_edge_bound.rst).
     - row gain_hg: 11.89 dB at ss_hot, missed and listed as out of reach
   * - X6
     - HG, ff, 90 C, bcs passives: trimmed NF 4.06 dB at 1.14 V, 4.11 dB at ss_hot_bcs.
     - minor
     - Injector degeneration 44 % longer, servo output level-shifted, adder sink degenerated.
     - make crossings: 3.88 and 3.96 dB

Review of the two-stack feed-forward
------------------------------------

A reviewer given only the specification and the revised plan (M4 and its cascode as stacks of 9 and 20
units switched at their gates, an LG shunt from M4B's gate, the injector split as M4, M5 at 40 um and RF1
at 1.8 um, tighter wiring of x, g3, g5 and in) worked these cases by hand and with small decks on the kit's
devices.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by, result
   * - Y1
     - HG, every corner: the plan's own figures give 12.8 dB at tt and 11.8 dB at ss_hot, because out and x
       still have their poles near 2.6 GHz at ss_hot, and 12 fF off x moves x's pole by only 0.17 GHz.
     - fatal
     - None within this revision; the row stays unmet at every corner with its best figure.
     - row gain_hg: 12.91 dB at tt, 13.34 dB at ss_cold, 11.89 dB at ss_hot and 13.85 dB at ff_cold, missed and listed
   * - Y2
     - LG, two tones at 2.10 and 2.18 GHz: with M4CB's gate on vcas4 in LG, d4b floats and M4CB links it to
       out through a near-threshold channel, which rectifies out's swing and costs up to 13 dB of the
       feed-forward branch's IIP3.
     - serious
     - M4CB takes the switched line vcas4h, clamped to vss in LG.
     - row iip3_lg at every corner: 9.39 to 9.67 dBm at tt over codes 0, 4 and 7, and 7.40 dBm at ss_cold, the worst corner
   * - Y3
     - HG, ss_hot: S11 HG -8.28 dB without the wiring targets, -9.68 dB with them, so the row passes only if
       about half of each target is drawn.
     - serious
     - The wiring is drawn and extracted before the rows are judged, and the crossings are run.
     - row s11_hg on the extracted pair: drawn and judged on the reduced netlist, -9.24 dB at ss_hot with the tighter wiring, and -9.65 dB with 150 fF across RF1, which wins back what the split lost (doc/failures.rst, "Input match on the extracted pair"). The crossings are not yet run on it and are listed
   * - Y4
     - ss_cold, code 7: injector fingers at 0.7 of their width need vinj at 0.16 V, and a 3 sigma sample of
       M4's replica needs 0.10 V, where the servo's output device leaves saturation.
     - serious
     - The injector keeps its finger width and degeneration and is only resplit 18 to 40 fingers. Halving
       the degeneration instead raised HG NF by 0.2 dB at ss_hot.
     - row headroom, 52.3 mV worst (ss_hot), and row servo_stability, 51.0 deg worst (ff_cold)
   * - Y5
     - ss_cold, code 7: the narrower injector's V_DSsat leaves out 162 mV of upward swing.
     - minor
     - The same as Y4.
     - row headroom, as Y4
   * - Y6
     - tt: M5 at 40 um and RF1 at 1.8 um raise NF by 0.30 dB, over the 3.0 dB stretch row.
     - minor
     - Kept for the match, and the stretch row is printed as missed.
     - rows nf_hg and nf_hg_stretch: nf_hg 3.79 dB at ss_hot, met, and nf_hg_stretch 3.31 dB at tt, missed
   * - Y7
     - LG to HG mode change: g4b charges through RGB with about 0.4 us while JB's gate follows vinj at once,
       so up to 4.5 mA of unsunk current drives out to the rail for 1 to 2 us.
     - minor
     - None, because mode is a static pin and the servo recovers.
     - not covered; mode changes are not run in CI
