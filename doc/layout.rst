Drawn core
==========

.. figure:: core_layout.png

   The drawn core, ``build/gds/core.gds`` from ``make layout``, pictured by ``make png``.

The core (``cells/core.spice`` with ``cells/opamp.spice`` and ``cells/trim_dac.spice``)
is drawn by ``layout/core.py``, one gdstk script that draws every device from the kit's
layers and carries its own SG13G2 spacings. ``make layout`` writes
``build/gds/core.gds``. Before it draws anything, the script compares its device table
with the netlists and stops on any difference in kind, width, length or finger count.

Every line of devices is built from that table (``DEVICES`` and ``CAPS`` in the script), so a
new width, length or finger count is an edit of one entry there and in the netlist. The tail
fingers sit at both ends of one strip with the cascode fingers between them, and they fall
back to separate strips when the finger widths differ. The input pair takes half its fingers
in each of its two rows. The folding sinks are drawn with ``SINK_FINGERS_PER_LINE`` fingers of
each sink a line, and the VBN diode is split over the top and bottom lines. The ceiling
resistor's segment count and length are one entry of the table each.

Magic extracts every drawn finger as one instance, and the whole-circuit transient's CPU time
grows with their number. Where the matching allows, a device is therefore drawn with fewer,
wider fingers than its ``ng``, and LVS merges the parallel fingers back into the schematic's
device:

.. list-table:: Devices drawn with other fingers than the netlist's
   :header-rows: 1

   * - Device
     - Netlist
     - Drawn
   * - Folding sinks ``xmsinkx``, ``xmsinky``
     - 20 fingers of 0.7/30 um each
     - 10 fingers of 1.4/30 um each
   * - VBN diode ``xmbiasd``
     - 8 fingers of 0.7/30 um
     - 4 fingers of 1.4/30 um
   * - DAC cascodes ``xmc5`` to ``xmc2``
     - 32, 16, 8 and 4 fingers of 1/2 um
     - 8, 4, 2 and 1 fingers of 4/2 um
   * - DAC cascode ``xmc1``
     - 2 fingers of 1/2 um
     - 1 finger of 2/2 um

The diode keeps the sinks' finger width, so the 20:8 ratio does not depend on the narrow-width
shift of the model. The DAC cascodes keep the current density of the 1u/2u finger, and a few
millivolts of narrow-width shift in their VGS moves only the VSD of the 8 um long units.
The input pair stays at 10 um fingers because the models show a step in VSG between 20 and
40 um of finger width, and the tail stays at the 4 um fingers of the VBP reference. The unit
sources, M6, M6R, MR and MZ are units and stay so.

Floor plan
----------

The core is a set of blocks on both sides of a horizontal routing channel. Each block is
a stack of device lines inside its own tie ring, with a tie strip between every two
lines. Every net that leaves a block rides an M3 riser to the channel, where each net has
one M4 track. Ports are labelled on their M4 tracks at the left edge.

Above the channel, from left to right:

- the DAC array: the unit sources and their cascodes,
- the input stage: the tail and the input pair,
- the folding sinks with the VBN diode.

Below it:

- the DAC steering switches and gate-drive pMOS,
- the op-amp's other pMOS (M7, the output mirror, the auxiliary loads, the CAL inverters and
  the pMOS plate clamp),
- the op-amp's other nMOS (M6 with its replica M6R, cascodes, auxiliary devices, MZ with its
  replica MR, the nMOS plate clamp and every inverter nMOS),
- the capacitors Cc, Ccx and Ccy (cap_cmim), with Cc next to the end of the nMOS block
  that holds MZ,
- the ceiling resistor in its own substrate tie ring.

A block below the channel is moved to the right until its own risers fit between those that
come down from above.

The ceiling resistor is a row of straight rppd segments (``xrf_1`` and up) at 1 um pitch,
joined in series by Metal1 alternately at the top and the bottom, under one pSD, SalBlock and
EXTBlock. The script draws EXTBlock (111/0) over the heads and the body as the kit's PCell
does, because Magic recognises an rppd body only under it. One end rises to Z and the other to
ZF, where the switch ``xmzs`` (gate on CALB) connects it to OUT1. The switch sits in the
nMOS block beside the MR and MZ units. LVS merges the segments into one resistor and does not
compare its body.

Matching
--------

