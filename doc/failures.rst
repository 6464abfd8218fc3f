Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic at tt unless stated.
Those of earlier versions come from single runs of the benches (`signoff sim`) on the schematic of that
version, and those of the current design from the full run whose table the README gives. The entries up to
"Band-edge gain" belong to the first circuit; the later ones to its revision for the corners.

Feed-forward device in triode
-----------------------------

The first cut set out's DC to 0.31 V so that the low-gain output switch would have gate drive. M4 then sat at
V_DS = 0.14 V against a V_DSsat of 0.19 V, and its cascode fared no better, so the gain at 1.5 GHz was 7 dB from
the source. The kit's V_DSsat is about 0.19 V for both devices at their current density, so out needs about
0.5 V. The reference vo was raised to 0.52 V, and the R_O switches were moved between the two halves (see below)
so that they keep enough drive at that level.

Output and x nodes too slow
---------------------------

With out at 0.5 V the gain was 16 dB at 0.8 GHz but fell 3 to 4 dB by 2.5 GHz. The output node carried about
0.6 pF (cascode drain, injector drains, output switches, mixer) and x about 0.27 pF. The injector fingers were
shortened to the minimum length, the R_O switches were split into one switch per half placed across both
halves' resistor ends (two switches in parallel instead of two in series, so a quarter of the capacitance for
the same resistance), and M2 and M3 were narrowed. The band-edge gain rose from 11.2 to 13.8 dB, still short of
the 14 dB limit. The attempts on this row are listed under "Band-edge gain".

Noise-cancelling balance off the trim range
-------------------------------------------

With I5 at 0.34 mA the noise figure rose with every code, so the best code was 0 and the trim could not reach
the balance. gm4 / gm5 was 11.5 against a balance near 9. The adder replica current was raised from 7.5 to
27 uA, which sets I5 to 0.69 mA, and the figure fell from 2.89 to 2.6 dB with the curve nearly flat across the
codes.

Bias lines short of headroom
----------------------------

The first PMOS reference unit (4 um by 0.5 um at 50 uA) had a V_DSsat of 0.33 V, so the feeds of the replicas
ran in triode and vo came out at 0.39 V instead of 0.5 V. The unit was widened to 8 um. The servo's tail source
is still 39 mV inside triode at tt, which only lowers its tail current.

Negative input resistance below 10 MHz
--------------------------------------

The sp bench found the magnitude of S11 above 1 from 0.3 to 8 MHz in both modes, and K of -2.2 at 10 MHz in LG at ff_cold.
The follower's gate coupling (C_3 with 50 kohm, corner near 1.6 MHz) lay above the corner of C_F with R_F
and the source. Between the two, the loop gain rises with frequency while C_F still dominates the feedback
impedance, and the input conductance comes out negative. The gate resistor was raised to 250 kohm, which puts
the corner near 0.3 MHz. K is now above 6 from 10 MHz at every corner.

Feedback sinks in triode in LG
------------------------------

In LG M3 carried 2.5 mA, its source fell, and both sinks were up to 46 mV inside triode at ss_hot. The second
sink was cut from 1.5 to 0.5 mA, which the match in LG allows (Z_in 45 ohm at ss_hot), and M3's gate was
moved from 0.15 to 0.1 V below vdd. The least headroom is now set by M4 and its cascode, 52 mV at ss_hot,
after the drain of M4 was moved 15 mV down.

Trim switch noise
-----------------

The noise figure stepped up from code 3 to code 4 although the supply current rose evenly. The 1 um pass
switch of the largest injector finger put its channel noise on that finger's gate, 0.66 % of the output noise
at 0.8 GHz. A 0.5 pF capacitor on each finger gate filters it. The figure now falls evenly with the code.

Bias settling after the supply ramp
-----------------------------------

The plan allows 2 us from the start of the supply ramp. The injector gate capacitors go to vdd, so vinj
rises with the supply, the injector starts off, out falls to 0 V and the servo output so sits at its lower
rail. vinj then discharges through the 1.2 Mohm filter at about 0.3 uA, and the loop only closes 12 us into
the ramp at tt. The input bias (RB, 36 kohm with C_F and C_G on in), the gate bias of M4 (RG with C_G) and
the follower gates (RG3B, RG5) settle in 7 to 12 us and ring with a period near 10 us, and the servo follows
I4 through g4. The tran bench therefore starts its tone at 40 us.

The figures below are from the extracted pair. The scratch rows are single runs of a copy of the tran
bench's deck without the tone (HG, code 4) on the merged netlist with the change made in it. The kept row
is from `signoff sim signoff/lna.toml tran` after `make extracted`.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - settling to 1 mV (last node)
     - result
   * - 0
     - design before these attempts (tran bench)
     - 18.5 us tt (so), 28.9 us ss_cold (x)
     -
   * - 1
     - NMOS diodes (2 x 1 um) across the filter in both directions (scratch)
     - 14.8 us tt (so); vinj within 1 mV from 9.8 us
     - the servo closes by 2 us, the bias nodes still ring
   * - 2
     - attempt 1 and RG at a tenth, 9 kohm (scratch)
     - 12.7 us tt (x)
     - not adopted, g4 still follows in through C_G
   * - 3
     - attempt 1 and RB at a tenth, 3.6 kohm (scratch)
     - 9.1 us tt (so)
     - not adopted, NF at tt from 3.021 to 3.055 dB
   * - 4
     - attempts 2 and 3 together (scratch)
     - 5.3 us tt (so), inp 3.3 us, x 4.1 us, g3 4.7 us
     - not adopted, same NF cost
   * - 5
     - attempt 1 and RB at half, 18 kohm (tran bench on the redrawn pair)
     - 11.5 us tt, 18.6 us ss_cold
     - not adopted for its NF (+0.004 dB at tt); this run had the diodes' first drawing, where the servo
       margin fell to 54.7 deg at ff_cold (next section), and k_lg at ff_cold fell from 8.65 to 2.60, which
       was not traced further
   * - 6
     - the filter resistor removed, so drives vinj directly (loop bench, scratch)
     - not run
     - not adopted, the servo crosses at 15 MHz with 20 deg of margin at tt
   * - 7
     - attempt 1 and RG at half, 46 kohm (kept, tran bench)
     - 11.8 us tt, 19.7 us ss_cold, 13.9 us ss_hot, 11.1 us ff_cold
     - kept for the crossings (next section)

Attempt 6 shows why the resistor is there. The servo amplifier's own output resistance is about 130 kohm, so
with 7 pF alone its dominant pole moves from 12 kHz to 170 kHz while the DC loop gain stays at 43 dB.
Speeding up the slew with the diodes leaves the loop and its margins as they were, because the diodes carry
no current near balance (the servo margin on the kept design is 69.7 deg at tt and 66.8 deg at ff_cold).
The remaining time is set by the input and gate bias networks, which cannot be made faster without noise on
the input (attempts 3 to 5). This is open and listed.

