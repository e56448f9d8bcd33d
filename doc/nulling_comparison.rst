Tracking nulling resistor against a fixed resistor
==================================================

The nulling resistor of the op-amp is MZ, one MRU in triode whose gate comes from the
replica stack, in parallel with the switched rppd ceiling (30 segments of w=0.5u l=24u
and the 3/0.13 um switch gated by CALB). We compare it with the simplest alternative, one
fixed rppd from Z to OUT1 in place of MZ, ceiling and switch. Both run in the loop bench
on the schematic, and everything but the nulling resistor is the same circuit.

``tools/fixed_nulling_netlist.py CELLS TARGET --segments N`` writes the fixed copy of
the loop bench's ``sense_open`` as a chain of N segments of the ceiling's own unit
(48 squares, which the loop bench reads as 12.9 kOhm at tt). The value therefore moves
with the resistor corner as the ceiling does, and the count is the only choice. The copy leaves out the switch
that a fixed resistor would also need to open during calibration, so the fixed design is
compared without the switch's on-resistance (up to 57 kOhm at ss_cold and 10 mV).

The figures are those of ``benches/post_loop.py`` (``doc/loop_mismatch.rst``): the least
phase margin over every unity crossing of the loop gain, k = R_Z gm2 with R_Z from the Cc
branch, and the plateau at which the nulling zero flattens the loop gain.

Choosing the fixed value
------------------------

``make fixed_sweep`` ran the fixed copy with 16 to 80 segments, without mismatch, at tt,
ss_cold, ff_hot and the eight crossings of ``crossings/crossings.toml``, at 10, 20, 50 and
100 mV input and IBIAS of 250 nA, 44 runs a count.

========  ==============  ==================  ==================  =======  ============
Segments  R_Z at tt       Worst PM (deg)      Where               Least k  Plateau
========  ==============  ==================  ==================  =======  ============
16        201 kOhm        77.9                ff_hot_low 100 mV   4.89     0.17
24        304 kOhm        81.2                ff_hot_low 100 mV   7.42     0.30
32        409 kOhm        84.6                ff_hot_low 100 mV   9.99     0.42
34        436 kOhm        85.5                ff_hot_low 100 mV   10.64    0.45
36        463 kOhm        86.3                ff_hot_low 100 mV   11.29    0.48
38        490 kOhm        87.2                ff_hot_low 100 mV   11.95    0.51
40        516 kOhm        88.0                ff_hot_low 100 mV   12.61    0.54
48        625 kOhm        91.4                ff_hot_low 100 mV   15.28    0.67
56        736 kOhm        94.8                ff_hot_low 100 mV   18.00    0.80
64        848 kOhm        98.3                ff_hot_low 100 mV   20.77    0.93
68        905 kOhm        100.0               ff_hot_low 100 mV   22.18    0.99
72        963 kOhm        81.6                ss_cold_high 50 mV  23.59    1.06
80        1079 kOhm       30.6                ss_cold_high 20 mV  26.46    1.20
========  ==============  ==================  ==================  =======  ============

The plateau is the largest over the 44 runs, always at ss_cold_high, where gm1 and the wcs
resistors are both highest. k stays above 4.8 for every count, so it never decides.

The worst phase margin rises with the count until the plateau nears one, and then falls
off a cliff. Below one the loop gain crosses unity while its phase returns from -90
degrees toward zero, so the margin reads above 90 degrees. Once the plateau passes one,
the crossover jumps into the MHz range, where the OUT1, mirror and INN poles take the
phase. The largest worst margin with k of 1.5 or more is therefore 68 segments, right at
the cliff. That count without mismatch at ss_cold and IBIAS of 300 nA gave a plateau of
1.16, a crossover of 1.3 MHz and 55.0 degrees. A margin above 90 degrees buys nothing
here, so we also held the fixed resistor to the bound that the project holds the tracking
design to, a plateau of 0.5 or less (the loop_plateau row). The fixed resistor is the count
with the largest worst margin among those that keep k at 1.5 or more and the plateau at
0.5 or less over the sweep: 36 segments, 463 kOhm at tt. ``tools/nulling_compare.py``
makes this choice, and the Makefile's ``FIXED_SEGMENTS`` holds it.

Comparison
----------