- The input pair is common-centroid in two rows of twelve 10/5.5 um fingers (XYYXXY..
  over YXXYYX.. by drain, six fingers of each device a row), with a dummy finger at each
  row end.
- The folding sinks are interdigitated in five lines, XYYX and YXXY alternately, with the
  VBN diode lines (two fingers each) at top and bottom and a dummy at every line end.
- M6 and M6R are drawn as pairs of minimum-length fingers that share a drain, each pair on an
  island of the same shape, in the order M M R M M R M M with a dummy island at each end. The
  same island shape gives every unit the same diffusion length and stress.
- MZ, one unit, sits between the MR units, two on each side. Each of these units is one
  finger on its own island of the same shape, with a dummy island at each end of the group,
  at the end of the nMOS block that faces Cc.
- The output mirror is drawn ABBA (two 2/6 um fingers for each 4 um device) with dummies.
- The DAC units are drawn in a 6 by 6 plan (``UNIT_PLAN``) of islands of one shape, each
  with two 1u/8u fingers that share the middle diffusion, at a pitch of 18.06 um along the
  lines and 8.16 um between them. Every unit line gets the same number of Metal2 tracks, so
  the lines sit at one pitch. Bits 5 to 2 are point-symmetric about the array centre, which
  the script checks before it draws, so their centroids lie exactly on it. Bit 1, bit 0 and
  the half unit take three of the four places around the centre, and a dummy island takes
  the fourth. Bit 0 is one finger with its drain at the end of its island and a dummy finger
  on the shared diffusion, which keeps the island's shape. Two more dummy islands fill
  opposite corners, and every line ends in a dummy finger.

.. list-table:: DAC centroids in the drawing against the array centre (um, x along the lines)
   :header-rows: 1

   * - Bits
     - x
     - y
   * - 5, 4, 3, 2
     - 0
     - 0
   * - 1
     - -9.03
     - -4.08
   * - 0
     - +4.84
     - +4.08
   * - half unit
     - +9.03
     - -4.08

The offsets of bit 1, bit 0 and the half unit are half a place or less in each direction,
where the first drawing had bit 0 and the half unit at the ends of their lines, 67 and 68 um
from the centre.

Every dummy sits on its own active island with all four terminals on its supply. LVS
drops only dummies whose terminals are all on one net, so a dummy that shares a drain
diffusion with a signal net is counted as a device.

Rules that we measure ourselves
-------------------------------

``tools/layout_rules.py`` (``make rules``, part of ``make check``) measures two of the
kit's rules on ``build/gds/core.gds`` and fails on any violation, on a missing or
unreadable GDS and on a cell with nothing to measure.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Limit
   * - LU.b
     - N+ Activ outside NWell, substrate ties (Activ in pSD with a contact)
     - every point within 20 um of a tie
   * - wide space
     - Metal1
     - 0.22 um beside a line wider than 0.3 um over a parallel run above 1 um
   * - wide space
     - Metal2 to Metal5
     - 0.24 um beside a line wider than 0.39 um over a parallel run above 1 um
   * - wide space
     - Metal1 to Metal5
     - 0.6 um where width and parallel run both pass 10 um
   * - wide space
     - TopMetal2
     - 5 um beside a line wider than 5 um over a parallel run above 50 um

The wide part of a shape is what remains after an opening by the width, and the space is
taken between facing edges, with the area between them assumed empty.

Results
-------

All figures come from ``signoff run signoff/core.toml -j 2`` on the extracted core
(Magic, capacitance only), fed from the bias block's schematic and loaded by the feedback
network and 5 pF (bench ``benches/openloop.sp``). The drawing holds the devices of the
second pass: the 16/4 um tail, the 120/5.5 um pair, the 14/30 um sinks, one MZ unit, the
2.4 pF Cc and the twelve-segment ceiling.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit's KLayout deck)
     - 0 errors
   * - LVS
     - match
   * - Own rule script (``make rules``)
     - 0 violations
   * - Area
     - 63 364 um2 (415.1 by 152.6 um)
   * - MOS instances in Magic's netlist
     - 277, of which 47 are shorted dummies (87 after ``make merged``)
   * - Wiring capacitance (pex)
     - 2.37 pF in all
   * - Layout fault ``tests/faults/tie_strip_kind.patch``
     - caught by DRC (LU.b and Cnt.g1)