Band-edge gain
--------------

Row gain_hg (at least 14 dB from 0.8 to 2.5 GHz) was missed on the schematic at tt by the first cuts. Four
attempts met it at tt and left it short at ss_hot, where gm4 falls with the bias currents. Their record is
doc/records/gain_band_edge_first_series.rst.

Constant-gm bias rejected
-------------------------

A beta-multiplier referenced to rppd (1:4, 8 kohm, L 0.5 um) was simulated against a fixed current into
the same M4 replica. Its reference gm moved from -19 % (ss_hot) to +21 % (ff_cold) of its tt value, and
M4's gm from -21 % (ss_cold) to +7 %, while a fixed current gave -7 % to +8 % for M4. The locked ss corners take wcs
resistors, so a gm that follows 1/R_rppd falls exactly where the gain is short. The bias stays a set of
ratios of the bench current. The current losses of the first circuit at ss_hot (I4 -19 %, I5 -27 %) came
mostly from the rppd-degenerated injector mirror, whose current is now set by the servo.

Gain step from the first steered split
--------------------------------------

With 6 of 19 cascode units kept in LG, the step was 7.9 dB instead of the 10 dB of the unit ratio, at every
corner within 0.4 dB. The units that are off in LG take their output conductance off x and out, and the
injector's conductance falls with its current, so LG keeps more gain than the ratio. At first the LG units
also drained to vdd and carried 25 % more than their share through DIBL, which the dump loads removed. The
ratio was set to 4 of 20 units, which gave 9.7 dB at mid-code. Raising I5 from 0.42 to 0.62 mA and M1's
diode replicas moved the step, and 6 of 29 units centre it between 9.0 and 11.0 dB over the corners, every
pair of codes and the mismatch samples at tt.

Bleed on x in LG
----------------

With the bleed on x, LG left R_L a fifth of its current, x rose to 1.01 V and the bleed ran 77 mV inside
triode, so x's conductance changed with the mode. The bleed now feeds the cascode's source d1. It takes 1.2
mA off M2 and R_L in both modes, so it needs no switch, puts no drain capacitance on x, and lowers M2's
gate bias, which its feed needed at ss_hot. Its noise enters at d1 and cancels like M1's.

Adder gate above the supply at ss_cold
--------------------------------------

With M5's source on out, its gate needed out + Vgs5, 1.10 to 1.13 V at ss_cold against 0.99 V that its
PMOS feed allows. M5 now has a sink of its own and its source s5 couples to out through 8 pF, so s5 sits at
0.41 to 0.62 V and M5's gate is held 60 mV below vdd.

Injector short of current at the slow corners
---------------------------------------------

The first injector (110 um) could not deliver I4 at ss_hot and ss_cold: its gate reached 0.04 V, the servo
railed and out fell to 0.37 V, with M4C 50 to 110 mV inside triode. The injector is now 304 um with 22 ohm
of degeneration, and out's reference is half the supply.

Injector gates floating at RF
-----------------------------

The switched injector units' gates first reached the servo's capacitor through a transmission gate only.
Their gate-drain capacitance then moved the gates with out, which made the injector a shunt load: the
gain fell by 2.8 dB and NF rose by 1.5 dB at tt. Each gate node now has its own capacitor to vdd, 4 pF on
the kept units and 2.7 pF on the switched ones.

Servo phase margin in common mode
---------------------------------

In common mode out sees no mixer resistor, so its impedance is high and C_c adds a pole near 2 MHz. With the
servo's gain raised to hold its offset, the common-mode phase margin fell to 44 deg at ff_cold. A 0.22 pF
capacitor across two thirds of the 1.2 Mohm filter resistor adds a zero near 1 MHz, which gives 71 to 80
deg over the corners.

Servo offset
------------

The servo's inputs sat up to 17 mV apart at tt, because its output must sit far from its mirror's diode
voltage to drive the injector and the first amplifier had a gain near 20. Longer input and load devices
(80 um x 2 um, 64 um x 4 um) and a 10 kohm sense divider bring the offset within 8 mV at every corner,
code and mode.

Cascode gate feeds at ss_hot
----------------------------

The cascode gates sit within 0.19 V of vdd at ss_hot, and the PMOS units of the bias line have a
V_DSsat of 0.19 V there, so the feeds of vcas and vcas4 ran 36 to 90 mV inside triode. They now come from
a line of their own in deep weak inversion (V_DSsat 0.14 V at ss_hot), M4C is wider and the cascode diodes
match their cascodes' density. The least margin of these feeds is 53 mV (ss_hot).

Headroom at code 7
------------------

The op bench first ran at code 4 only. At code 7, which the trim picks, M4 carries 14 % more current: its
replica's cascode fell to 34 mV at ff_cold and the servo's output device to 0 mV at ss_hot, because the
injector's gate reached 0.2 V. The bench now holds both modes at codes 4 and 7. The injector was widened
by 10 %, M4's replica cascode and M4C were widened, and the drop that sets d4 was trimmed, which, with the diode replicas that came later, gives
52 mV at ss_hot and 55 mV at ff_cold.

False operating point of the bias line
--------------------------------------

In one mismatch sample at ff_cold the ac bench found LG gains of -36 and -50 dB at codes 0 and 4 and normal
ones at the other codes. The dc solution held nb, the filtered gate line of the reference diode, at 10.7 V,
and a transient from it stayed there. The line's 100 kohm filter resistor was rhigh, whose model allowed
this solution far outside its voltage range. The three line filters are now rppd of 30 kohm, and the same
sample converges to the normal point.

Cascoded replicas at ff hot
---------------------------

M1 and M4 first mirrored from replicas cascoded like them, so each replica saw its device's drain voltage.
At ff, 90 C and 1.14 V the replica's gate (0.48 V for M1) no longer covered both replica devices, and the
replica cascodes kept -4 mV (M1) and 6 mV (M4) against the row's 50 mV. Over the four corners the cascoded replicas held
I1 within -9 % to +7 % and I4 within -9 % to +10 % of tt, and diode replicas within -11 % to +8 % and -11 %
to +11 %, so both now mirror from diodes with more units (6.5 for M1, 22 base quarter-units for M4).

Power at code 7
---------------

The first revision drew 30.02 mW at tt in HG at code 7. M3's sink was cut from 1.0 to 0.8 mA, I5 from 0.45
to 0.4 mA, and M4's replica from 1:40 to 1:80, which gave 29.3 mW. I5 was later raised to 0.6 mA for the
noise (below). With M4's diode replica the codes span 0.85 to 1.12 of the code-4 current, and the pair draws
28.6 mW at code 7.

Noise of the injector
---------------------

