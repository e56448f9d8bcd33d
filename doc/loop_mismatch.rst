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

The loop bench ran at 10, 20, 50 and 100 mV input at tt, ss_cold and ff_hot, with 20
mismatch samples of the sign-off seeds and 20 of seed 5, on the schematic of the core,
with today's first stage and 30 ceiling segments. Each corner was two commands::

    signoff sim signoff/luzsensetrim.toml loop --corner CORNER --schematic --samples 20 \
        --at vin=0.01,0.02,0.05,0.1 -j 3
    signoff sim signoff/luzsensetrim.toml loop --corner CORNER --schematic --samples 20 \
        --seed 5 --at vin=0.01,0.02,0.05,0.1 -j 3

Each range spans the 40 samples.

=======  ==========  ==================  =========  ==============  ============  ===============
Corner   Input (mV)  Phase margin (deg)  Crossings  k = R_Z gm2     Plateau       Crossover (kHz)
=======  ==========  ==================  =========  ==============  ============  ===============
tt       10          88.2 to 92.2        1          11.14 to 15.74  0.13 to 0.22  113 to 127
tt       20          85.9 to 91.2        1          9.71 to 14.98   0.11 to 0.22  123 to 137
tt       50          82.1 to 88.5        1          6.43 to 11.96   0.00 to 0.18  125 to 139
tt       100         77.4 to 83.3        1          3.37 to 7.37    0.00 to 0.05  126 to 140
ss_cold  10          90.4 to 100.3       1          14.14 to 24.92  0.21 to 0.39  139 to 163
ss_cold  20          87.8 to 98.9        1          12.18 to 23.39  0.18 to 0.38  143 to 168
ss_cold  50          82.9 to 95.0        1          7.82 to 18.69   0.05 to 0.32  143 to 166
ss_cold  100         77.6 to 88.8        1          4.04 to 12.11   0.00 to 0.21  143 to 164
ff_hot   10          84.6 to 87.2        1          8.77 to 11.57   0.04 to 0.12  92 to 105
ff_hot   20          81.8 to 85.1        1          7.59 to 10.78   0.00 to 0.11  108 to 118
ff_hot   50          78.6 to 82.4        1          5.16 to 8.31    0.00 to 0.00  112 to 121
ff_hot   100         74.3 to 77.7        1          2.73 to 4.88    0.00 to 0.00  112 to 122
=======  ==========  ==================  =========  ==============  ============  ===============

Every sample crosses unity once. The phase margin and k are least at 100 mV at every corner,
with 74.3 degrees and k = 2.73 at ff_hot as the worst. The plateau is largest at 10 mV, 0.39
at ss_cold. The same command on the former circuit (two MRU, no ceiling) at ss_cold and 10 mV
with seed 5 gave a phase margin of -14.3 to 123.7 degrees (4 of 20 below 60), k of 16.5 to
146 and a plateau of 0.26 to 2.55, with the crossover up to 2.18 MHz.

Rows
----

The project rows follow from the sweep, each at every corner with 20 samples of the
sign-off seeds.

=======================  =======  ===========  ==========================================
Row                      Input    Limit        Schematic, worst (sample)
=======================  =======  ===========  ==========================================
phase_margin_mismatch    100 mV   >= 60 deg    74.39 deg, ff_hot (8)
nulling_ratio_mismatch   100 mV   >= 1.5       2.733, ff_hot (8)
loop_plateau             10 mV    <= 0.5       0.387, ss_cold (3)
=======================  =======  ===========  ==========================================

These come from ``signoff sim signoff/luzsensetrim.toml loop --corner tt,ss_cold,ff_hot
--schematic -j 3``, which also gave 76.0 degrees and k = 3.83 without mismatch at ff_hot and
100 mV for the locked phase_margin row and the nulling_ratio row.

Calibration with the ceiling
----------------------------

The switch opens the ceiling while CAL is high, so the search does not trim the load that a
connected ceiling would put on OUT1. The full bench without mismatch on the schematic
(``signoff sim signoff/luzsensetrim.toml full --corner tt,ss_cold,ff_hot --schematic
--samples 0 -j 3``) calibrated to codes 32, 32 and 33 with trimmed offsets of 34.0, -54.9
and 30.0 uV at tt, ss_cold and ff_hot.

Planted fault
-------------

With MZ of a 4u/1u unit in place of the MRU (``tests/faults/mz_unit_width.patch``), the
nulling_ratio row reads 1.21 at ff_hot and 100 mV against its 1.5 (schematic, without
mismatch), so the row still catches it. The ceiling in parallel keeps k from falling as far
as it did with two units alone.
