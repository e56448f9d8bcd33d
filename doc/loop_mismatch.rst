Loop under mismatch
===================

The nulling resistor of the op-amp is MZ, one MRU in triode whose gate comes from the
replica stack, in parallel with a fixed rppd ceiling RF. RF is a chain of equal segments
(0.5 um wide, 24 um long, 48 squares) in series with an nMOS switch of 3/0.13 um gated by
CALB, so the ceiling opens while CAL is high, as MZ does. MZ alone sets R_Z where it
conducts well, at the top of the input range, and one MRU in place of the former two
doubles k = R_Z gm2 there. RF takes over where MZ runs away, at the bottom of the input range
and in parts whose M6 and M6R units are far apart.

Above the nulling zero the loop gain flattens at gm1 (R_Z - 1/gm2) / 8. We hold this
plateau at 0.5 or less, which bounds the ceiling at

    RF <= 4/gm1 + 1/gm2

at ss_cold with wcs resistors, where gm1 is largest and rppd is highest. The switch's
on-resistance counts in RF. At ff_hot with bcs resistors rppd is 0.84 of its ss_cold value,
which lowers k at 100 mV, where k is least.

Sizing
------

Operating points at the nominal corner (schematic, 10 mV input for gm2, 50 mV for gm1).

=======  =========  =========  ==================  ===============================
Corner   gm1 (uS)   gm2 (uS)   Segment (kOhm)      Switch on-resistance (kOhm)
=======  =========  =========  ==================  ===============================
tt       14.7       45.4       12.33               0.7
ss_cold  18.3       56.7       13.43               57 (13 at 100 mV)
ff_hot   12.2       37.8       11.27               0.3
=======  =========  =========  ==================  ===============================

With the first stage of the noise pass (1 uA tail) the bound at ss_cold is
4/18.3 uS + 1/56.7 uS = 236 kOhm. Twelve segments give 161 kOhm there, and the switch,
whose gate sees only 0.53 V over OUT1, adds 57 kOhm at 10 mV input, 218 kOhm in all. A
switch of 0.3/0.13 um let the phase margin fall to 31 degrees at ss_cold and 10 mV, so it
is ten times wider. RF is written as one instance a segment, so the count is the only
thing to change when gm1 moves. With the first stage before the noise pass (gm1 of
9.06 uS at ss_cold) the bound was 459 kOhm and the ceiling had 30 segments.

Measurements
------------