With 12 ohm of degeneration the injector and its resistor made 15 % of the output noise and NF rose from
2.70 dB (first circuit) to 3.41 dB. With 22 ohm (0.14 V) it made 12 % and NF was 3.30 dB. More
degeneration needs more gate drive than the servo has at ss_hot. Raising I5 from 0.42 to 0.62 mA brought
gm4/gm5 nearer the cancelling balance and NF to 3.00 dB (3.32 dB at ss_hot), with the injector at 9 %.

Band-edge gain, second series
-----------------------------

Attempts 5 to 8 on the revised circuit and a second scratch round did not meet row gain_hg. The out node
carries about 660 fF against about 15 mS on the schematic, and the widths of M4C and the injector are set by
headroom at 1.14 V, so any gain bought at out costs S11, power or headroom. Their record is
doc/records/gain_band_edge_second_series.rst.

Band-edge bound at ss_hot
-------------------------

Row gain_hg is out of reach at ss_hot (ss, 1.14 V, 90 C) inside the 30 mW row with the five blocks: out and
x both have their pole near 2.6 GHz on the drawn pair, and four edits of its merged netlist bound the least
HG gain near 14.0 dB at 2.5 GHz with no margin. The row stays printed as unmet with its best figure. The
record of the node budget and the four runs is doc/records/gain_band_edge_bound.rst. The input match
revision (below) raises that figure toward the bound.

Drawn pair
----------

The first drawing could not hold R_F's LG part at 0.4 um, below rppd's least length of 0.5 um (rule
Rppd.a); it is now 10 x 0.5 um (20 ohm). On the extracted pair the signal nets carried 95 to 254 fF against
10 to 40 fF of estimated wire load, about 100 fF of it on in from the MIM instances themselves, and the
least HG gain fell from 13.7 to 11.2 dB and S11 to -5.9 dB at tt (doc/layout.rst).

The level shift's sink SK, an NMOS of 0.4 by 100 um drawn without a ring, had the middle 13.4 um of its active
more than 20 um from any substrate tie (rule LU.b): the rings of its row end at its ends, and those of the row
below lie 20.0 um under it. The kit's KLayout deck did not flag it, because it passes a shape that touches the
grown ties anywhere. A tie now runs under SK along the row's vss rail; on the drawn pair and half every part
of N+Activ outside NWell is then within 20 um of a tie, as measured by growing the ties by 20 um in KLayout.

Input match on the extracted pair
---------------------------------

