Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic at tt unless stated.
Those of earlier versions come from single runs of the benches at tt on the schematic of that version, and
those of the current design from the full run whose table the README gives.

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

The sp bench found |S11| above 1 from 0.3 to 8 MHz in both modes, and K of -2.2 at 10 MHz in LG at ff_cold.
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

The plan allows 2 us from the end of the supply ramp. The tran bench finds every watched node within 1 mV of
its final level 19 us after the start at tt. The slowest nodes are the servo output and the follower's gate,
which follow the servo's dominant pole (400 kohm with 12 pF, about 5 us) and the input bias. The tran bench
therefore starts its tone at 40 us. This is open and listed.

Band-edge gain
--------------

Row gain_hg (at least 14 dB from 0.8 to 2.5 GHz) was missed on the schematic at tt by the first cuts:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - least gain, 0.8 to 2.5 GHz, tt
   * - 1
     - output and x capacitance cut as above
     - 13.4 dB
   * - 2
     - injector base raised from 22 to 26 fingers (I4 from 5.6 to 6.5 mA)
     - 13.4 dB, no gain, because M4 left saturation at the higher density
   * - 3
     - cascode M4C at 0.18 um, then M3 from 60 to 30 um and M2 from 100 to 70 um
     - 13.3 dB with the longer cascode, 13.9 dB with the narrower devices
   * - 4
     - M1 from 160 to 200 um with the bleed doubled, M4 from 300 to 400 um at the same current, M3's sink from
       1.5 to 1 mA, output switches from 50 to 40 um
     - 14.4 dB over every code (14.6 dB at mid-code)

The row is met at tt. The same schematic gives 13.1 dB at ss_hot, where gm4 falls with the bias currents.

Open at the corners
-------------------

The full run of `signoff run signoff/lna.toml` on this schematic misses three rows away from tt. The gain at
2.5 GHz is 13.0 dB at ss_hot, where gm4 falls with the constant bias currents. The gain step is 7.6 dB at
ss_cold and 12.5 dB at ff_cold, because the R_O switches sit at out's 0.52 V with a gate drive that follows
the process and the supply. S11 in HG is -8.8 dB at ss_hot, where A falls at the band edge and Z_in rises to
58 ohm. All three are on the pending list.