The loop bench (``benches/loop.sp``, Tian's two injections at OUT) prints these figures
through ``benches/post_loop.py`` and ``luzsensetrim/measure.py``.

=============  ==================================================================================
Figure         Meaning
=============  ==================================================================================
pm_deg         Least phase margin over every unity crossing of |T|, 180 degrees plus the phase
               unwrapped from the lowest frequency
crossings      Number of unity crossings. More than one means |T| rises back over one
crossover_khz  First unity crossing
plateau        Largest sqrt(|T|^2 - (f_u/f)^2) from 2 to 20 times f_u, where f_u is f |T| at
               |T| = 10. Where |T| rises back through one, at least the highest |T| past that
k              R_Z gm2, with R_Z from the Cc branch, so it includes MZ, RF and the switch
=============  ==================================================================================

The plateau is the level that the nulling zero adds to the integrator in quadrature, and it
reads zero where the far poles keep |T| below the integrator throughout (at ff_hot and 50 mV
or more, where the zero sits near the output pole). It is read from f_u and not from the
crossover, so that a plateau above one, whose crossover lies beyond it, still reads above
one. On the former circuit at ss_cold and 10 mV it gives 0.94 without mismatch, which is the
0.93 estimated from gm1 R_Z / 8.

Sweep
-----

The loop bench ran at 10, 20, 50 and 100 mV input at tt, ss_cold and ff_hot, each with 20
mismatch samples of the sign-off seeds and the nominal part, on the extracted core of the
final design (1 uA first stage, 2.4 pF Cc, 4u/6u mirror, twelve ceiling segments). The 10
and 100 mV points are the runs of the ``.ci/run`` of commit 5dc85f7, the 20 and 50 mV points
come from::

    signoff sim signoff/luzsensetrim.toml loop --corner tt,ss_cold,ff_hot --samples 20 \
        --at vin=0.02,0.05 -j 1

on the same circuit.

=======  ==========  ==================  =========  ==============  ============  ===============
Corner   Input (mV)  Phase margin (deg)  Crossings  k = R_Z gm2     Plateau       Crossover (kHz)
=======  ==========  ==================  =========  ==============  ============  ===============
tt       10          81.7 to 83.4        1          5.67 to 6.56    0.12 to 0.15  93 to 104
tt       20          79.9 to 82.2        1          5.30 to 6.41    0.11 to 0.16  102 to 112
tt       50          77.2 to 80.6        1          4.08 to 5.59    0.04 to 0.13  104 to 115
tt       100         72.9 to 77.4        1          2.50 to 4.07    0.00 to 0.05  105 to 116
ss_cold  10          84.5 to 92.1        1          8.52 to 13.15   0.20 to 0.37  114 to 129
ss_cold  20          82.5 to 89.5        1          7.73 to 11.69   0.17 to 0.33  119 to 133
ss_cold  50          78.5 to 85.7        1          5.68 to 9.03    0.07 to 0.25  119 to 133
ss_cold  100         73.3 to 81.5        1          3.39 to 6.54    0.00 to 0.17  118 to 132
ff_hot   10          79.9 to 81.2        1          4.36 to 4.95    0.10 to 0.12  80 to 89
ff_hot   20          77.3 to 79.0        1          4.05 to 4.79    0.10 to 0.13  93 to 100
ff_hot   50          74.8 to 77.1        1          3.14 to 4.05    0.05 to 0.11  96 to 103
ff_hot   100         70.7 to 73.4        1          1.93 to 2.79    0.00 to 0.00  97 to 104
=======  ==========  ==================  =========  ==============  ============  ===============

Every sample crosses unity once. The phase margin and k are least at 100 mV at every corner,
with 70.7 degrees and k = 1.93 at ff_hot as the worst. The plateau is largest at 10 mV,
0.37 at ss_cold. On the core drawn before the second pass (two MRU, no ceiling, 0.5 uA
first stage), the same bench at ss_cold and 10 mV with seed 5 gave a phase margin of -50 to
119 degrees (8 of 20 below 60), k of 17 to 165 and a crossover up to 1.83 MHz (extracted).
With the one-MRU MZ and a 30-segment ceiling on that first stage, the schematic gave 74.3
degrees and k of 2.73 at their least.

Rows
----

The project rows follow from the sweep, each at every corner with 20 samples of the
sign-off seeds. The phase margin row also runs at 10 mV, where the failures of the former
circuit lay, at no extra cost, because the plateau row runs the loop bench there.

=======================  ============  ===========  ==========================================
Row                      Input         Limit        Extracted, worst (sample)
=======================  ============  ===========  ==========================================
phase_margin_mismatch    10, 100 mV    >= 60 deg    70.67 deg, ff_hot 100 mV (8)
nulling_ratio_mismatch   100 mV        >= 1.5       1.934, ff_hot (8)
loop_plateau             10 mV         <= 0.5       0.368, ss_cold (9)
=======================  ============  ===========  ==========================================

These come from the ``.ci/run`` of commit 5dc85f7, which also gave 71.8 degrees and k =
2.36 without mismatch at ff_hot and 100 mV for the locked phase_margin row and the
nulling_ratio row.

Calibration with the ceiling
----------------------------

The switch opens the ceiling while CAL is high, so the search does not trim the load that a
connected ceiling would put on OUT1. In the same run the full bench calibrated the nominal
part at tt to code 32 with -20.7 uV left, and the 60 mismatch samples to codes 27 to 35 with
102.7 uV at most (extracted core).

Planted fault
-------------

With MZ of a 4u/1u unit in place of the MRU (``tests/faults/mz_unit_width.patch``), the
nulling_ratio row reads 1.0 at ff_hot and 100 mV against its 1.5 in the faults check of the
same run, so the row still catches it.