Rows s11_hg and s11_lg hold on the schematic but not on the extracted pair. At the band edge the HG input
looks like a resistance that rises from 92 to 200 ohm (differential) and about 700 fF per side: the loop gain
of the shunt feedback falls with x's pole, and x carries the plates of C_3 and C_A with the follower gates
behind them. In LG, with a fifth of the loop gain, the input holds about 1.1 pF per side at 2.5 GHz (the pad,
the gates of M1 and M4, and the wiring and MIM plates on in and g4). Each 30 x 30 um MIM unit brings 4.2 fF
from its top plate and 10.4 fF from its bottom plate to the substrate, which the kit's MIM model leaves out.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - S11 HG, LG at tt
     - S11 HG, LG at ss_hot
   * - 1
     - signal devices grouped, MIM runs joined plate to plate (Magic's netlist)
     - -7.33, -7.07 dB (Magic's netlist)
     - -5.9, -6.5 dB (merged netlist)
   * - 2
     - shared nets routed through the channel between their rows, so x, g3, g5, g4, d1, s3 and f1 need no
       trunk (x from 74 to 43 fF, g3 from 38 to 21 fF, g5 from 41 to 26 fF)
     - -9.61, -8.00 dB (merged netlist)
     - -7.57, -7.25 dB (merged netlist)
   * - 3
     - 0.3 pF across RF1, LG part of R_F at 5 ohm with a 1.2 mA LG sink, M5 from 60 to 40 um, on the
       schematic with 70 % of the first extraction's net capacitance lumped to ground (not adopted)
     - -10.1, -9.2 dB
     - -8.5, -7.9 dB
   * - 4
     - M5 from 60 to 40 um, RF1 from 2.1 to 1.8 um, the followers drawn beside C3 and CA with their gates on
       the bottom plates, half contacts on M1, M2 and the followers (x from 38 to 30 fF, g3 from 21 to 17 fF,
       g5 from 26 to 18 fF, in from 132 to 121 fF)
     - -11.90, -8.47 dB (reduced netlist)
     - -9.24, -7.64 dB (reduced netlist)
   * - 5
     - M4 and its cascode split into stacks of 9 and 20 units switched at their gates, M4B's gate shunted
       to vss through 82 ohm and a switch in LG, the injector split 18 to 40 fingers, on the floorplan of
       attempt 2
     - -8.80, -10.17 dB (reduced netlist)
     - -6.82, -9.84 dB (reduced netlist)
   * - 6
     - attempts 4 and 5 together, and 150 fF across RF1
     - -11.31, -10.24 dB (reduced netlist)
     - -9.65, -10.12 dB (reduced netlist)

Attempt 3 pays for the match in noise. Every change that lowers the HG input resistance at ss_hot costs
about 0.15 dB of NF for each dB of S11, because the mismatched input had given up to 2.5 dB of voltage gain
at 2.5 GHz. With it NF rose from 3.00 to 3.36 dB at tt and from 3.32 to 3.88 dB at ss_hot on the schematic
with its former wire estimates, and to 4.04 dB at ss_hot with the whole first extraction, over the 4 dB of
row nf_hg. A larger capacitor across RF1 (18 x 18 um) cost 0.48 dB of NF at 2.4 GHz, a shorter RF1 took NF at
0.8 GHz to 3.60 dB, R_L at 400 ohm left M2A 20 mV of headroom at ss_hot, and more CF units or the LG sink above
1.6 mA broke the op bench's settling or headroom. The figures of attempts 1 and 2 on the merged netlist are from full runs of
signoff/lna.toml (attempt 2: the clean-clone run of an earlier design).

Attempts 4 to 6 were judged on the reduced netlist that the agreement bench holds within 0.05 dB of
Magic's own per-finger netlist (the earlier merged netlist read 0.4 dB better at ss_hot, so the merged figures of
attempts 1 and 2 were optimistic). In HG the loop's nets cost most for each femtofarad: 10 fF on g3, x
or g5 cost 0.42 to 0.48 dB of S11 at ss_hot, 10 fF on in 0.08 dB. In LG the input held 68 ohm with 1017 fF
at 2.5 GHz at ss_hot, where -9 dB needs either less capacitance or less resistance, and no floorplan could
give enough. Attempt 5 takes M4B off the input in LG (160 fF less) and reuses its coupling capacitor as
the series element of an LG termination, which costs 0.013 dB of HG NF. It lost 0.3 dB of the HG match to
the ninth C_G unit and the longer in and g4b tracks, which attempt 6 wins back with a lead across RF1 for
0.13 dB of NF at ss_hot (a shorter RF1 of 1.6 um gave the same match for 0.15 dB). Attempt 6 meets both rows
at every corner with 0.65 dB of margin in HG (ss_hot) and 0.77 dB in LG (ff_cold), at an HG NF of 3.79 dB at
ss_hot and 3.31 dB at tt, in the last full run of signoff/lna.toml.

Two edits of the reduced netlist were dropped. A 20 pF ideal capacitor on each cascode gate line raised the
least HG gain by 0.3 dB at ss_hot but made the HG match 0.35 dB worse, because the bouncing gate of M4's
cascode had given the input some of its real part. Injector fingers at 0.7 of their width raised the gain
by 0.16 dB but left the servo's output at 0.16 V at ss_cold, code 7, and restoring its range by halving the
degeneration raised HG NF by 0.2 dB at ss_hot.

Gain step set by the steered units' gate lines
----------------------------------------------

Before the split of M4, the gain step at 1.5 GHz was 10.3 dB at tt where the unit count alone gives 13.7 dB.
The gate lines of the steered units (vcasl and vcas4l, 0.6 pF each against the gates of 23 units) bounce at
RF, so the steered units pass less of the signal and the kept units more: in LG the feed-forward current at
out was 0.297 of its HG value at 1.5 GHz, not 6/29 = 0.207. With every cascode gate line held by an ideal
20 pF the step rose to 10.8 to 12.2 dB at ss_hot. The split M4 takes 9 of 29 units in LG, a ratio that holds
without the bounce, and the step is 9.10 to 10.60 dB over the corners of CI in the last full run. The input
cascode still steers at its gates, so the x path keeps part of that dependence.

Trim optimum at the end of the range
------------------------------------

Rows trim_centre and trim_centre_mismatch need the code of lowest HG noise figure, worst over 0.8 to 2.5
GHz, to lie between 1 and 6. The code moves I4 from 0.85 to 1.12 of its code-4 value (5.50 to 7.09 mA per
half at tt on the extracted pair). NF falls with the code at every corner and in every mismatch sample, so
the best code is 7. Attempts 1 and 2 ran on the schematic, the others on the extracted pair. Attempts 3 to 5
edit the extracted netlist in a scratch copy of the noise bench, and attempt 6 was drawn, extracted and run
in the benches.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - best code and NF at tt
     - result
   * - 1
     - I5 at 0.42 mA
     - 7, 3.39 dB at code 0 to 3.30 dB at code 7
     - missed
   * - 2
     - I5 raised to 0.62 mA toward the balance
     - 7, 3.05 to 3.00 dB
     - missed, kept for the lower NF
   * - 3
     - gm5 lowered to move M1's balance down: I5 at 0.47 mA (9 sink units), or M5 at 40 um
     - 7, 3.30 to 3.23 dB (I5), 3.25 to 3.15 dB (M5)
     - dropped
   * - 4
     - I4 taken past code 7 with 26 to 38 base quarter-units of its replica instead of 22, at code 7
     - least NF 2.975 dB at 8.8 mA per half
     - dropped
   * - 5
     - low-pass in the adder path, 300 ohm in series with C_A and 60 fF on g5
     - 7, 3.80 to 3.55 dB
     - dropped
   * - 6
     - adder sink trimmed against the feed-forward trim in HG, 65 uA off I5 per code step
     - 5, 3.06 dB
     - dropped, trim loss above 0.1 dB

The records of the attempts, with their figures per corner and code, are doc/records/trim_optimum_balance.rst
(attempts 1 and 2), doc/records/trim_optimum_feed_forward.rst (3 to 5) and
doc/records/trim_optimum_adder_sink.rst (6).

The rows stay in signoff/pending. The best code lies inside the range only when something other than I4
falls with the code, and the tester's 1.5 GHz estimate then misses the worst-band optimum by more than the
0.1 dB that the trim loss rows allow.

Model block runs too short to settle
------------------------------------

The model bench's first two-tone run of the transistors settled for 10 ns before its 10 ns window and gave
an LG IIP3 of 9.5 dBm at tt, against 7.4 dBm from the iip3 bench at mid-code. The coupling and bias networks
were still moving the operating point inside the window, so the third-order products were not those of the
settled circuit. The block run now settles for 20 ns, as the iip3 bench does, and gives 7.5 dBm.

Model fit below the band
------------------------

A fit of the transconductance with two poles and a zero from 0.1 GHz up could not follow the low-frequency
doublet of the coupling capacitors and the bias resistors, and its error moved the gain at 1.5 GHz. The fit
now runs over 0.6 to 3.5 GHz, which holds the band with margin, and the model's gain at 1.5 GHz lies within
0.06 dB of the transistors' at the four corners of CI (doc/sweeps.rst). The cubic coefficient taken from the
transistors' intercept with the pin voltage alone missed the model's own intercept, because the input network
divides the source voltage differently at 2.1 GHz, so it is corrected once by a model run to the transistors'
IIP3.

Servo operating point at the crossings
--------------------------------------

At ss_cold_bcs the ac bench found out at 0.16 V in HG at code 7, with the gain at 1.5 GHz at 10.1 dB instead
of 15.2 dB. ngspice's Newton iteration, gmin stepping and source stepping all failed from the all-zero start
at that code, and its fallback, a pseudo-transient of 10 us in 100 ns steps, returned its last state as the
operating point. That state is not a DC solution. A scratch copy of the ac bench's netlist, printed at that
point, gives the servo's nodes and devices below.

.. list-table::
   :header-rows: 1

   * - node or device
     - value
     - state
   * - out, sf, vo
     - 0.163 V, 0.082 V, 0.286 V
     - the servo sees out far below its level
   * - so, ri1, vinj
     - 0.9 mV, 0.108 V, 0.326 V
     - the filter string carries 0.27 uA, while the injector gates leak about 0.1 nA
   * - P1, P2
     - 49.5 uA, 0.47 uA (V_GS 0.436 V, V_th 0.481 V)
     - P1 takes the whole tail, P2 is off
   * - N2
     - V_DS 0.9 mV
     - triode, holds so at the rail
   * - M4, M4CA and M4CB
     - V_DS 127 mV (V_DSsat 173 mV), 36 mV (258 mV)
     - triode, 5.3 mA
   * - JA, JB
     - V_DS 0.88 V (V_DSsat 0.20 V), 1.10 and 4.21 mA
     - saturated, still short of I4 at that gate voltage

Nothing holds this state. The 0.27 uA in the string has no DC path at vinj, so vinj falls at 0.04 V/us
and out rises once the injector delivers I4. A transient started from that point recomputes its operating
point and starts at out 0.566 V. The op bench, which reaches code 7 from the settled state of code 4, sees
the true point. A supply ramp at ss_cold_bcs with the code pins at 7 (a scratch copy of the tran bench without the
tone) also ends there, with out at 0.566 V, but out only comes within 1 mV after 13.2 us (every node after
14.5 us). With the fix below the same ramp settles out in 6.1 us and every node in 9.1 us.

At ff_cold_wcs the op bench's drift of 0.100 mV came from so in the last state (HG at code 7, entered from LG
at code 7), with every other watched node under 14 uV. At the switch to HG the 23 steered cascode units
turned back to out while vinj still sat at its LG level (0.74 V), so out fell to 36 mV and the servo railed.
vinj then slewed through the filter for 10 us, and the loop closed with the bias ringing left over (so at
+19, -3.8, +0.8 and -0.2 mV at intervals of 5.5 us). so moves much more than vinj, because it must drive the
filter's current (R C dvinj/dt with R C near 8.4 us).

