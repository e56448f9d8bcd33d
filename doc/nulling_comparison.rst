Tracking nulling resistor against a fixed resistor
==================================================

The nulling resistor of the op-amp is MZ, one MRU in triode whose gate comes from the
replica stack, in parallel with the switched rppd ceiling (12 segments of w=0.5u l=24u
and the 3/0.13 um switch gated by CALB). We compare it with the simplest alternative, one
fixed rppd from Z to OUT1 in place of MZ, ceiling and switch. Both run in the loop bench
on the schematic, and everything but the nulling resistor is the same circuit, including
the first stage sized for noise and Cc of 2.4 pF.

``tools/fixed_nulling_netlist.py CELLS TARGET --segments N`` writes the fixed copy of
the loop bench's ``sense_open`` as a chain of N segments of the ceiling's own unit
(48 squares, which the loop bench reads as 12.5 kOhm at tt). The value therefore moves
with the resistor corner as the ceiling does, and the count is the only choice. The copy
leaves out the switch that a fixed resistor would also need to open during calibration, so
the fixed design is compared without the switch's on-resistance.

The figures are those of ``benches/post_loop.py`` (``doc/loop_mismatch.rst``): the least
phase margin over every unity crossing of the loop gain, k = R_Z gm2 with R_Z from the Cc
branch, and the plateau at which the nulling zero flattens the loop gain.

Choosing the fixed value
------------------------

``make fixed_sweep`` ran the fixed copy with 8 to 32 segments, without mismatch, at tt,
ss_cold, ff_hot and the eight crossings of ``crossings/crossings.toml``, at 10, 20, 50 and
100 mV input and IBIAS of 250 nA, 44 runs a count.

========  ==============  ==================  ====================  =======  ============
Segments  R_Z at tt       Worst PM (deg)      Where                 Least k  Plateau
========  ==============  ==================  ====================  =======  ============
8         99 kOhm         67.2                ff_cold_high 100 mV   2.40     0.00
12        149 kOhm        72.1                ff_cold_high 100 mV   3.61     0.13
14        174 kOhm        74.5                ff_cold_high 100 mV   4.22     0.22
16        199 kOhm        76.2                ff_hot_low 100 mV     4.83     0.29
17        211 kOhm        77.0                ff_hot_low 100 mV     5.13     0.32
18        224 kOhm        77.8                ff_hot_low 100 mV     5.44     0.35
19        236 kOhm        78.6                ff_hot_low 100 mV     5.74     0.38
20        249 kOhm        79.5                ff_hot_low 100 mV     6.05     0.41
21        262 kOhm        80.3                ff_hot_low 100 mV     6.35     0.44
22        274 kOhm        81.1                ff_hot_low 100 mV     6.66     0.47
23        287 kOhm        81.9                ff_hot_low 100 mV     6.96     0.50
24        299 kOhm        82.7                ff_hot_low 100 mV     7.27     0.53
32        401 kOhm        88.9                ff_hot_low 100 mV     9.74     0.75
========  ==============  ==================  ====================  =======  ============

The plateau is the largest over the 44 runs, at ss_cold_high from 12 segments up, where
gm1 and the wcs resistors are both highest. k stays at 2.4 or more for every count, so it
never decides.

The worst phase margin rises with the count, from 67 degrees at 8 segments to 89 at 32,
and the plateau rises with it. A margin near 90 degrees buys little, and a plateau that
passes one moves the crossover into the MHz range, where the OUT1, mirror and INN poles
take the phase (on the former first stage the margin fell from 100 to 31 degrees between
a plateau of 0.99 and 1.20). We therefore hold the fixed resistor to the bound that the
project holds the tracking design to, a plateau of 0.5 or less (the loop_plateau row).
The fixed resistor is the count with the largest worst margin among those that keep k at
1.5 or more and the plateau at 0.5 or less over the sweep: 23 segments, 287 kOhm at tt,
with a plateau of 0.497 at ss_cold_high and 50 mV. Without the plateau bound the pick
would be 32 segments, the longest chain swept. ``tools/nulling_compare.py`` makes this
choice, and the Makefile's ``FIXED_SEGMENTS`` holds it.

The plateau now grows 1.6 times as fast with the count as on the former first stage,
because gm1 is about twice as high, so the pick fell from 36 segments to 23.

Comparison
----------

``make compare`` runs both designs (``curves/compare.toml``, which includes the crossing
configuration and adds the fixed-resistor bench) in two groups:

- tt, ss_cold and ff_hot with 20 mismatch samples of the sign-off seeds, at 10, 20, 50
  and 100 mV input and IBIAS of 200, 250 and 300 nA, 240 runs a design and bias current.
- the eight crossings without mismatch at the same inputs and 250 nA, 32 runs a design.

Each entry is the worst over its group, with the run where it fell.

===========================  ===========  ==============================  ==============================  ==============================
Group                        Design       Worst PM (deg)                  Least k                         Largest plateau
===========================  ===========  ==============================  ==============================  ==============================
20 samples, 200 nA           tracking MZ  67.5, ff_hot 100 mV sample 19   1.44, ff_hot 100 mV sample 4    0.22, ss_cold 10 mV sample 11
20 samples, 200 nA           fixed        77.8, ff_hot 100 mV sample 19   4.60, ff_hot 100 mV sample 19   0.43, ss_cold 50 mV sample 15
20 samples, 250 nA           tracking MZ  68.0, ff_hot 100 mV sample 17   2.04, ff_hot 100 mV sample 4    0.31, ss_cold 10 mV sample 11
20 samples, 250 nA           fixed        80.8, ff_hot 100 mV sample 19   6.62, ff_hot 100 mV sample 19   0.51, ss_cold 20 mV sample 15
20 samples, 300 nA           tracking MZ  67.5, ff_hot 100 mV sample 17   2.58, ff_hot 100 mV sample 4    0.41, ss_cold 10 mV sample 11
20 samples, 300 nA           fixed        82.7, ff_hot 100 mV sample 19   8.58, ff_hot 100 mV sample 19   0.59, ss_cold 50 mV sample 15
8 crossings, 250 nA          tracking MZ  65.8, ff_cold_high 100 mV       2.26, ff_hot_low 100 mV         0.12, ss_cold_bcs 10 mV
8 crossings, 250 nA          fixed        81.9, ff_hot_low 100 mV         6.96, ff_hot_low 100 mV         0.50, ss_cold_high 50 mV
===========================  ===========  ==============================  ==============================  ==============================

Every run of both designs crossed unity once. The same run gives the tracking design's
sign-off rows with the bias current swept as well: phase_margin_mismatch 67.49 degrees and
loop_plateau 0.414, both met, and nulling_ratio_mismatch 1.442, missed. Three samples fall
below k of 1.5, all at ff_hot, 100 mV and 200 nA (1.442, 1.460 and 1.483, against 1.627
without mismatch). At 250 nA, the bias current of sign-off, the least k is 2.04.

Where each is better
--------------------

On the final first stage the fixed resistor is better in phase margin and in k in every
group. Its worst margin is 10 to 16 degrees higher, and its least k is 4.60 against 1.44.
The tracking MZ lowers R_Z as the second-stage current and gm2 rise, which is what holds k
constant, but at ff_hot and 100 mV that puts its zero near the output pole. At 200 nA its
k falls below the 1.5 bound in three of the 20 samples, while the fixed resistor's k moves
only with gm2 and the resistor corner. Even at the crossings that set the resistors
against the devices (ss_cold_bcs, ff_hot_wcs) the fixed resistor's k stays at 6.96 or
more, because 287 kOhm lies far above 1.5/gm2, so no run showed the case that tracking
guards against.

The tracking MZ is better in the plateau. Its plateau stays at 0.41 or less in every run,
within the loop_plateau row, while the fixed resistor reaches 0.51 with mismatch at 250 nA
and 0.59 at ss_cold and 300 nA, beyond it. The fixed resistor's plateau is set by gm1 and
by R_Z from process and temperature alone, so it grows with the bias current and with gm1.
The fixed value is therefore tied to the first stage and to the bias current, and it had to
be chosen again for the noise-sized first stage (36 segments before, 23 now). Twenty
samples bound neither design's tails.

Run
---

Both tables and ``doc/phase_margin.png`` come from the schematic of the design at commit
96b327b, with the benches and tools described here, at ``COMPARE_JOBS=2``. ``make
fixed_sweep`` (572 runs) took 27 minutes of CPU, and ``make compare`` (1,576 runs) took 77
minutes of CPU and 42 minutes on two cores. ``make compare`` writes its table to
``build/compare/table.rst`` and redraws ``doc/phase_margin.png``.

The comparison ran on the design of commit 96b327b, whose output mirror was 4u/12u. The
final design has a 4u/6u mirror (``doc/failures.rst``), which raised the tracking design's
phase margin at ff_hot and 100 mV from 69.2 to 73.3 degrees without mismatch on the
schematic, and it leaves k unchanged. The comparison was not rerun on it.
