Design review
=============

The plan was reviewed before design work by reviewers given only the requirements and the plan, and a second
set of cases was worked through the plan later. Each finding below names the bench, row or test that covers it
and its result on the schematic at tt in the run of `signoff run signoff/lna.toml` whose table the README gives. No
limit was eased.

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
     - rows s11_hg and s11_lg, and zin_hg_ohm and zin_lg_ohm of the sp bench: -11.8 dB, -13.7 dB, 47.8 and
       37.8 ohm
   * - R2
     - HG, ss_hot, 2.5 GHz. C_G was sized without M4's Miller capacitance, so M4's gate saw 0.78 of the input.
     - serious
     - M4 is cascoded and C_G is 12 pF, so the gate sees 0.95 of the input.
     - rows gain_hg and main_tt (ac and tran benches): 14.6 dB and 16.5 dB; at ss_hot, the failing case,
       gain_hg is 13.0 dB, still missed and listed
   * - R3
     - HG, 2.5 GHz. gm4 of 75 mS made the input capacitance 0.84 pF or more.
     - serious
     - M4 is 400 um at 6 mA with a cascode, and the input capacitance is printed per mode.
     - cin_hg_ff of the sp bench: 251 to 278 fF per pin over codes 0, 4 and 7, besides the 150 fF
       pad; row s11_hg
   * - R4
     - HG, ss_hot, band edges. The noise budget left out the injector, M3's sink and the bias resistors.
     - serious
     - rhigh bias resistors of 40 kohm and more, rppd-degenerated injector fingers, spare current to M4.
     - the noise bench prints each device's share at 1.5 GHz: the source 57 %, M4 15 %, the upper part of
       R_F 4 %, the injector base 3.6 %, M1 3.1 % (both halves); row nf_hg: 2.70 dB, and 3.32 dB at ss_hot, the failing case
   * - R5
     - Both modes, ss_cold. M3 and M5 DC-coupled to x put their sinks and M4 in triode.
     - fatal
     - M3 and M5 are coupled to x by C_3 and C_A and biased from replicas.
     - row headroom of the project's own (op bench, least V_DS - V_DSsat of the signal devices): 60 mV, and 60 mV at
       ss_cold, the failing case
   * - R6
     - LG, ss_cold. The R_L switch conducted in HG, the R_O switch had no drive and the R_F switch sat at the
       input's DC.
     - fatal
     - The R_L PMOS is at the vdd end, gated by hg. R_F's NMOS switch sits at M3's source (0.4 V). The R_O
       switches are NMOS devices at out's DC (0.52 V), one per half across both halves' resistor ends.
     - rows gain_step, s11_lg and iip3_lg: 9.7 to 10.6 dB over every pair of codes, -13.7 dB, 2.5 dBm;
       at ss_cold, the failing case, the step is 7.6 dB because the R_O switches lose drive at 0.52 V,
       still missed and listed
   * - R7
     - HG, 10 mismatch samples. I5 was a small difference of two large mirrored currents.
     - fatal
     - A servo holds out at vo through M4's gate bias, and M5 is biased from a replica at vo + Vgs5.
     - I5 of each half from the op bench: 0.70 mA in both; row servo_stability: 89 degrees; row
       nf_hg_mismatch: 2.74 dB in the worst of 10 samples
   * - R8
     - sp bench. ngspice ports are part of the DC circuit and pulled the inputs to ground.
     - fatal
     - Every port is coupled through 1 uF in the bench.
     - inp_dc_v of the sp bench equals that of the ac bench: 0.581 V in both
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
     - row gain_step: 9.7 to 10.6 dB and row gain_hg: 14.6 dB over every code; rows s11_hg, s11_lg,
       k_hg, k_lg and iip3_lg over codes 0, 4 and 7: -11.8 dB, -13.7 dB, 2.90, 9.39 and 2.5 dBm
   * - C2
     - The drawn pair is never checked. A missing strap across the mirror axis (R_O, ibias) passes every row
       because the benches join the halves by name.
     - serious
     - The pair will be drawn by mirroring the half, and it gets a configuration of kind analog of its own with
       DRC, LVS and extraction, on whose extracted netlist the binding rows run.
     - not built yet, listed as pending