The fix has two parts. Two NMOS diodes (2 x 1 um) across the filter, one in each direction, let the servo's
tail current slew vinj whenever so and vinj are more than a threshold apart, and carry no current near
balance. RG, the gate resistor of M4, is halved to 46 kohm, which damps the ring that g4 carries into I4. The
diodes were first drawn in the row of the mode switches, where so ran beside vbp and took 20 fF from it. vbp
also feeds M4's replica, so that path cost the servo 15 deg of margin at ff_cold (50.3 deg). They now sit
beside N2, where so keeps its former 3.7 fF to vbp.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - ss_cold_bcs, code 7, HG gain at 1.5 GHz
     - ff_cold_wcs, op drift
     - result
   * - 0
     - design before
     - 10.1 dB (servo at its rail)
     - 0.100 mV (no value)
     -
   * - 1
     - diodes across the filter (scratch)
     - 15.2 dB, Newton converges without the fallback
     - 0.094 mV
     - the drift is still at the limit
   * - 2
     - diodes and RB at half (scratch)
     -
     - 0.0053 mV
     - not adopted (see attempt 5 of the previous section)
   * - 3
     - diodes and RB at a tenth (scratch)
     -
     - 0.0001 mV
     - not adopted, NF +0.035 dB at tt
   * - 4
     - diodes and RG at half (scratch, then the redrawn pair)
     - 15.2 dB, least over the band and codes 12.4 dB (7.8 dB before), step 9.85 to 11.33 dB
     - 0.021 mV, headroom 69 mV
     - kept
   * - 5
     - attempt 4 with diodes of 1 x 4 um (scratch, then the redrawn pair)
     - 12.4 dB least over the band and codes, step 9.85 to 11.33 dB
     - 0.021 mV
     - not adopted, the drawn half fails DRC rule M2.b (Metal2 space 0.21 um) at the narrow diodes

The kept figures come from `signoff sim crossings/lna_crossings.toml` on the redrawn extracted pair
(doc/crossings.rst). On the corners of CI the same change gives, against the full run whose table the README
gives: servo margin 69.7 deg at tt (68 deg before) and 66.8 deg at ff_cold (65), feedback margin 60.5 deg at
tt and 53.1 deg at ss_cold (58 and 53), NF 3.023 dB at tt and 3.515 dB at ss_hot (3.021 and 3.51), least
HG gain 12.53 dB at tt and 11.57 dB at ss_hot (12.5 and 11.6), step 9.46 to 11.45 dB (9.5 to 11.5),
headroom 52.3 mV at ss_hot (52), main 14.61 dB at ss_hot (14.6), HG S11 -9.60 dB at tt and -7.57 dB at ss_hot (-9.6 and -7.6), LG S11
-7.25 dB at ss_hot (-7.3), k_lg 9.36 at ff_cold (8.65) and power 28.57 mW (28.6). DRC and LVS of the drawn pair
pass in `signoff run signoff/lna_pair.toml`. The bench runs of CI were made without mismatch samples. At tt
with its 10 samples the step stays within 9.43 to 11.26 dB and NF within 2.97 to 3.09 dB, the trim bench
picks code 7 in both modes with no loss, and IIP3 in LG is 6.4 dBm at tt and 5.0 dBm at ss_cold.

The same fallback still catches the sp bench at ss_cold_bcs. In LG at codes 4 and 7 Newton, gmin stepping and
source stepping fail there after the codes before them, and the pseudo-transient's end state gives an LG S11
of -4.5 dB against -7.7 dB at code 0 (-7.7 dB over the codes before the fix). The fallback state has out at 0.19 V, so
at 1 mV and vinj at 46 mV, and a transient started from it returns to out 0.569 V (code 4) and 0.567 V
(code 7). An operating point of LG at code 4 from the all-zero start converges directly to 0.569 V, so this
is again a solver state and not a second solution. With the weaker diodes of attempt 5 the sp bench converges
there at every code (out 0.569 V and 0.567 V at codes 4 and 7), the servo margin is 65.5 deg at ff_cold and
settling is 11.9 us at tt and 19.7 us at ss_cold, but that drawing fails DRC. This is open.

Input device headroom at fast, hot and low supply
-------------------------------------------------

At the crossing ff_hot_low (ff, 1.14 V, 90 C, typical passives) the op bench found M1 at 35.6 mV of
V_DS - V_DSsat in HG (36.0 mV at code 7) against the 50 mV of row headroom. The operating points below are
from a scratch copy of the op bench on the extracted pair, at the end of the HG state at code 4. Each device
entry gives V_DS, V_DSsat and V_GS in mV and I_D. PMOS values are source-drain and source-gate, and M2
is the sum of its six kept and 23 steered units.

.. list-table::
   :header-rows: 1

   * - device
     - ff_hot_low
     - ss_hot
     - ss_cold
   * - M1
     - 235, 199, 484; 2.98 mA
     - 254, 184, 585; 2.62 mA
     - 235, 154, 638; 2.50 mA
   * - M2
     - 369, 235, 598; 1.77 mA
     - 382, 217, 697; 1.52 mA
     - 447, 184, 731; 1.40 mA
   * - bleed MB
     - 905, 387, 748; 1.21 mA
     - 886, 385, 841; 1.10 mA
     - 905, 311, 830; 1.09 mA
   * - PB2, feed of vcas
     - 307, 132, 234; 29.3 uA
     - 189, 130, 329; 26.7 uA
     - 174, 90, 420; 25.4 uA
   * - NB2, diode of vcas
     - 710, 304, 710; 29.3 uA
     - 827, 283, 827; 26.8 uA
     - 850, 251, 850; 25.4 uA
   * - PB3, feed of vcas4
     - 300, 132, 234; 29.3 uA
     - 183, 130, 329; 26.7 uA
     - 168, 90, 420; 25.4 uA
   * - NB3, diode of vcas4
     - 710, 304, 710; 29.3 uA
     - 827, 283, 827; 26.7 uA
     - 851, 251, 851; 25.4 uA
   * - MPC, diode of the line
     - 234, 132, 234; 58.0 uA
     - 329, 130, 329; 54.7 uA
     - 420, 90, 420; 53.6 uA
   * - NPC, sink of the line
     - 906, 234, 407; 58.0 uA
     - 811, 233, 505; 54.7 uA
     - 720, 170, 528; 53.6 uA

