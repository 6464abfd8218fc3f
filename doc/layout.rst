Layout
======

The half is drawn by `layout/lna_half.tcl` from Magic's SG13G2 device generators, one row of devices per
group, with a channel of metal3 tracks above each row and metal4 trunks to the right of the rows.
`layout/lna.tcl` places the half twice, mirrored about one vertical axis, and draws the straps that cross it
(vdd, vss, ibias, hg, t2, t1, t0) below the halves on metal3. It also joins each half's feedback return to its
input and its servo input to its output, as cells/lna.sp does. `make layout` runs both scripts in Magic and
adds the EXTBlock and nSD layers that Magic leaves off rppd and rhigh (`layout/resistor_marks.py`). GDS is
written to build/layout and is never committed.

.. image:: lna_layout.png

The picture is made by `make layout-png`.

The pair measures 738 x 611 um (0.451 mm2), the half 367 x 585 um. Every capacitor over 30 x 30 um is a set
of 30 x 30 um instances, drawn as the schematic writes it, with its top plate on in, x or out. The cascode
arrays of M2 and M4C, the injector and the trim PMOS are each drawn from one unit finger with shorted dummies
at the ends of the arrays, and each replica sits beside the device that it mirrors. Nothing is
common-centroid yet.

Routing
-------

Each terminal is a metal4 stub that runs up to its net's track in the channel above its row. The `down`
table sends chosen nets of a device to the channel below its row instead, so a net used by two neighbouring
rows meets in the channel between them and needs no trunk. A net that still spans several channels, or is a
port, gets a trunk. The signal devices sit at the right end of their rows, next to the trunks, and the signal
trunks are the nearest to the rows.

.. list-table::
   :header-rows: 1

   * - net
     - devices
     - where they meet
   * - x
     - drains of M2A and M2B, RL1 to RL4, top plates of C3 and CA
     - the channel above the M2 row, which carries no other net over the M2 array
   * - g3, g5
     - bottom plates of C3 and CA, the gate ends of RG3B and RG5, gates of M3 and M5
     - the bottom of the channel above the C3 row
   * - g4
     - bottom plates of CG1 to CG8, RG, gate of M4
     - the channel above the CG row
   * - d1
     - drain of MB, drain of M1, sources of the M2 array
     - the top of the channel below the M2 row
   * - s3, f1
     - RF1, RF2, SF, M3, MS1, MS2
     - the channel above the C3 row
   * - in, f2, s5, d4, out
     - the input capacitors and M1, CF and RF2, M5 and CC, M4 and M4C, the output devices and the pin
     - trunks

The M2 row sends its bias nets and its bulk rail down with d1, so that x has the channel above the row to
itself. Tracks of nets shared by two rows lie between those of the lower row's own nets and those of the upper
row's own nets, so that no stub crosses a stub of another net. The `uppermost` and `lowermost` lists move a
shared net to the top or bottom of its channel, where most of its stubs arrive, and the script stops with an
error if two stubs of different nets would then cross. A device whose gate goes down takes it from the lower
gate bar. RG3B and RG5 end on the follower gates at their top, next to the bottom-plate tabs of C3 and CA,
and CA has its tabs swapped left for right to keep its top plate next to RL4.

Sign-off of the drawn pair
--------------------------

`signoff/lna_pair.toml` lists the pair and the half with their layouts and their schematics, with corners
tt, ss_hot and ff_cold and one row on the pair alone, the DC level of the outputs. `signoff run
signoff/lna_pair.toml` gives zero DRC errors, an LVS match and a capacitance extraction of both cells, and
out_level is 50.7 % of vdd at tt (50.0 % at ss_hot, 51.3 % at ff_cold). The planted layout fault `ibias_strap_missing` leaves the ibias strap out of the pair,
and LVS catches it.

Extracted netlist
-----------------

Magic extracts each finger of a multi-finger transistor as a device of its own, 1,854 fingers in the pair
where the schematic has 130 devices. On that netlist the ac and noise benches took about 235 s each at tt,
against 16 and 15 s on the netlist that `make extracted` writes. `layout/merge_fingers.py` reads Magic's
netlist of each cell and writes `build/extracted/lna_merged.spice` and `lna_half_merged.spice`:

* fingers with the same gate, bulk, length and channel nets become one device with the kit's ng and the sums
  of their widths, junction areas and perimeters, named after the schematic device with those nets
  (xp_xin_xm1 for Xp, Xin, XM1), with the schematic's drain first;
* a coupling capacitor under 1 fF between two nets of one half is replaced by a capacitor of its value from
  each net to vss, and every capacitor between the halves is kept.

