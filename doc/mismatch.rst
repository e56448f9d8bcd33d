Mismatch
========

The offset trim has to hold over the spread of the devices, so the whole circuit was run
with many fixed-seed mismatch samples at each of the three sign-off corners. The run is
``make mismatch``, that is ``signoff sim signoff/luzsensetrim.toml full --corner
tt,ss_cold,ff_hot --samples 100 --seed 1 --schematic``. We ran it as three invocations of
the same command with one corner each (``--out build/mismatch_CORNER``), so that the
corners progressed side by side. It uses the schematic of the core, because a run of the
extracted core takes twice as long, and the sign-off run's 20 samples a corner cover the
extracted core (README).

The run did not finish. The figures below are from the samples that had ended when it was stopped, 31 at tt, 32 at ss_cold, 30 at ff_hot, counted from sample 1 in the order that signoff runs them. The rest were not run.

Each sample is one calibration of the whole circuit, with the calibration logic in
d_cosim, and then the outputs at 20 and 80 mV input. The raw offset is taken with the trim
at mid-scale before calibration, and the trimmed offset is the input intercept after it,
both signed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Raw offset, mean (uV)
     - Raw offset, sigma (uV)
     - Largest raw offset (uV)
     - Codes used
   * - tt
     - 31
     - 158.4
     - 513.8
     - 1335.3
     - 25 to 42
   * - ss_cold
     - 32
     - 67.9
     - 499.8
     - 1247.2
     - 21 to 44
   * - ff_hot
     - 30
     - 264.1
     - 681.8
     - 1417.2
     - 27 to 39

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed offset, least to greatest (uV)
     - Mean (uV)
     - Below zero
     - Worst (sample)
   * - tt
     - -73.1 to 58.1
     - -11.1
     - 17 of 31
     - 73.1 (tt_sample_10006)
   * - ss_cold
     - -61.8 to 43.6
     - -13.5
     - 22 of 32
     - 61.8 (ss_cold_sample_10031)
   * - ff_hot
     - -117.2 to 69.2
     - -16.0
     - 17 of 30
     - 117.2 (ff_hot_sample_10011)

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Gain sigma (x 1e-3)
     - SAT
     - Least pair VSD (U_T)
     - Least plate headroom (mV)
   * - tt
     - 7.9790 to 8.0226
     - 10.81
     - 0
     - 8.00
     - 338.8
   * - ss_cold
     - 7.9787 to 8.0222
     - 10.66
     - 0
     - 9.18
     - 393.6
   * - ff_hot
     - 7.9781 to 8.0219
     - 10.89
     - 0
     - 6.78
     - 205.3

The raw sigma is about 0.5 mV at tt and ss_cold and 0.7 mV at ff_hot, and the searches used
codes well inside 0 to 63, so the trim range of 31.5 LSB either side is far from its ends
and no sample raised SAT. The worst trimmed offset is 117.2 uV, against the 1000 uV
limit and the 400 uV stretch. The trimmed offsets lie on both sides of zero at every
corner, with means within a fifth of an LSB of zero, as the half unit steered by CAL
intends. Every sample kept the input pair's VSD above 4 U_T and the plate of Cc inside the
rails during calibration.