.. list-table::
   :header-rows: 1

   * - node
     - ff_hot_low
     - ss_hot
     - ss_cold
   * - in
     - 484 mV
     - 585 mV
     - 638 mV
   * - d1
     - 235 mV
     - 254 mV
     - 235 mV
   * - x
     - 604 mV
     - 636 mV
     - 682 mV
   * - vcas
     - 833 mV
     - 951 mV
     - 966 mV
   * - sc, under NB2
     - 124 mV
     - 124 mV
     - 116 mV
   * - vcas4
     - 840 mV
     - 957 mV
     - 972 mV
   * - vbpc
     - 906 mV
     - 811 mV
     - 720 mV

d1 is sc plus the difference between the V_GS of NB2 and that of M2. NB2 runs 2.4 times denser than M2,
and that difference is 111 mV at ff_hot_low against 130 mV at ss_hot, so d1 falls at ff while M1's V_DSsat
rises with its current and temperature (199 mV against 184 mV). vcas cannot be raised instead, because at
ss_hot M2 needs 697 mV of V_GS and PB2 is left with 58.6 mV.

The attempts below were judged with the op bench at the four corners of CI and the four crossings. The
figures of attempts 1 and 3 are from the scratch copy of the op bench with the extracted netlist edited, and
those of attempts 2 and 4 from `signoff sim` runs of each bench on the pair drawn and extracted with the
change (`--samples 0`).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - M1 at ff_hot_low
     - outcome
   * - 1
     - RB2 replaced by an NMOS on M1's gate line (vbin) in triode, 1 to 6 um at 0.13 um
     - 17.9 mV (3 um)
     - dropped
   * - 2
     - bleed from 24 to 32 units (1.2 to 1.6 mA)
     - 61.4 mV
     - dropped
   * - 3
     - NB2 widened to 0.8 and 1.6 um at the same current
     - -27.3 mV (0.8 um, RB2 as before)
     - dropped
   * - 4
     - M2's units widened from 1.97 to 2.66 um, the same 29 units and their dummies
     - 62.5 mV
     - kept

Attempt 1 was meant to make sc follow M1's V_DSsat. The triode device's drop follows its conductance,
which is higher at ff, so sc came out at 99 mV at ff_hot_low against 115 mV at ss_hot (3 um), the wrong
way round, and M1 kept 17.9 mV at ff_hot_low against 63.2 mV at ss_hot.

Attempt 2 lowers M2's V_GS by its current, so d1 rises at every corner while vcas and PB2 stay as they are.
gm2 falls by about a fifth and the pole at d1 with it. The least HG gain went from 11.57 to 11.48 dB at
ss_hot, S11 in HG from -9.58 to -9.01 dB at ss_cold and from -9.61 to -9.21 dB at tt, the upper gain step
from 11.45 to 11.49 dB at ss_cold, NF from 3.02 to 3.04 dB at tt and the power from 28.57 to 28.75 mW. Rows
s11_hg at ss_cold and gain_step were left without margin, so the change was dropped.

Attempt 3 tests whether a diode nearer M2's density removes the fall of d1 at ff. The fall of d1 from
ss_hot to ff_hot_low was 18.7 mV with NB2 at 0.4 um, 10.1 mV at 0.8 um and 4.7 mV at 1.6 um, but it never
turned into a rise. The level lost with the density would have to come from a longer RB2, and an rppd drop
falls at ff_cold with its bcs resistors, where M1 had 54.7 mV.

Attempt 4 lowers M2's V_GS by its width at the same current, which keeps gm2. A scratch sweep of the width
by 1.25, 1.3, 1.35 and 1.4 gave M1 55.7, 59.2, 62.5 and 65.6 mV at ff_hot_low and S11 in HG at ss_cold of
-9.51, -9.49, -9.44 and -9.39 dB, so 1.35 was drawn. M1 also draws more current where it had sat near the
knee (3.14 against 2.98 mA at ff_hot_low), which brings the NF down and the power up. On the pair drawn and
extracted with the change:

.. list-table::
   :header-rows: 1

   * - row, figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - headroom, least (before, after)
     - 63.2, 70.7 mV
     - 78.3, 78.3 mV
     - 52.3, 52.3 mV
     - 54.7, 56.7 mV
   * - M1 alone
     - 63.2, 89.9 mV
     - 81.9, 107.7 mV
     - 69.5, 97.2 mV
     - 54.7, 81.1 mV
   * - gain_hg
     - 12.53, 12.54 dB
     - 13.00, 12.98 dB
     - 11.57, 11.56 dB
     - 13.41, 13.44 dB
   * - gain_step
     - 9.63 to 11.12, 9.57 to 11.03 dB
     - 9.99 to 11.45, 9.92 to 11.36 dB
     - 9.72 to 11.21, 9.65 to 11.11 dB
     - 9.46 to 10.86, 9.40 to 10.77 dB
   * - s11_hg
     - -9.61, -9.71 dB
     - -9.58, -9.49 dB
     - -7.57, -7.54 dB
     - -11.74, -12.15 dB
   * - s11_lg
     - -8.00, -8.28 dB
     - -8.44, -8.68 dB
     - -7.25, -7.42 dB
     - -8.28, -8.66 dB
   * - k_hg, k_lg
     - 2.94, 12.1; 2.88, 12.0
     - 2.74, 11.2; 2.70, 11.1
     - 2.94, 13.0; 2.89, 12.9
     - 2.88, 8.65; 2.83, 8.51
   * - nf_hg
     - 3.021, 2.996 dB
     - 2.458, 2.427 dB
     - 3.512, 3.469 dB
     - 2.705, 2.704 dB
   * - fb_stability
     - 57.6, 56.4 deg
     - 53.1, 51.0 deg
     - 57.8, 56.6 deg
     - 57.5, 56.2 deg
   * - servo_stability
     - 68.1, 68.1 deg
     - 72.8, 72.9 deg
     - 73.0, 73.0 deg
     - 64.9, 65.0 deg
   * - main
     - 15.29, 15.37 dB
     - 15.98, 16.03 dB
     - 14.61, 14.68 dB
     - 15.85, 15.96 dB
   * - power_hg
     - 28.57, 28.76 mW
     -
     -
     -

The least headroom at each corner of CI is still set by other devices (M4 at tt and ff_cold, PB3 at ss_cold
and ss_hot). M2 itself falls to 91.4 mV at ff_hot_low and 124.3 mV at ss_hot. At the crossings the least
figure went from 69.6 to 72.4 mV (ss_cold_bcs) and from 58.3 to 64.8 mV (ss_hot_bcs), and M1 has 95.3 mV
at ff_cold_wcs. The pair passes DRC and LVS, and the planted faults dump_into_x and load_strip_width, whose
patches now carry the new widths, still fail their rows. The clean run of that fault check gives an LG IIP3 of at least 4.77 dBm (ss_cold),
a gain step of 9.39 to 11.19 dB and an NF of 2.97 to 3.05 dB over the 10 samples at tt, a trim loss of 0 at
every corner and sample, and a model error of at most 0.08 dB.

