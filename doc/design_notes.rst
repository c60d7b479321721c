Design notes
============

Each entry records a failure met while the first cut was designed, its cause and the fix. Figures
come from schematic runs of the named bench unless a scratch run is named.

Charge source
-------------

Cascode bias resistor
   The mirror's source-drain drop was first set by rhigh. At ss, -40 C the wcs spread and the
   negative temperature coefficient of rhigh raised the drop from 0.22 V to 0.32 V, so ibias fell
   to 32 mV and the cascode of the PMOS copy entered triode. rppd replaced it, and ibias now sits
   between 0.12 and 0.53 V over the corners.

NMOS diode of the bias copies
   Sized at gm/Id 15, its cascode gate sat at 0.66 V at ss, -40 C, 1.08 V, above the drain voltage
   the PMOS copy can reach. A weak-inversion diode (8u/2u) with a 4u/0.5u cascode keeps 0.2 V
   across the copy at both slow corners.

Copies 10% high
   A copy of one 0.75 um finger was ratioed against a single 1.5 um finger, and the narrow-width
   effect made it 10% high. Every mirror device is now drawn in fingers of the copy's width, and
   the copies read 2.04 to 2.10 uA.

Output device gm/Id
   At L = 4 um the output device read gm/Id 5.6 at tt but 6.5 at ss_cold and ff_cold. L = 5 um with
   the bias resistor cut to 80 kohm gives 5.0 (tt), 5.8 (ss_cold), 4.2 (ss_hot) and 5.7 (ff_cold).

Input mux
---------

Discharge dummy
   The half-width dummy on the complement of dis overcorrected. Only about 17% of the discharge
   switch's channel charge reaches out, so the start offset moved by -0.25 ns (tt) to -0.5 ns (slow
   corners) from 1.08 to 1.32 V, against +0.14 ns with no dummy. The dummy is now 0.6 um, sized to
   that share, and the supply bench at tt reads a ratio shift of 0.004% of span, down from 0.053%.

Comparator
----------

Delay
   The first cut with 1u/1u loads and a 2u/1u second stage took 11.5 ns at 0.67 V/us because the
   first-stage output was heavy. Loads and second stage of 0.5 um length bring it to 5.5 ns at tt.

Delay against supply
   The first cuts moved by 0.46 ns (tt) and 0.71 ns (ss_cold) from 1.08 to 1.32 V. The 0.5 um tail
   current rose 3 to 5% with vdd, the inverter chain was three times slower at ss, -40 C, 1.08 V,
   and the second-stage node fell further from a higher vdd. A 2 um tail, a single inverter with a
   strong pull-down and 16 uA in the tail leave 0.31 ns at ss_cold (0.01 to 0.05 ns elsewhere),
   which still misses the 0.1 ns budget. Only a faster second stage, at more current, would reduce
   it further.

Second-stage trip point
   The second-stage device has a shorter channel than the bias diode, so widening the diode
   lowered its current and pulled the trip point below balance (delay 3.8 ns through a systematic
   offset). The device was resized to 40 um for 16 uA at balance.

Noise
   Integrated input noise is 215 uV rms at 125 C (scratch .noise, 1 kHz to 10 GHz at the
   first-stage output divided by its gain of 20) against 80 uV. It is white noise of the pair and
   loads. Meeting 80 uV at this delay needs about 25 to 30 uA a side with low-gm/Id loads, beyond
   the 30 uW budget. The figure stays open until the noise bench defines it.

Fine converter
--------------

TSPC setup asymmetry
   The first TSPC, with a minimum input stage, gave alternating bins of 280 and 720 ps at tt (DNL
   0.56 LSB). A falling tap needs about 130 ps more setup than a rising one, because the first
   node must rise through the PMOS stack before the clock freezes it. An input PMOS stack four
   times the NMOS cuts the asymmetry to about 100 ps, and the PMOS starve is sized slightly slow to
   balance the rest.