``make compare`` runs both designs (``curves/compare.toml``, which includes the crossing
configuration and adds the fixed-resistor bench) in two groups:

- tt, ss_cold and ff_hot with 20 mismatch samples of the sign-off seeds, at 10, 20, 50
  and 100 mV input and IBIAS of 200, 250 and 300 nA, 240 runs a design and bias current.
- the eight crossings without mismatch at the same inputs and 250 nA, 32 runs a design.

Each entry is the worst over its group, with the run where it fell.

===========================  ===========  ==============================  =============================  =============================
Group                        Design       Worst PM (deg)                  Least k                        Largest plateau
===========================  ===========  ==============================  =============================  =============================
20 samples, 200 nA           tracking MZ  73.2, ff_hot 100 mV sample 19   1.93, ff_hot 100 mV sample 8   0.31, ss_cold 10 mV sample 3
20 samples, 200 nA           fixed        81.6, ff_hot 100 mV sample 19   7.27, ff_hot 100 mV sample 19  0.40, ss_cold 50 mV sample 2
20 samples, 250 nA           tracking MZ  74.4, ff_hot 100 mV sample 8    2.73, ff_hot 100 mV sample 8   0.39, ss_cold 10 mV sample 3
20 samples, 250 nA           fixed        85.2, ff_hot 100 mV sample 19   10.51, ff_hot 100 mV sample 19 0.50, ss_cold 50 mV sample 2
20 samples, 300 nA           tracking MZ  74.9, ff_hot 100 mV sample 8    3.44, ff_hot 100 mV sample 8   0.47, ss_cold 10 mV sample 3
20 samples, 300 nA           fixed        88.0, ff_hot 100 mV sample 19   13.65, ff_hot 100 mV sample 19 0.59, ss_cold 100 mV sample 2
8 crossings, 250 nA          tracking MZ  75.9, ff_hot_low 100 mV         3.74, ff_hot_low 100 mV        0.30, ss_cold_high 10 mV
8 crossings, 250 nA          fixed        86.3, ff_hot_low 100 mV         11.29, ff_hot_low 100 mV       0.48, ss_cold_high 50 mV
===========================  ===========  ==============================  =============================  =============================

Every run of both designs crossed unity once. The same run gives the tracking design's
sign-off rows with the bias current swept as well: phase_margin_mismatch 73.25 degrees,
nulling_ratio_mismatch 1.929 and loop_plateau 0.467, all met.

Where each is better
--------------------

On today's first stage the fixed resistor is better in phase margin and in k in every
group. Its worst margin is 8 to 13 degrees higher, and its least k is 7.3 against 1.93.
The tracking MZ lowers R_Z as the second-stage current and gm2 rise, which is what holds k
constant, but at ff_hot and 100 mV that puts its zero near the output pole and its k within
0.43 of the 1.5 bound in the worst sample at 200 nA. The fixed resistor's k moves only
with gm2 and the resistor corner. Even at the crossings that set the resistors against
the devices (ss_cold_bcs, ff_hot_wcs) it stays at 11.3 or more, because 463 kOhm lies far
above 1.5/gm2, so no run showed the case that tracking guards against.

The tracking MZ is better in the plateau and in its margin from the cliff. Its plateau
stays at 0.47 or less in every run, within the loop_plateau row, while the fixed
resistor reaches 0.59 at ss_cold and 300 nA, beyond it. The fixed resistor's plateau is
gm1 R_Z / 8 with R_Z set by process and temperature alone, so it grows with the bias
current and with gm1, and the sweep shows the margin falling from 100 to 31 degrees
between a plateau of 0.99 and 1.20. The fixed value is therefore tied to gm1 and to the
bias current, and it must be chosen again whenever the first stage changes. Twenty
samples bound neither design's tails.

Run
---

Both tables come from the schematic of the design at commit 2b3e545, with the benches
and tools described here. ``make fixed_sweep`` (572 runs) took 27 minutes of CPU, and
``make compare`` (1,540 runs) took 76 minutes of CPU and 27 minutes on three cores.
``make compare`` writes its table to ``build/compare/table.rst`` and redraws
``doc/phase_margin.png``. The sweep ran before both loop decks got their longer
transient operating point (``doc/failures.rst``). No run of the sweep had OUT more than
40 mV from 8 times the input.