The row stays missed at ff_hot_low, now by M4 at code 7: 46.8 mV in LG and 48.2 mV in HG, with d4 at 268 mV
against a V_DSsat of 220 mV. Its cascode gate line has the same bind, because PB3 has 52.3 mV at ss_hot,
the least margin at any corner of CI. Widening M4C in the same way would put its drain capacitance on out,
whose pole sets the band-edge gain ("Band-edge gain, second series"). This is open.

At ss_cold_bcs the second DC solution of the ac and sp benches moved with this change from code 7 to
code 4 (doc/crossings.rst, "Misses"), and at ff_cold_wcs the op bench's drift at the servo output rose
from 0.100 to 0.170 mV. Both were open before.

Feed-forward device headroom at fast, hot and low supply
--------------------------------------------------------

At the crossing ff_hot_low the op bench finds M4 at 46.8 mV of V_DS - V_DSsat in LG and 48.2 mV in HG, both
at code 7, against the 50 mV of row headroom. The figures in this section are from scratch edits of the
extracted pair, run in a scratch copy of the op bench with ngspice, and from a scratch copy of the ac bench at
ss_hot. The unedited netlist gives the same least margins as `signoff sim` at all five corners. The operating
points below are at the end of each code-7 state. Each device entry gives V_DS, V_DSsat and V_GS in mV and
I_D. PMOS values are source-drain and source-gate.

.. list-table::
   :header-rows: 1

   * - device
     - ff_hot_low, HG
     - ff_hot_low, LG
     - ss_hot, HG
     - ss_hot, LG
   * - M4
     - 268, 220, 529; 7.67 mA
     - 267, 220, 529; 7.65 mA
     - 286, 203, 625; 6.63 mA
     - 287, 203, 625; 6.64 mA
   * - M4CA, kept units
     - 314, 233, 572; 1.59 mA
     - 313, 234, 573; 1.61 mA
     - 281, 217, 671; 1.37 mA
     - 280, 217, 670; 1.36 mA
   * - M4CB, steered to out
     - 314, 233, 572; 6.08 mA
     - off
     - 281, 217, 671; 5.26 mA
     - off
   * - M4CD, steered to the dump load
     - off
     - 293, 234, 573; 6.05 mA
     - off
     - 299, 217, 670; 5.28 mA
   * - PB3, feed of vcas4
     - 300, 132, 234; 29.3 uA
     - same
     - 183, 130, 329; 26.7 uA
     - same
   * - NB3, diode of vcas4
     - 710, 304, 710; 29.3 uA
     - same
     - 827, 283, 827; 26.7 uA
     - same
   * - MPC, diode of the line
     - 234, 132, 234; 58.0 uA
     - same
     - 329, 130, 329; 54.7 uA
     - same
   * - NPC, sink of the line
     - 906, 234, 407; 58.0 uA
     - same
     - 811, 233, 505; 54.7 uA
     - same

.. list-table::
   :header-rows: 1

   * - node
     - ff_hot_low, HG
     - ff_hot_low, LG
     - ss_hot, HG
     - ss_hot, LG
   * - d4
     - 268 mV
     - 267 mV
     - 286 mV
     - 287 mV
   * - out
     - 582 mV
     - 580 mV
     - 568 mV
     - 568 mV
   * - vcas4
     - 840 mV
     - 840 mV
     - 957 mV
     - 957 mV
   * - vcas4h, vcas4l
     - 840, 0 mV
     - 0, 840 mV
     - 957, 0 mV
     - 0, 957 mV
   * - sc4, under NB3
     - 130 mV
     - 130 mV
     - 130 mV
     - 130 mV
   * - dump
     - 1140 mV
     - 560 mV
     - 1140 mV
     - 586 mV

The mode switches of vcas4h and vcas4l carry no DC current. The pass devices sit at V_DS 0, and the clamp
holds the unused line at vss, so the lines follow vcas4 exactly. d4 is vcas4 less the V_GS of M4C. NB3 runs
about three times denser than M4C, so the difference between their V_GS is 138 mV at ff_hot_low against 156
mV at ss_hot, while the V_DSsat of M4 rises from 203 to 220 mV with its current (6.63 against 7.67 mA). At
ss_hot M4 keeps 83 mV, but M4CA keeps 64 mV and PB3 52.3 mV, so vcas4 cannot rise.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - ff_hot_low
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - least HG gain at ss_hot
   * - 0
     - design before
     - 46.8 mV (M4)
     - 70.7 mV
     - 78.3 mV
     - 52.3 mV
     - 56.7 mV
     - 11.55 dB
   * - 1
     - M4CA, M4CB and M4CD 20 % wider
     - 39.2 mV (M4CD), M4 66.0 mV
     - 89.8 mV
     - 78.3 mV
     - 49.8 mV (M4CA)
     - 75.4 mV
     - 11.41 dB
   * - 2
     - M4CA, M4CB and M4CD 8 % wider
     - 50.7 mV (M4CD), M4 55.1 mV
     - 78.9 mV
     - 78.3 mV
     - 52.3 mV
     - 64.6 mV
     - 11.50 dB
   * - 3
     - attempt 2 and the dump load RD from 3.4 to 3.3 um
     - 52.6 mV (servo N1), M4 56.0 mV
     - 78.9 mV
     - 78.3 mV
     - 52.3 mV
     - 64.6 mV
     - 11.50 dB
   * - 4
     - RB3 replaced by an NMOS of 2 x 0.13 um with its gate on vg4
     - 30.0 mV (M4)
     - 67.1 mV
     - 27.0 mV (PB3)
     - 0.1 mV (PB3)
     - 40.4 mV
     -
   * - 5
     - MPC, PB2 and PB3 twice as wide at the same currents
     - 48.7 mV (M4)
     - 73.0 mV
     - 75.6 mV
     - 50.8 mV (PB3)
     - 57.8 mV
     -

Each headroom figure is the least of the op bench over both modes and codes 4 and 7. The gain is row
gain_hg's figure, least over the band and every code, which lies at 2.5 GHz. At code 7 the gain at 2.5 GHz
goes from 12.10 dB to 11.99 dB (attempt 1) and 12.06 dB (attempts 2 and 3).

Attempts 1 to 3 lower the V_GS of M4C at the same current, so d4 rises. A width of 1.2 moved d4 by 20 mV,
more than M4 needs. M4CA then lost its margin at ss_hot, and M4CD lost it against the dump level in LG. With
8 % the extra drain and wiring capacitance on out costs 0.056 dB of least HG gain at ss_hot, and the gain
step at ss_hot moves from 9.65 to 11.11 dB to 9.51 to 11.03 dB. A dump load 3 % shorter raises dump by about
14 mV in LG and gives M4CD 64.3 mV at ff_hot_low, with the step at ss_hot at 9.57 to 11.06 dB. The least
margin at ff_hot_low is then set by the servo's load N1, which already had 52.6 mV at code 4.

