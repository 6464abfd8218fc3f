Trim optimum: an adder sink trimmed against the code
====================================================

Record of attempt 6 on rows trim_centre and trim_centre_mismatch (doc/failures.rst, "Trim optimum at the end
of the range"), drawn, extracted and run in the benches, then reverted.

Attempt 6 splits the adder sink into 33 um of base and units of 5, 10 and 20 um whose gates take nb
while hg is high and their bit is low, so I5 falls from 0.88 mA at code 0 to 0.43 mA at code 7 and keeps 0.6
mA at code 4. The figure at 0.8 GHz then rises with the code while the one at 2.5 GHz falls, and the best
code lies where they cross. NF per code, worst over the band, from the noise bench on the extracted pair
(single runs per corner, and the 10 samples at tt):

.. list-table::
   :header-rows: 1

   * - corner
     - feed-forward trim alone, codes 0 to 7
     - attempt 6, codes 0 to 7
   * - tt
     - 3.198 3.166 3.137 3.110 3.085 3.062 3.041 3.021 (best 7)
     - 3.196 3.156 3.123 3.095 3.075 3.062 3.138 3.250 (best 5)
   * - ss_cold
     - 2.621 2.593 2.566 2.541 2.518 2.497 2.476 2.458 (best 7)
     - 2.666 2.622 2.582 2.546 2.516 2.492 2.476 2.571 (best 6)
   * - ss_hot
     - 3.721 3.684 3.650 3.619 3.589 3.562 3.536 3.512 (best 7)
     - 3.755 3.704 3.658 3.618 3.585 3.559 3.543 3.572 (best 6)
   * - ff_cold
     - 2.749 2.739 2.731 2.724 2.718 2.713 2.709 2.705 (best 7)
     - 2.702 2.676 2.656 2.641 2.666 2.741 2.833 2.947 (best 3)
   * - tt, 10 samples
     - best 7 in every sample, 2.972 to 3.095 dB
     - best 4 or 5, 2.998 to 3.122 dB

The tester's procedure reads the noise figure at 1.5 GHz only, and there it follows the figure at 0.8 GHz,
so it picks code 0 to 2 where the best code is 5 or 6. Rows trim_loss_hg and trim_loss_hg_mismatch, which
were 0 at every corner, came to 0.094 dB at tt, 0.105 dB at ss_cold, 0.116 dB at ss_hot, 0.061 dB at
ff_cold and 0.087 to 0.125 dB in the samples (4 of 10 above 0.1 dB). In the scratch copy no pair of step and
code-4 current kept the best code inside at every corner with the loss under 0.1 dB. At ss_hot a step of 26
uA left the best code at 7, one of 52 uA put it at 6 by 0.4 mdB with a loss of 0.11 dB, and one of 104 uA
gave a loss of 0.15 dB. A code-4 current of 0.52 mA with steps of 26 uA gave best code 0 at ff_cold.

The other rows held in single runs per corner, with the figures before the change in parentheses: least HG
gain 12.62 dB at tt and 11.67 dB at ss_hot (12.53 and 11.57 dB), gain_step 9.22 to 11.41 dB (9.46 to 11.45
dB), s11_hg -9.55 dB at tt and -9.46 dB at ss_cold (-9.61 and -9.58 dB), k_hg at least 2.58 (2.74), supply
power 28.2 mW (28.6 mW). Headroom, both loop margins and the LG trim loss did not change, and DRC and LVS were
clean. The change was reverted.

Three faults of the first cuts of attempt 6 are worth keeping. With the units also trimmed in LG, the LG
gain at code 0 fell by up to 0.4 dB and gain_step reached 11.63 dB at ss_cold, so the units were switched
off in LG. In that cut the noise bench's operating point at ss_cold and code 0 also held out at 11 mV (NF
5.10 dB), a false DC solution that the later cuts did not reach. The pass that feeds the unit gates then
floated in LG, and the ac bench's operating point at LG code 2 at ss_cold came out with a gain of 2.8 dB
until that node was clamped.
