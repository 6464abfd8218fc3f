Band-edge gain, second series: attempts 5 to 8 and the second scratch round
===========================================================================

Record of attempts 5 to 8 on row gain_hg (doc/failures.rst, "Band-edge gain, second series"), on the
schematic of the revised circuit, and of the second scratch round that followed them.

Row gain_hg on the revised circuit, least over 0.8 to 2.5 GHz and every code:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt
     - ss_hot
   * - 5
     - current steering, AC-coupled adder, servo on the injector, I1 2.6 mA without bleed
     - 14.0 dB (mid-code)
     - 13.1 dB (mid-code)
   * - 6
     - bleed into the cascode's source, R_L 300 ohm, A from 5.9 to 7.3
     - 15.1 dB (mid-code)
     - 13.9 dB (mid-code)
   * - 7
     - M4 from 400 to 320 um for S11, M4C and the injector widened for headroom at ss_hot and at code 7,
       capacitors on the injector gates, I5 raised to 0.62 mA
     - 13.7 dB
     - 12.7 dB
   * - 8
     - a PMOS bleed of a third of I4 into d4, so M4C and the injector carry two thirds and shrink by a third
       (a scratch copy of the cells, not committed; second round below)
     - 14.3 dB
     - 13.4 dB

The row is not met. The out node carries about 660 fF (mixer 200, M4C units 160, injector 180, adder branch
90, wire 30) against about 15 mS, which puts its pole near 3.6 GHz, and the widths of M4C and the injector
are set by headroom at 1.14 V. Any gain bought at out costs S11 (M4's width), power (the 30 mW row) or
headroom. Attempt 8 took 140 fF off out but moved the step to 10.2 to 11.9 dB and left M4 44 mV at ff_cold.
A second round in the scratch copy (6 of 26 units, M2's units widened to keep its density, M4C and the
injector sized for I4 less the 2.2 mA bleed, the M4C dump load lowered) gave 14.2 dB at tt and 13.3 dB at
ss_hot, a step of 9.1 to 11.1 dB, S11 of -10.3 dB (HG) and -10.0 dB (LG) at ss_hot, NF of 3.09 dB at tt and
3.41 dB at ss_hot, and 48 mV of headroom at ss_hot (the vcas4 feed), all single runs per corner on the
schematic. It is not adopted: the half it gains leaves the row 2 dB short on the extracted pair, where the least
HG gain is 12.5 dB at tt and 11.6 dB at ss_hot (out carries about 140 fF of wiring and MIM plates more than
the schematic did), and it needs a new vcas4 feed for its headroom at ss_hot.