Attempt 4 was meant to make sc4 follow the V_DSsat of M4. The device sits near the edge of saturation, so its
drop is steep in its width (261 mV at 1.5 um and 109 mV at 2 um at ff_hot_low). It also falls with the code,
because vg4 rises with I4 while the line current does not. At 2 um sc4 was 109 mV at ff_hot_low against 134
mV at ss_hot at code 7, and 138 against 180 mV at code 4, the wrong way round.

Attempt 5 tests whether PB3 can gain room in deeper weak inversion. Its V_DSsat only went from 130.4 to 127.7
mV at ss_hot, which is near the weak-inversion floor of about four thermal voltages, and its current rose by
1.5 %, which raised vcas4 by 4 mV. PB3 then kept 50.8 mV.

Attempt 3 is the most promising one. At ss_cold the scratch ac bench gives a least HG gain of 12.92 dB
(12.97 dB before) and a gain step of 9.84 to 11.31 dB (9.92 to 11.36 dB). A scratch copy of the sp bench at
ss_cold gives S11 of -9.54 dB in HG and -8.70 dB in LG (-9.49 and -8.67 dB), and a least K of 2.64 in HG and
11.0 in LG (2.70 and 11.1), worst over codes 0, 4 and 7. A scratch copy of the noise bench at ss_hot gives
an HG noise figure of 3.453 dB at the best code, 7 (3.471 dB), and M4 there draws 0.8 % more current with
its larger V_DS. A scratch copy of the loop bench gives a feedback margin of 51.1 deg at ss_cold and 59.1
deg at ff_cold (51.1 and 59.0 deg) and a servo margin of 74.7 deg at ss_cold and 66.7 deg at ff_cold (74.7
and 66.9 deg).
It was not drawn, and the tran bench was not run on it, so it is not adopted. Its cost must be judged on the
drawn pair, and it deepens the miss of row gain_hg. This is open.

Noise figure at fast and hot corners with bcs passives
------------------------------------------------------

The crossings at ff, 90 C with bcs passives were first run on the pair with the split feed-forward device,
and its trimmed HG noise figure missed 4.0 dB there: 4.06 dB at 1.14 V (ff_hot_low_bcs), 4.05 dB at 1.26 V
(ff_hot_high_bcs) and 4.11 dB at ss_hot_bcs, always at code 7. Low rppd lowers the gain from the source to
the load (8.88 dB at bcs against 9.64 dB at wcs, ff_hot_low_bcs, 0.8 GHz), while the output noise stays the
same. Each device's part of the noise factor's excess over 1 at ff_hot_low_bcs, code 7, from the noise
bench's contributions on the extracted pair:

.. list-table::
   :header-rows: 1

   * - devices, both halves
     - 0.8 GHz
     - 2.5 GHz
   * - M4A and M4B
     - 39 %
     - 32 %
   * - injector JA, JB, RJA, RJB and the pass switch of JB's gate
     - 29 %
     - 25 %
   * - feedback follower M3 and its sink, RF1
     - 16 %
     - 16 %
   * - adder follower M5 and its sink
     - 8 %
     - 7 %
   * - M1
     - 3 %
     - 8 %

The injector is a current source of I4 with about 0.14 V across its degeneration, so its noise is near
4kT I4 / 0.14 V. More degeneration needs more gate drive, and at ss_hot, code 7, the servo's output device N2
kept only 69 mV of V_DS - V_DSsat, with vinj at 0.24 V. Every mV of extra drop costs about 1.27 mV of gate
drive there, because JB's source moves away from its well. The attempts below were edits of the extracted
netlist in scratch copies of the noise, op, ac and sp benches, with the NF worst over the band at code 7.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - NF at ff_hot_low_bcs, ss_hot_bcs, ff_hot_high_bcs
     - result
   * - 1
     - RJA and RJB 1.5 times longer
     - 3.91, 3.97, 3.88 dB
     - N2 at -19 mV at ss_hot (9 mV with N1 and N2 at four times their W/L), dropped
   * - 2
     - a degenerated PMOS bleed of about a third of I4 into d4a and d4b, with its own diode line, and RJA and
       RJB twice as long
     - 3.91, 3.98, 3.86 dB
     - the bleed line's sink keeps 6 mV at ss_hot with 0.2 V of degeneration and is in triode at every
       corner but ff_cold with 0.3 V, and the bleed's capacitance on d4 raises NF at 2.5 GHz, dropped
   * - 3
     - M4A and M4B 1.2 times wider at the same current
     - 4.01, 4.06, 3.97 dB
     - S11 in HG -8.96 dB at ss_hot, dropped
   * - 4
     - injector 1.25 times wider with RJA and RJB 1.5 times longer, or its wells on its sources
     - 3.92, 3.98, 3.89 dB
     - 0.15 dB less HG gain at ss_hot, or 23 mV of gate drive, too little, dropped
   * - 5
     - RJA and RJB 1.44 times longer, a level shift of the servo's output, the adder sink degenerated,
       out 1 % lower
     - 3.88, 3.96, 3.81 dB
     - adopted and drawn

In attempt 5 an NMOS of 0.4 by 100 um on nb draws 45 to 70 nA from vinj through the servo's 1.2 Mohm filter,
so so sits 62 mV (ss_hot) to 129 mV (ff_cold_wcs) above vinj and N2 keeps 56 mV at ss_hot, code 7. With 0.4 by
50 um the current and the shift doubled at ff_cold_wcs, the servo's output PMOS neared triode, and its inputs
sat 12.6 mV apart, which the loop bench does not trust. The adder sink MS5 takes its gate from a new line, a
reference unit over 0.1 V of rppd fed from the PMOS line, with 0.1 V of rppd in its own source. The same on
M3's sink MS1 took 0.04 dB more off NF but left MS1 11 mV of margin in LG at ss_hot, where M3 carries both
sinks. RO2 at 19.5 um puts out 1 % under half of vdd, which gives JA and JB 6 mV more at ff hot at the cost of
M4CA's margin at ss_hot. RJA and RJB stop at 5.75 um, where JA keeps 53 mV in LG at ff_hot_low (code 7)
against M4A's 45 mV there. At 6 um, with out at half of vdd, JA fell to 29 mV.

On the drawn pair, from `make crossings`, the trimmed HG noise figure is 3.88 dB at ff_hot_low_bcs, 3.81 dB at
ff_hot_high_bcs and 3.96 dB at ss_hot_bcs. In the full run of signoff/lna.toml it is 3.14 dB at tt, and the
least HG gain at ss_hot rose from 11.89 to 11.95 dB. The least headroom at the crossings is still M4A's 34 mV
at ff_hot_low_bcs, code 7.
