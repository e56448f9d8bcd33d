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

Bias
----

A plain diode for the DAC unit bias sat in triode, because the nMOS unit needs only
0.055 V of VGS at tt, less than the 4 U_T on its drain, and DIBL with a narrow feed left
the load unit 17 % high. This reference was replaced when the DAC moved to pMOS units.

At ff_hot an nMOS of w=2u l=8u carries 6.8 nA at VGS = 0, so a 1 nA nMOS sink with its
source at VSS cannot be biased there at all. The trim DAC now uses pMOS unit sources from
VDDA, and the bias block gives VBD and VBDC for them.

Narrow pMOS feeds (w=0.5u and 1.6u) carried 24 % and 11 % more current per um than the
w=4u reference, and nMOS length scaling was as far off (l=16u carried 1.8 times its
share). Every ratio in the bias block is now taken from repeated identical units or from
fingers of the reference width.

The input mirror at 62.5 nA per square sat at VGS = 0.049 V at ff_hot, in triode, and
the VBP load got 306 nA. Units of w=1u l=8u give 0.131 V there and 0.5 % error.

The first CAL gating, a large pull-down with no reservoirs, kicked VGZ to -0.43 V and
VZR to about 0 V at ff_hot on the falling edge of CAL. Near-minimum switches, a
transmission gate between the stack and VGZ, and two cap_cmim reservoirs fixed it. A
pMOS-only pass had 1.2 MOhm at ff_hot, which with the pull-down leak dropped VGZ by
4.4 mV, so the nMOS half was added.

VBDC first came from a stacked diode, which put the DAC unit's VSD at its own VSG (0.12
to 0.36 V over corners). A separate branch holds it at 0.16 to 0.24 V. Its long device
first had its gate on VBPC and took 54 us to settle at ff_hot; with its gate on VBDC it
settles in 12 us.

Amplifier
---------

The first amplifier had a cascoded weak-inversion nMOS mirror load and M6 of twelve
w1u/l1u units. At ff_hot the low nMOS threshold put X and Y at 0.1 V, below the 0.21 V
that the cascoded load needs, and the open-loop gain fell to 41 dB (tt 73.6 dB). Raising
X and Y with denser devices took the input devices' VSD at 0 V common mode below 4 U_T at
ss_cold, because the pMOS and nMOS thresholds move by different amounts over corners.

