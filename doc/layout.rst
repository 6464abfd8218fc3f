Layout
======

The half is drawn by `layout/lna_half.tcl` from Magic's SG13G2 device generators, one row of devices per
group, each signal and bias net on a trunk of its own beside the rows. `layout/lna.tcl` places the half twice,
mirrored about one vertical axis, and draws the straps that cross it (vdd, vss, ibias, hg, t2, t1, t0) below
the halves on metal3. It also joins each half's feedback return to its input and its servo input to its
output, as cells/lna.sp does. `make layout` runs both scripts in Magic and adds the EXTBlock and nSD layers
that Magic leaves off rppd and rhigh (`layout/resistor_marks.py`). GDS is written to build/layout and is
never committed.

.. image:: lna_layout.png

The picture is made by `make layout-png`.

The pair measures 788 x 638 um (0.503 mm2), the half 392 x 612 um. Every capacitor over 30 x 30 um is a set
of 30 x 30 um instances, drawn as the schematic writes it, with its top plate on in, x or out. The cascode
arrays of M2 and M4C, the injector and the trim PMOS are each drawn from one unit finger with shorted dummies
at the ends of the arrays, and each replica sits beside the device that it mirrors. Nothing is
common-centroid yet.

Sign-off of the drawn pair
--------------------------

`signoff/lna_pair.toml` lists the pair with its layout and its schematic (a copy without the estimated wire
loads, which LVS takes for ideal elements), with corners tt, ss_hot and ff_cold and one row on the pair
alone, the DC level of the outputs. `signoff run signoff/lna_pair.toml` gives zero DRC errors, an LVS match
and a capacitance extraction, and out_level is 50.7 % of vdd at tt (50.0 % at ss_hot, 51.3 % at ff_cold).
The planted layout fault `ibias_strap_missing` leaves the ibias strap out of the pair, and LVS catches it.

Extracted capacitance
---------------------

`make layout-caps` prints the capacitance of each signal net in the netlist that signoff extracts. The
estimated wire loads are the `cparasitic` instances of the schematic.

.. list-table::
   :header-rows: 1

   * - net
     - estimated in the schematic
     - extracted
     - of which to vss and vdd
   * - in
     - 40 fF
     - 131 fF
     - 77 fF
   * - x
     - 25 fF
     - 74 fF
     - 36 fF
   * - out
     - 30 fF
     - 180 fF
     - 40 fF
   * - M3 gate (g3)
     - 10 fF
     - 38 fF
     - 24 fF
   * - M5 gate (g5)
     - 10 fF
     - 41 fF
     - 25 fF

About 100 fF of the figure on in and 40 fF on out come from the MIM instances themselves (the top plate to
the substrate and the fringe between the plates), which the kit's MIM model leaves out.

The binding rows on the extracted pair
--------------------------------------

`make drawn` runs the ac, sp and noise benches at tt on the extracted pair with its 150 fF pads
(`layout/lna_drawn.toml`). On the layout as committed with this document it gives a least HG gain of
11.8 dB over the band and codes (13.7 dB on the schematic), S11 of -7.3 dB in HG and -7.1 dB in LG
(-13.6 and -10.4 dB), NF of 3.04 dB (3.00 dB), a step of 9.5 to 11.1 dB and K of 3.1 and 11.6. The wiring on
in, x, out and the two follower gates costs the gain and the match, so the binding rows of
`signoff/lna.toml` still run on the schematic, and the drawn pair is listed in `signoff/pending`.