The core is 42 % larger than the drawing of the first-pass devices (299.1 by 150.2 um). The sink
block sets the width, because each of its lines holds six fingers of 30 um length with the
dummies. The longer bars over the larger pair and sinks raise the wiring on X and Y:

.. list-table:: Extracted wiring capacitance (``signoff extract signoff/core.toml core``)
   :header-rows: 1

   * - Net
     - Extracted
     - First-pass devices
   * - X
     - 185 fF
     - 120 fF
   * - Y
     - 168 fF
     - 110 fF
   * - OUT1
     - 38 fF
     - 37 fF
   * - OUT
     - 94 fF
     - 75 fF
   * - Z
     - 66 fF
     - 44 fF
   * - ZF
     - 28 fF
     - 23 fF

.. list-table:: Open-loop DC gain of the extracted core (core_dc_gain, at least 70 dB)
   :header-rows: 1

   * - Corner
     - 10 mV
     - 50 mV
     - 100 mV
   * - tt
     - 92.0 dB
     - 100.3 dB
     - 102.7 dB
   * - ss_cold
     - 92.2 dB
     - 98.8 dB
     - 101.4 dB
   * - ff_hot
     - 83.9 dB
     - 91.5 dB
     - 90.0 dB

These come from ``signoff run signoff/core.toml`` in the ``.ci/run`` of commit 5dc85f7,
with the 4u/6u output mirror, and so does the area in the table of checks. The instance
count and the wiring capacitances come from the drawing with the 4u/12u mirror that
preceded it, whose core_dc_gain was 84.6 dB at ff_hot and 10 mV. The mirror's fingers are the only change between the two drawings, and
``signoff run signoff/core.toml`` passed DRC, LVS and the fault on both.

The models configuration, ``signoff/luzsensetrim.toml``, lists the core as a cell with
this layout, so every bench there that instantiates ``core`` simulates the extracted
netlist. The loop and full benches probe OUT1, Z and COMMON, which are nets of the core
so that they keep their names in the extracted netlist. Three benches need device
currents or a cut inside the op-amp and run on generated schematic copies instead
(``local_loop``, ``trim_transfer`` and ``clamp_leak``).

Merged netlist (trial)
----------------------

Magic extracts every finger as its own instance, 296 MOS instances in the core drawn
before the second pass against about 120 devices in the schematic, and a whole-circuit
run spends most of its time on them. ``make merged`` writes
``build/extracted/core_merged.spice`` from Magic's netlist (``signoff extract``) with
``tools/merge_fingers.py``:

- Fingers that share the model, length, gate, bulk and the pair of drain and source nets
  (in either order) become one instance of the summed width, finger count, junction
  areas and perimeters. A finger whose drain and source are swapped adds its source
  area to the drain side of the first finger.
- An instance whose four terminals sit on one net is a shorted dummy and is dropped (38
  in that drawing).
- Every capacitance and every other line is kept as Magic wrote it.

That drawing gave 86 instances. On it the two runs of the full bench at tt (SNSN on VSS
and 10 mV above it) took 108 s of CPU against 231 s with Magic's netlist, and the full,
loop, openloop, noise and step benches at the three corners with two mismatch samples
took 14 CPU-minutes against 32. Without
mismatch the figures agreed with Magic's netlist to the printed digits of gain, power,
DC gain and noise, and the trimmed offset at tt to 0.02 uV (``signoff sim`` of both
configurations, runs kept in ``build/cmp_merged`` and ``build/cmp_magic``).

A mismatch sample of the merged netlist is not the same part as the sample of the same
number in Magic's netlist, because the kit draws one set of deviations per instance.
The kit scales the threshold and mobility deviations as 1/sqrt(m l w), so one instance
of the summed width has the spread of its fingers. Its width and length deviations
(4 nm and 2 nm a draw) are drawn once for the merged instance, which understates the
width term and overstates the length term of a many-finger device against separate
fingers. For M6 (twelve 0.3/0.13 um units) the threshold term, about 5.7 mV for the
whole device, is far larger than either.

The sign-off configuration still simulates Magic's own netlist. With ``extracted`` set,
signoff checks at every run that the project's netlist matches the schematic, and the
planted DAC fault, a schematic-only slip that the model bench must see against the
unchanged drawing, would then fail that check instead of moving the model's figure.