Pulse loss along the line
   With the starved node itself as the tap, the clock pulse shrank by about 60 ps a stage and
   vanished at trim code 7, so the trim search failed. Each stage is now a starved inverter driving
   two static inverters, and the rising and falling chains agree within 10 ps at every code.

Bias ringing
   The undecoupled bias nets rang enough to move tap 7 by 43 ps peak to peak with the stop held.
   96 fF of cap_cmim from pbias to vdd and from nbias to vss removed it.

Trim steps
   Legs of 1, 2 and 4 units gave steps of only 2 to 4%, because the resistor current rises as the
   diode widens and nbias falls. Legs of 2, 4 and 8 units give about 8% at the low codes, but the
   delay is not monotonic above code 5 (503, 512, 507 and 471 ps for codes 4 to 7 at tt). The cause
   is not found yet, and the search picks code 4.

Supply term
   At a fixed current the buffered stage is already faster at high vdd (534, 485 and 476 ps at
   1.08, 1.2 and 1.32 V). The supply term of the first cut, sized for the unbuffered stage, makes
   it worse (604, 503 and 466 ps at code 4). It must be derived again for the buffered stage, since
   the delay of this stage does not go as vdd over the current. The lsb row still holds at ss_hot
   (565.7 ps) and ff_cold (434.3 ps) with little margin.

Integration step
   At a 50 ps maximum step the line showed up to 240 ps peak-to-peak period error at tap 7 whenever
   the stop toggled, and about 10 ps at a 10 ps step. It is integration error, and the bin widths at
   the two steps agree within one 40 ps phase step.

Control
-------

Empty code 0
   The encoder as first planned (newest rising edge, code 7 when the line holds none) mapped a stop
   just after a clock edge to code 7 of the previous period, so code 0 never occurred and the
   decoded time jumped by 2 LSB. The phase sweep found 24 failures at every tau. The encoder now
   takes the newest edge of either kind, rising edges giving codes 0 to 3 and falling edges 4 to 7,
   and a run of four equal taps means the next edge has entered the line ahead of tap 1.

Time precision for co-simulation
   Without a timescale the Icarus tick is 1 s and clocked outputs never change under d_cosim, and
   with 1ns/1ns the outputs are rounded up to the next nanosecond. Every RTL file carries
   1ns/1ps.

Co-simulation delay
   d_cosim has its own output delay (default 1 ns) besides the bridges' delays. The whole bench sets
   it to 10 ps.

Tie cells behind buffers
   insbuf after hilomap put a buffer behind each tie cell on ratio. opt_clean -purge now runs
   between them.

Bubble tolerance
   The three-tap majority filter leaves taps 1 and 8 unfiltered. At tau = 575 ps half a period spans
   3.5 taps, so a bubble inside a three-tap run can move the code by up to 6 LSB (Python model in a
   scratch run). At 425 and 500 ps a single inner bubble next to the newest edge moves the code by
   at most 1 LSB, which the decode sweep checks.

Reset release
   There is no reset synchroniser, to hold the free-running flip-flops at 11. rst_n is taken as
   released synchronously by the system. Idle with start low is a fixed point, so a release that
   reaches some flip-flops a cycle late does no harm, but a start asserted in the release cycle is
   not covered.

Benches
-------

Second analysis in batch mode
   With a run command in its control section, ngspice in batch mode started the analysis a second
   time after the section ended. Under co-simulation the second pass reported mismatched port
   counts, and in the tdc bench its measures failed. Every bench with a control section ends it
   with quit.

Measures that depend on other measures
   A .meas window given by another measure (5 ns after a release, or the power window from reset to
   done) is not evaluated by numparam. These measures are taken in the control section after run.

Unknown levels into the control
   An adc_bridge with a band between in_low and in_high hands an unknown level to Icarus whenever a
   tap or the comparator crosses the band, and unknowns reached the count. Both thresholds are now
   vdd/2.

Supply steps in one deck
   A foreach loop over the two supplies never applied alterparam, and both runs came out at the same
   supply. Measures of the first run also live in the first plot and are out of reach after the
   second. The supply bench unrolls the two runs and carries the 1.08 V values over as variables.