signoff/lna.toml lists these netlists as the extraction of lna and lna_half, so every binding row runs on
them, and the op bench reads the devices by those names.

Magic's fingers carry the kit's post-layout parameters (pre_layout=0) with ng=1 each. With ng=1 the kit's
model gives each finger about the gate capacitance that a whole device has per finger before layout: M1's
40 fingers hold 240 fF at its bias, the schematic's device 236 fF, and one device of 40 fingers with the
post-layout parameters 162 fF. The merged devices therefore take the pre-layout parameters, which keeps the
gate capacitance of Magic's netlist. At tt the merged netlist gave S11 of -7.55 and -7.22 dB (HG, LG), a least
HG gain of 11.89 dB and an NF of 3.00 dB on the floorplan before the present one, where Magic's own netlist
gave -7.33 and -7.07 dB, 11.78 dB and 3.04 dB.

Extracted capacitance
---------------------

`make layout-caps` prints the capacitance of each signal net in Magic's netlist of the pair. The table gives
its figures for one half of the extracted layout as committed with this document, against the wire loads
that the schematic estimated before the rows moved onto the extracted pair.

.. list-table::
   :header-rows: 1

   * - net
     - former estimate
     - extracted
     - of which to vss and vdd
   * - in
     - 40 fF
     - 132 fF
     - 80 fF
   * - x
     - 25 fF
     - 43 fF
     - 16 fF
   * - M3 gate (g3)
     - 10 fF
     - 21 fF
     - 18 fF
   * - M5 gate (g5)
     - 10 fF
     - 26 fF
     - 21 fF
   * - M4 gate (g4)
     - 20 fF
     - 147 fF
     - 115 fF
   * - M1 drain (d1)
     - 10 fF
     - 106 fF
     - 57 fF
   * - f2
     - 20 fF
     - 96 fF
     - 71 fF
   * - M3 source (s3)
     - 15 fF
     - 62 fF
     - 23 fF
   * - out
     - 30 fF
     - 172 fF
     - 37 fF
   * - M5 source (s5)
     - 15 fF
     - 133 fF
     - 95 fF
   * - M4 drain (d4)
     - 10 fF
     - 190 fF
     - 86 fF

Most of what is left belongs to the devices. A single 30 x 30 um MIM unit extracted alone gives 4.2 fF from
its top plate to the substrate, 10.4 fF from its bottom plate and 3.0 fF between the plates, none of which the
kit's MIM model holds. That accounts for about 100 fF of in, 107 fF of g4, 80 fF of f2 and of s5, 43 fF of
out and 13 fF of each follower gate. The generated devices extracted alone give the metal of their own
fingers: the M2 array couples x to d1 by 15 fF, and the gate of M4 carries 33 fF to vss.

Floorplan and the binding rows
------------------------------

The present floorplan took S11 at tt from -7.33 to -9.14 dB in HG and from -7.07 to -7.77 dB in LG, and the
least HG gain from 11.78 to 12.39 dB, on Magic's netlist of each layout at tt (ac, sp and noise benches).
The figures of every row at every corner on the merged netlist are in the README.

The nets that remain worth a femtofarad were found by adding 20 fF from one net to vss in both halves of
an extracted netlist of this floorplan and rerunning the sp bench (code 4) and the ac bench (code 0, the
least gain) at tt. That extraction had 47 fF on x, 25 fF on g3 and 29 fF on g5, and the table gives the
change for the added 20 fF, where a rise in S11 is a worse match.

.. list-table::
   :header-rows: 1

   * - net
     - S11, HG
     - S11, LG
     - least HG gain
   * - g3
     - +0.79 dB
     - +0.30 dB
     - -0.21 dB
   * - x
     - +0.72 dB
     - +0.25 dB
     - -0.23 dB
   * - g5
     - +0.65 dB
     - +0.23 dB
     - -0.25 dB
   * - f2
     - +0.18 dB
     - +0.15 dB
     - 0.00 dB
   * - in
     - +0.15 dB
     - +0.13 dB
     - 0.00 dB
   * - g4
     - +0.14 dB
     - +0.12 dB
     - -0.01 dB
   * - out
     - 0.00 dB
     - 0.00 dB
     - -0.09 dB
   * - s5
     - 0.00 dB
     - 0.00 dB
     - -0.09 dB

The follower gates and x still cost the most for each femtofarad, but what is left of their wiring is about
15 fF on x and 6 fF on each gate. S11 in LG would gain about 0.35 dB if that wiring were removed altogether,
so the LG match cannot reach -9 dB by floorplan alone.