The first stage is now a folded cascode. The pair drains into the folding nodes X and Y,
held near 4 to 6 U_T by long nMOS sinks, so the pair's headroom no longer depends on the
output level. Plain cascodes gave 62 to 66 dB at ff_hot, because sink and cascode share
only about 0.24 V there. Regulated cascodes (a small nMOS on each folding node driving
its cascode's gate) give 87 dB at ff_hot and 97 dB at tt.

M6U is now w0.4u l8u, dense enough that the first-stage output stays at 0.21 V or more
at ff_hot. A denser M6U (w0.15 to 0.2, l6) gave 1 dB more gain but let k rise to 230 at
10 mV input and the phase margin fall to 60 degrees. With the dense M6U, MZ of five MRU
gave k = 1.3 at ff_hot and 100 mV, so MZ has two.

The dense M6U was in triode at OUT = 80 mV (10 mV input), and the open-loop gain there fell to
69.8 dB at tt and 55.7 dB at ff_hot. M6U is now a minimum-length unit, w0.3u l0.13u, at 45 to
70 nA/sq. The reverse short-channel effect of sg13_lv nMOS puts its VGS 0.19 to 0.23 V above
that of a 1 um unit of the same aspect ratio at the same current, so the first-stage output
still sits at 0.23 V or more at ff_hot while M6 runs in weak inversion. At 80 mV no unit is
fully saturated at 105 C (2.5 U_T), and M6U keeps a gm/gds of 3.8 there against 5.5 for a
1 um unit, but the regulated first stage carries the gain: 79.9 dB at ff_hot and 10 mV, 87 to
98 dB elsewhere. With 12 units M6 sinks 1.25 uA at 104 nA a unit, so the replica (now in the
op-amp beside M6 and MZ) has four M6U and four MRU fed with 400 nA.

At 10 mV input the short M6U lifts the first-stage output by a further 33 to 45 mV beyond its
current ratio (DIBL and the triode edge), which cuts the gate drive of MZ. k then reaches 56
at ss_cold, the nulling zero falls near 160 kHz, and the loop crossover at that point moves to
416 kHz with 120 degrees of margin. This state is sensitive to capacitance on OUT1: 100 fF more
than the 15 fF estimate left 80 degrees, 150 fF more left 44 degrees, and a 0.22 pF cap_cmim
there (tried against the fast calibration edges below) left 32 degrees. The drawn core must keep
OUT1 short.

The plate clamp of w0.3u l1u leaked 5.6 nA at ff_hot from Z onto the first-stage output,
an input error that changes with OUT. Two minimum nMOS in series leak 0.23 nA with their full
off voltage across them. In operation Z stays within 70 mV of VZR, and the operating point at
ff_hot gives 0.25 pA through the nMOS pair (0.16 uV at the input, 20 samples).

nMOS steering switches of w0.3u l1u put about 40 pA of gate tunnelling each into X or Y
at 1 V of drive, 0.35 LSB of DNL. The pMOS switches of the present DAC tunnel far less.
The bit-5 steering node reached 0.59 V at ss_cold with minimum switches, so bits 5 and 4
have wider ones.

Whole-circuit transient
-----------------------

The first full bench took 3 min 50 s of CPU at tt. Nearly all of it was device
evaluation in the PSP model, and most timepoints sat at clock edges, where the XSPICE
bridges make ngspice cut the step and tighten trtol to 1. The bench now

- makes each DAC bit one device of 2^k unit fingers and the VBD reference one instance
  with m=62, since the kit draws mismatch on the whole gate area,
- drives the blocks' own gate inverters straight from the logic's output bridges, whose
  20 ns edges they take without the kit buffers that stood between,
- runs for 1.35 ms, and
- relaxes reltol to 1e-3, which gave the same figures as 1e-4 to seven digits at tt.

One run at tt then took 49 s of CPU (81 s with reltol 1e-4); with the fixes below it takes 42 s. Relaxing trtol too
(xtrtol=3) cut a further tenth, but ngspice lost the step ("Timestep too small") in 14
of 60 mismatch runs, during the supply ramp, inside the search and after the last input
step. It is no longer relaxed.

With reltol 1e-3 alone, ngspice still lost the step in about one run in ten at ss_cold,
always during the supply ramp and mostly reported at the IBIAS pin. A failing run
failed as well with gmin, abstol, vntol, rshunt or cshunt changed and with either matrix
solver, and passed when the ramp was cut into points 100 ns apart, which holds the step there:
a run of the first 30 us failed in 6 of 60 seeds at ss_cold with the two-point ramp, and
in none of 300 (100 seeds at each corner) with the fine one. The supplies now come from
benches/supply_ramp.spice, which tools/supply_ramp.py writes.

Calibration plate and VZR
-------------------------

While CAL is high the free plate of Cc is held at VZR, and VZR had only its 100 nA feed,
M6R and a 0.38 pF reservoir against Cc's 1 pF. When OUT fell from the rail after the first
decision, Cc pulled VZR from 0.30 V to -0.17 V at tt, in the 8 of 20 mismatch samples
whose search cleared bit 5. A 500 nA source switched on by CAL held the plate 244 mV or
more inside the rails at tt (20 samples; with 250 nA the worst of them still fell to
0.10 V), but at ss_cold the rising edges of OUT then lifted VZR to 1.54 V, 0.46 V above
VDDA, in 18 of 20 samples, because M6R alone was too weak to sink the kick there. During
calibration VZR now also gets a diode of ten M6R units beside a 1 uA source. At one VGS
the diode carries ten times M6R's current, so VZR keeps its replica level while the node
is eleven times stiffer both ways. The plate then kept 276 mV or more from either rail
at ss_cold (row plate_headroom, 20 samples).

Regulated cascodes during calibration
-------------------------------------

With both fixes above, ngspice still lost the step in 1 of 61 runs of the full bench
(tt, mismatch sample 17) at 282.5 us. The first decision had just cleared bit 5, and VCY,
the gate of the Y-side cascode, was coming down from the rail while OUT began to fall.
By a hand estimate the auxiliary loop of each regulated cascode had about 20 degrees of
margin, because its crossover (gm_aux over the 40 fF at VCX) lay above the pole at the
folding node. A 0.22 pF cap_cmim on VCX and on VCY brings the estimate near 70 degrees.
That sample then ran through, and a run of the first 300 us lost the step in none of 80
seeds at tt (1 of 80 before). Settling at tt went from 8.84 to 8.44 us and the phase
margin at 100 mV from 72.1 to 71.8 degrees; the DC gain and noise did not move.

Layout
------

LVS first refused the core's schematic, because the estimated wire loads of core, opamp
and trim_dac are ideal capacitors. The drawn core carries its own wiring in the extracted
netlist, so those estimates were removed from the three cells.

The first drawing had 7 pMOS and 4 nMOS more than the schematic. Its end dummies shared a
drain diffusion with the matched devices (source and drain on X, gate on VDDA), and LVS
drops only a device whose terminals are all on one net. Every dummy now sits on its own
island with all four terminals on its supply.

A head whose riser was chosen on its own finger got a zero-length Metal2 stub of
0.06 um2, below M2.d, because the riser's x was snapped to the grid and the finger's was
not. Heads now compare within 0.01 um, and every stub end carries a 0.38 um square pad.

A 0.3 um finger was taken for a narrow device with contact pads, because 2 x 0.07 + 0.16 in
floating point lies above 0.3, and rows of two such fingers stopped the script. The
comparison now has a tolerance. The M6 units then showed that on a minimum-length finger
the 0.16 um gate contact is wider than the finger. The head poly of a run ended at the
outer finger's edge and left 15 nm of contact outside poly (Cnt.g, 16 places). The head
poly now encloses the contact of every finger.

Trim window and LSB
-------------------

The half unit first sourced into Y in calibration and in operation alike. The search
removed it with the rest of the offset, so it centred nothing, and because the search
ends on the largest code below the null, the trimmed offset lay between 0 and +1 LSB.
An offset source swept across a code edge at tt gave -10 to +290 uV with an LSB of
269 uV. The half unit is now steered by CAL, into Y while CAL is high and into X while it
is low, so OUT rises by half an LSB once calibration ends.

The 1 nA unit made the LSB four times coarser than a raw sigma of about 0.5 mV needs. The
VBD and VBDC references now take 31 nA from two mirror units in series, so a DAC unit
carries 0.5 nA and the VBDC cascodes keep the unit density.

With both changes the trim-transfer bench at tt (LSB 131.5 uV) put the calibrated code
edges 23 to 39 uV (up to 0.29 LSB) away from their static nulls, each towards the side
that the previous trial had left OUT on, and the trimmed offsets spread over 1.5 LSB
(-108.7 to +89.1 uV). After a trial that oversteps the null, OUT sits at a rail. When
OUT is high, OUT1 has pulled the Y folding node down through its cascode and the
auxiliary amplifier has driven VCY to VDDA. The next trial moves that state only with the
input error current, a few tens of pA near the null, and OUT was still 0.15 V above the
detector threshold when DET was sampled. Each decision now begins with two clock cycles
of CAL low, which closes the loop and returns every node to its linear operating point,
and the open-loop trial has the remaining 14 cycles. The edges then lie 4 to 9 uV
(0.035 to 0.06 LSB) from their nulls, all on the same side, and the trimmed offsets span
0.99 LSB at every corner.

In the same bench the static null sweep at ff_hot lost its operating point ("timestep
too small") whenever the fine sweep started within a few hundred uV of the trip. The
fine sweep now starts at -2 mV, as the coarse one does, with steps of 1 uV.

Calibration plate with the short M6 units
-----------------------------------------

With the short M6U, VZR sits 0.51 V above VSS at ss_cold, and the nMOS clamp then had too
little gate drive to hold the plate. Z followed OUT up to 1.53 V at VDDA = 1.08 V (row
plate_headroom, -447 mV). A pair of minimum pMOS beside the nMOS pair, gated by CALB, holds it.
Its drain junctions leak about 12 pA into Z at ff_hot after calibration, 1.9 uV at the input
(clamp_leak bench, 20 samples), well below the 20 uV that we allow it.

The short M6U has 0.47 um2 of gate in all against 38 um2 before, so during a decision OUT1 slews
about ten times faster and OUT falls at 5 to 8 V/us. Cc then pulls 5 to 8 uA out of VZR, and the
fixed 1 uA source let VZR and the plate fall to -0.135 V at tt. A follower of ten MR units with
its gate on GZSTACK took the place of the source. The plate then kept 31 mV or more from the rails,
but the four replica MR diodes tie GZSTACK to VZR and dragged the follower's gate down with it,
and ngspice lost the step on an OUT edge in 1 of 60 runs (tt, sample 10010, 282 us). The
follower's gate now has a stack of its own, one MRU over one M6U fed with 100 nA, and a
0.22 pF cap_cmim. A rerun of that sample to 320 us went through with the plate inside 0.384
to 0.395 V, and the ff_hot sample that had 31 mV of headroom kept 255 mV.

Local loop bench
----------------

The local loop bench has two copies of sense_top, one for each side's injection, and both
were fed from one 250 nA source. Each copy ran at half bias, and at ff_hot with CAL high the
Y-side loop gain fell below one at low frequency, so no margin could be measured. Each copy
now has its own bench current, and the worst margin is 78.5 degrees (ss_cold, in operation).


Benches on the extracted core
-----------------------------

Once the core was simulated from its layout, the loop bench stopped with "no such vector".
It read R_Z gm2 from device operating points, and the extracted netlist renumbers its
devices, and it probed OUT1 and Z inside the op-amp instance, which the flat extracted
netlist names xamp_out1 and xamp_z. The bench now takes gm2 from OUT1's response to a
current into OUT in closed loop, and R_Z from the voltages across the Cc branch with a
copy of Cc outside the loop for its value at the corner. At tt this gave k = 30.1 and
3.45 at 10 and 100 mV against 29.7 and 3.40 from the device operating points (schematic,
before the output stage changed). OUT1, Z and COMMON are now nets of the core, passed
through ports of the op-amp, so one probe name serves the schematic and the extracted
netlist.

The local loop, trim-transfer and clamp leak benches instantiate copies of the core that
our generators write, and they stopped with "unknown subckt: trim_dac" once trim_dac left
the configuration's cells. They include cells/trim_dac.spice themselves now. The clamp
leak bench reads device currents, so it runs on the trim-transfer copy with the input
gate joined.

One run of the full bench on the extracted core takes about 3.3 minutes of CPU at tt,
twice the schematic's time. The 100-sample mismatch runs therefore use the schematic.


Calibration-logic testbench
---------------------------

In Icarus 13 ``$isunknown`` of a concatenation returned 1 with every bit known, so every
case of the first testbench failed its check that the outputs are known. The check is now
an XOR reduction of the outputs compared with ``1'bx``.

An early case waited for CAL without a limit. A broken controller that never opened the
loop then hung the run until the watchdog stopped it, which left no summary line instead
of a count of failures. Every wait now has a limit in clock cycles, so a broken
controller still reaches the summary.

The first reset test held EN low from time zero with CLK at X. No ``always_ff`` block was
triggered, so the flops stayed X in simulation, although the clear is level-sensitive in
silicon, and the test counted 20 unknown bits. EN now leaves X at 1 ns in the cases with CLK
at X. The fourth case keeps EN low from time zero with CLK toggling, and the clock edges clear
it.

Calibration logic in the OpenROAD flow
--------------------------------------

A ``set_max_delay`` from EN and DET with no input delay left the path from DET into its
synchronizer unchecked, and ``check_setup`` warned about both inputs. Both now have an
input delay of 0 against CLK, so the timer starts the paths, and the max delay replaces
the requirement. ``check_setup`` is clean.

Detailed routing needed four passes to reach zero violations (86, 17, 13, 0). A run
stopped after the second pass leaves 17, and that report is a test input of the report
reader.

Model bench
-----------

The op-amp's block run first used a DC servo of gain 100 around the open-loop amplifier.
It settled at false operating points, once with INN at 5 V and once with a folding node
collapsed. The servo now has a gain of 1/8 near balance and is bounded to 15 mV.

With abstol and gmin at 1e-15, single DC points at ss_cold landed in false states (X at
0.25 V). The bench went back to the default abstol and gmin, with reltol 1e-5, vntol 1e-9
and itl2 200.

The calibration point, solved on its own, landed in false states in 2 of 30 mismatch
samples at ss_cold (X and Y tens of mV apart, no gain), and the DAC codes solved one by one
with CAL low gave bit steps of 25 nA in 3 of 30 samples. Every op-amp point now lies on one
DC sweep, from operation to calibration, with limits on the input it needs and on X - Y,
and the DAC codes lie on one sweep through all codes, with a check that each bit steps the
same with CAL high and low.

The model was first given the nominal input, but the divider current lifts SNSN by about
5 uV through its 10 Ohm source. The model now takes the measured SNSP - SNSN, and the
agreement at tt went from 38 to 7 uV.

Second pass: first stage for noise
----------------------------------

With 134 nA into about 1000 um2 of sink gates, VBN lagged the tail at power-up, and the
pair drove X, Y and COMMON to 0.8 V, where the pair's gate capacitance held them for 45 us.
The raw offset window at 40 us then read -8.1 mV. A whole VBP finger (250 nA) for the sink
diode and 30 um sinks in place of 40 um let the circuit settle by about 27 us.

With 1u/4u auxiliary amplifiers the regulated cascodes gave 75 of 145 nV/rtHz at ff_hot,
through the sinks' output conductance at 3.7 U_T of VDS. The auxiliary nMOS is now 1u/16u
and its load 2u/8u, which raises X by 50 mV at ff_hot and 15 mV at ss_cold.

The raised X left the Y-side cascode near triode while OUT rested high with CAL high. With a
2u/12u mirror the local loop bench's Y loop at ss_cold with CAL high fell to a gain of 0.35
and its measurement failed. The 4u/12u mirror keeps 13 to 14 dB there. Which rail OUT
rests on at mid-scale follows a systematic null of about 60 uV, so that bench case is
sensitive to mismatch.

With gm1 doubled and Cc at 2 pF, the phase margin at ff_hot and 100 mV input was 64.7
degrees without mismatch and 63.4 degrees at its least over 20 samples (schematic). Cc of
2.4 pF moves the crossover from 118 to 100 kHz there and gives 69.2 degrees without
mismatch. The settling stays near 10 us.

The full bench at reltol 1e-3 lost the step during the first decisions at ss_cold, at 150
to 232 us, and in 3 of 20 samples at tt. Tighter abstol or vntol, maxord 2 and reltol 3e-4
failed the same way. At reltol 1e-4 each of these runs completes, which costs about 60 %
more CPU a run.

Second pass: nulling resistor
-----------------------------

A plateau read from the first crossover missed plateaus above one. One sample with a true
plateau of 2.55 read 0.16, because its crossover lay beyond the plateau. The plateau is now
read from f_u, the unity frequency of the integrator.

A plateau taken as |T| at the flattest point read about 0.47 at ff_hot and 100 mV, where
there is none, only the roll-off just past twice f_u. The plateau is now the part of |T|
that exceeds the integrator in quadrature.

The 3/0.13 um ceiling switch has about 57 kOhm at ss_cold and 10 mV input, because its gate
sits only 0.53 V above OUT1. It counts in the ceiling's bound, and the segment count
leaves room for it.

Leakage of long nMOS
--------------------

The CAL inverter's nMOS and the VGZ pull-down were described as long "for leakage". A
w=0.15u nMOS at VGS = 0 and VDS = 0.6 V leaks 0.77 nA at 0.13 um, 8.7 nA at 0.5 um, 9.4 nA
at 1 um and 7.3 nA at 2 um at ff_hot (0.0025 to 0.027 pA at ss_cold). The comments now say
what the lengths cost. The devices were not resized.

Layout of the second pass
-------------------------

The line builder reserved a Metal2 track for every strip rather than every net, which gave
24 um line pitches and uneven DAC line pitches. Each net is now listed once, and nets on a
single strip with no riser get no track.

The narrower DAC array moved the top row's risers over the crowded nMOS block, where they
found no room. A lower block now slides right until its risers fit.

Loop bench operating point
--------------------------

In the loop bench with mismatch, 7 of about 2,100 runs at ss_cold (most of them sample 14)
failed gmin and source stepping, and ngspice's transient operating point, 10 us long by
default, ended with OUT 0.15 to 0.41 V away from 8 times SNSP and no DC solution. Four of
them still printed a phase margin and k, and three stopped in the post script because the
loop gain read below one. Both loop decks now run the transient operating point for 1 ms
(``optran 1 1 1 1u 1m 0``), which settles every such run, and ``benches/post_loop.py``
fails a run whose OUT is more than 60 mV off 8 SNSP.

Mirror length and the calibration decisions
-------------------------------------------

With the 4u/12u output mirror of the noise pass, the trim-transfer bench's unsure zone grew
from 0.012 to 0.105 LSB at tt and 0.129 LSB at ss_cold (row trim_unsure_zone, at most
0.1). The calibrated edge of code 33 lay 13.7 uV above its static null at ss_cold, so a
trial just past the null did not cross the detector threshold within its decision. The
zone was worst after decisions that left OUT high. Trials of the same bench with the
ceiling removed (the run lost the step), a 1 pF Cc and 1u/4u auxiliary amplifiers were
stopped once a 2u/6u mirror gave 0.012 LSB at tt and ss_cold. A 4u/6u mirror gives 0.012
LSB at both as well and keeps more of the noise margin (114.7 against 116.8 nV/rtHz at
ff_hot on the schematic), so the mirror is now 4u/6u. The cause inside the mirror was not
isolated further.

k at the low bias current
-------------------------

With the first stage of the noise pass, the comparison of ``make compare`` (schematic, the
design with the 4u/12u mirror) gave k of 1.44, 1.46 and 1.48 in 3 of 20 samples at ff_hot,
100 mV and IBIAS of 200 nA, below the 1.5 that the nulling_ratio rows hold at the bench's
250 nA. The same point without mismatch gives 1.63, and at 250 nA the least k is 2.0. A
lower bias current lowers gm2 and the replica current together, and the ceiling, which
does not scale, then takes a larger share of R_Z. The design was not changed for it, and
no row runs at 200 nA.
