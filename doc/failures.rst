Design failures
===============

Each note gives what failed, why, and what was changed. Figures are from schematic
block benches under ``benches/block`` unless a note says otherwise.

Calibration switches
--------------------

Plain nMOS switches leaked too much when open. A single sg13_lv nMOS at VGS = 0
leaks about 1 nA per um of width at ff_hot, and a longer channel leaks more
(25 nA/um at 0.5 um), so no single size gave both an on-resistance under 5 kOhm and
a leak under 100 pA. S1, S2 and S4 are now guarded series pairs whose middle node is
pulled to the other input while open.

A guarded S3 built from 1 um devices then showed gate tunnelling of about 200 pA per
closed device at ff_hot. That current flows into the tap in normal operation and is
not trimmed out, about 50 uV at the input. S3 is one small device, and its open leak
of 0.35 nA during calibration reaches INN only through the 3 kOhm of S4 (2 uV).

The gate inverters with minimum-length pMOS idled at 6.3 nA at ff_hot. A pMOS length
of 0.5 um and minimum-width nMOS bring this to 2.0 nA.

Detector
--------

Minimum-length pMOS in the header and enable inverter left 12.5 nA of idle current
at ff_hot after calibration. They are now 0.5 um long (2.5 nA).

A first threshold inverter of two 0.5/2 pMOS with a 0.3/8 nMOS drew about 3 uA at
ff_hot with its input at the trip point, over the 2 uA budget. Longer devices
(pMOS 0.5/4, nMOS 0.3/16) and a weaker second inverter give 1.2 uA.
