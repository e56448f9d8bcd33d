Mismatch
========

The offset trim has to hold over the spread of the devices, so the whole circuit was run
with many fixed-seed mismatch samples at each of the three sign-off corners. The run is
``make mismatch``, that is ``signoff sim signoff/luzsensetrim.toml full --corner
tt,ss_cold,ff_hot --samples 100 --seed 1 --schematic``. We ran it as three invocations of
the same command with one corner each (``--out build/mismatch_CORNER``), so that the
corners progressed side by side. It uses the schematic of the core, because a run of the
extracted core takes twice as long, and the sign-off run's 20 samples a corner cover the
extracted core (README). The circuit is that of commit 5f77be6, unchanged since.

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
     - 100
     - 55.8
     - 528.1
     - 1335.3
     - 23 to 42
   * - ss_cold
     - 100
     - -30.4
     - 519.3
     - 1293.4
     - 19 to 44
   * - ff_hot
     - 100
     - 176.1
     - 647.0
     - 1541.5
     - 25 to 40

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed offset, least to greatest (uV)
     - Mean (uV)
     - Below zero
     - Worst (sample)
   * - tt
     - -73.1 to 58.1
     - -10.2
     - 59 of 100
     - 73.1 (tt_sample_10006)
   * - ss_cold
     - -62.4 to 43.6
     - -9.4
     - 61 of 100
     - 62.4 (ss_cold_sample_10085)
   * - ff_hot
     - -118.1 to 78.4
     - -22.7
     - 63 of 100
     - 118.1 (ff_hot_sample_10052)

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Gain sigma (x 1e-3)
     - SAT
     - Least pair VSD (U_T)
     - Least plate headroom (mV)
   * - tt
     - 7.9664 to 8.0368
     - 12.75
     - 0
     - 8.00
     - 334.5
   * - ss_cold
     - 7.9662 to 8.0365
     - 12.74
     - 0
     - 9.18
     - 387.3
   * - ff_hot
     - 7.9655 to 8.0361
     - 12.76
     - 0
     - 6.78
     - 202.7

The raw sigma is about 0.52 mV at tt and ss_cold and 0.65 mV at ff_hot, and the searches used
codes well inside 0 to 63, so the trim range of 31.5 LSB either side is far from its ends
and no sample raised SAT. The worst trimmed offset is 118.1 uV, against the 1000 uV
limit and the 400 uV stretch. The trimmed offsets lie on both sides of zero at every
corner, with means within a fifth of an LSB of zero, as the half unit steered by CAL
intends. Every sample kept the input pair's VSD above 4 U_T and the plate of Cc inside the
rails during calibration.

The gain spread, 7.966 to 8.037 with a sigma of about 0.013, is the same at every corner,
as a spread set by the matching of the divider's eight rppd units would be (we did not
separate it by block). It stays inside the 7.92 to 8.08 of the gain row.
