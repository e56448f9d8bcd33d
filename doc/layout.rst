Drawn core
==========

.. image:: core_layout.png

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
CEIL, where the switch ``xmrfsw`` (gate on CALB) connects it to OUT1. The switch sits in the
nMOS block beside the MR and MZ units. LVS merges the segments into one resistor and does not
compare its body.

Matching
--------

- The input pair is common-centroid in two rows (XYYX over YXXY by drain), with a dummy
  finger at each row end.
- The folding sinks are interdigitated in quads (XYYX and YXXY) around one XY line, with
  the VBN diode lines at top and bottom and a dummy at every line end.
- M6 and M6R are drawn as pairs of minimum-length fingers that share a drain, each pair on an
  island of the same shape, in the order M M R M M R M M with a dummy island at each end. The
  same island shape gives every unit the same diffusion length and stress.
- MZ, one unit, sits between the MR units, two on each side. Each of these units is one
  finger on its own island of the same shape, with a dummy island at each end of the group,
  at the end of the nMOS block that faces Cc.
- The output mirror is drawn ABBA (two 1 um fingers for each 2 um device) with dummies.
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
(Magic, capacitance only), with one MZ unit and the 32-segment ceiling, fed from the bias
block's schematic and loaded by the feedback network and 5 pF (bench
``benches/openloop.sp``).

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
     - 44 935 um2 (299.1 by 150.2 um)
   * - Wiring capacitance (pex)
     - 1.93 pF in all
   * - Layout fault ``tests/faults/tie_strip_kind.patch``
     - caught by DRC

The wiring on the nodes that set the poles is larger than the schematic's old estimates:

.. list-table:: Extracted wiring capacitance (``signoff extract signoff/core.toml core``)
   :header-rows: 1

   * - Net
     - Extracted
     - Former estimate
   * - X
     - 120 fF
     - 45 fF
   * - Y
     - 110 fF
     - 45 fF
   * - OUT1
     - 37 fF
     - 15 fF
   * - OUT
     - 75 fF
     - 60 fF
   * - Z
     - 44 fF
     - 10 fF
   * - CEIL
     - 23 fF
     - none

.. list-table:: Open-loop DC gain of the extracted core (core_dc_gain, at least 70 dB)
   :header-rows: 1

   * - Corner
     - 10 mV
     - 50 mV
     - 100 mV
   * - tt
     - 85.9 dB
     - 94.3 dB
     - 96.8 dB
   * - ss_cold
     - 86.8 dB
     - 93.4 dB
     - 96.1 dB
   * - ff_hot
     - 75.7 dB
     - 84.6 dB
     - 84.3 dB

The same bench on the schematic
(``signoff sim signoff/core.toml core_openloop --schematic --corner tt,ss_cold,ff_hot``)
gave 0.2 to 0.4 dB less at every point (worst 75.5 dB at ff_hot and 10 mV). The ceiling
switch costs about 4 dB at ff_hot: without ``xmrfsw`` the schematic gave 79.7 dB at 10 mV.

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
