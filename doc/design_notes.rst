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

Output noise at 125 C
   With the mirror correlation integrated on a log grid (see "Mirror noise shared by the ramps"),
   the noise row read 4.07 fF at ff, 1.32 V, 125 C against 4 fF, with a mirror term of 2.12 fF
   (scratch run of the noise bench). The charge source's .noise contributions, weighted by the two
   ramp windows as the ratio sees them, showed that term to be mostly white at 125 C. The output
   device's channel noise gave 66% of its variance and its gate noise 12%, the gate filter's rhigh
   15%, and flicker only 6% (output device) and 2% (input device), because slow noise moves both
   ramps alike. Four times the output device's area (3u/10u) therefore moved the term only to
   1.95 fF. An 80 kohm rppd under each 1.5u/5u mirror device cut the channel noise to 1.63 fF, but
   pulled ibias to -11 mV and the output's 0.1% compliance from 0.51 to 0.42 V at ss_hot. The
   mirror devices are now 6u/5u over 80 kohm, and the copy 3u/5u over 160 kohm. Their lower vsg
   pays for the drop, so ibias sits at 0.15 V (ss_hot) and 0.12 V (ss_cold, 0.15 V before) and the
   output current stays within 0.1% up to 0.54 V at ss_hot. The mirror term reads 1.66 fF at ff,
   the degeneration resistor now being 39% of it. A 2 pF gate capacitor would have saved another
   0.07 fF and was left out. The charge source is not drawn, so no layout changed. The ramp node
   sees only the cascode's drain, which did not change, and the model's node capacitance moved by
   0.06 fF at ff. INL read 0.033, 0.043, 0.033 and 0.028% and the supply shift 0.002, 0.037, 0.064
   and 0.027% of span at tt, ss_hot, ss_cold and ff_cold, as before (scratch runs of the ramp and
   supply benches; mirror figures from scratch .noise and dc runs of the charge source at 125 C).
   At tt the reference ramp now crosses 47 ps earlier (310.830 against 310.877 ns) and t_ref reads
   632 where it read 633, so model_agreement, which sets the circuit's codes against the model's
   unquantized ratio, reads 4.12 fF at tt against 0.20 before (CI run of 3c52607).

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
   The comparator_noise bench reads the first stage's output noise over its own band above 1 MHz,
   referred to the input by its low-frequency gain, at the balance point. The first cut read 194 uV
   rms at ss and 125 C (215 uV in an earlier scratch run that integrated from 1 kHz), 70% of it from
   the pair and 24% from the loads. A 44 uA tail, a 48u/0.3u pair (gm/Id 16.6 at ss, 125 C) and
   8u/1.2u loads bring it to 94.6, 95.1 and 95.3 uV at tt, ss and ff at 125 C (scratch runs of the
   bench). About 39 uV of that comes from the bench's 2 kohm threshold source and 100 ohm input
   resistor, and the pair's gate current noise in the PSP model adds a flat term of about 26 uV a
   device. The figure misses the 80 uV budget and is listed.

   Recovery from overdrive set the limit, not the delay. A longer first-stage time constant slows
   the recovery as fast as it lowers the noise, and a first stage tuned for 90 uV recovered in more
   than 8 ns. A fast second stage (30 uA from a 0.2 um device, driven by a 0.3 um input device) gave
   the first stage about 1 ns more. The loads cannot go much below gm/Id 9, since the pair keeps only
   0.12 V above its vdsat at ss, 125 C, so 80 uV needs about 1.5 times the first-stage current at the
   same time constant.

   That fast second stage with a weak buffer pull-up moved the delay by 0.43 ns from 1.08 to 1.32 V
   at ss, -40 C, because the pull-up is slow at 1.08 V. A 16u/8u buffer with a low trip point and the
   short xm8 bring it to 0.21 ns, against 0.31 ns for the first cut and the 0.1 ns budget. The
   comparator draws 46.1 uA at tt before the crossing (55.3 uW), 27.8 uA more than the first cut, and
   its second stage draws about 30 uA more from each crossing until the ramp is reset.

   In this kit's model a 64 um PMOS drawn in one or two fingers reads a threshold 0.15 to 0.25 V
   higher than the same width in 4 to 32 fingers, so no finger of the comparator is wider than
   10 um.

   The model fault was first the tail at its first-cut width (160 um, 16 uA). The noise hardly
   moved (98.7 uV at ff, 125 C, noise row 3.86 fF, scratch run), because the first stage's band
   narrows as its current falls and the band-limited noise goes as kT over the gain and the output
   capacitance, not as 1/gm. The pair at its first-cut width (16 um) lowers its gm/Id at the same
   current and reads 134.5 uV, and the noise row 4.41 fF, so that is the planted fault.

Fine converter
--------------

TSPC setup asymmetry
   The first TSPC, with a minimum input stage, gave alternating bins of 280 and 720 ps at tt (DNL
   0.56 LSB). A falling tap needs about 130 ps more setup than a rising one, because the first
   node must rise through the PMOS stack before the clock freezes it. An input PMOS stack four
   times the NMOS cuts the asymmetry to about 100 ps, and the PMOS starve is sized slightly slow to
   balance the rest.

   The tspc_setup bench measures both setups with the flip-flop's own loads (d from the two buffer
   inverters of a delay stage, clk from a stop-tree branch with two more flip-flops, q into
   sg13g2_buf_1). Setup is the d-to-clk time, crossings at vdd/2, at which q is still captured with
   its clock-to-q delay at most 10% above the delay at a 1 ns lead. With that stack the falling d
   needed 84 ps more than the rising d at tt and 149 ps at ss_cold. Most of the difference is set by
   the clock edge, not by the input stage's drive. mp2 stops conducting early in the rising clock
   edge while y starts to discharge late in it, and the gap grows with the edge's slew and the
   thresholds at the slow corners. Widening the PMOS stack to 1.2u moved the falling setup by only
   4 ps at tt (scratch run), because mp2's drain adds as much capacitance to x as it adds current.

   The rising side is now delayed to match. mp2 is 2.5u wide, so its channel charge lifts x on the
   rising clock edge and holds off a late rising d by a time that grows with the clock's slew at the
   slow corners. mn1 is 0.3u long, which adds a delay that hardly changes with the corner. mp3 and
   mn4 are at minimum width to offset part of the clock load. The d input devices are now a PMOS of
   0.6u/0.13u (unchanged) and an NMOS of 0.15u/0.3u, and the clock input grows from 1.5 to 3.1 um of
   gate width. Figures from `signoff sim signoff/period_cap.toml tspc_setup` at each corner, on the
   schematic:

   =========  ==============  ==============  ==============  ==============
   Corner     Rise, ps        Fall, ps        Skew, ps        Clock-to-q, ps
              (before/after)  (before/after)  (before/after)  rise/fall after
   =========  ==============  ==============  ==============  ==============
   tt         -16.9 / 65.4    67.1 / 77.2     84.0 / 11.8     91 / 128
   ss_hot     -23.7 / 115.3   113.6 / 132.3   137.3 / 17.0    153 / 208
   ss_cold    -20.8 / 139.8   128.6 / 154.6   149.4 / 14.8    157 / 208
   ff_cold    -12.2 / 42.0    40.7 / 45.3     52.8 / 3.3      56 / 82
   =========  ==============  ==============  ==============  ==============

   The point at which q turns wrong moves with it. In a scratch sweep of the d edge in 10 ps steps
   the two edges turn within 13 ps of each other at tt (71 to 91 ps before) and within 17 to 37 ps
   at ss_hot. The tspc_hold bench still holds q_margin_v at 0.54 V at ss_hot and at ff, 125 C,
   1.08 V, with y_droop_v rising from 7 to 67 mV and from 47 to 80 mV. The overall setup is larger
   than before, which shifts every bin edge alike. The slow PMOS starve of the delay stage and the
   dummy loads on the line still follow the old flip-flop, and the tdc bench has not been run with
   the new one.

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

   Attempt 1 (not taken): the resistor that added current at high vdd was replaced by one that takes
   away a copy of (vdd less two diode drops) over 1.1 Mohm of rhigh, with legs of 1, 2 and 4 units.
   The trim search at tt became monotonic (341 to 510 ps for codes 0 to 7, code 6 at 500 ps), and
   the tdc bench at tt gave 514 and 491 ps at 1.08 and 1.2 V, but at 1.32 V the bins fell apart (80
   to 600 ps, lsb 383 ps, DNL 0.79 LSB). At the lower stage current of that bias the ramp no longer
   reaches the rail within a half period at high vdd, so each edge starts from a different level.

   Attempt 2 (not taken): the same bias with two snap devices in each stage, driven by the buffer's
   first inverter, that short the starve device once the ramp has crossed the threshold. The
   supply sign was right (463, 434 and 434 ps at 1.08, 1.2 and 1.32 V, tdc bench at tt), but the
   trim range fell to 306 to 461 ps, so no code reaches 500 ps, and the bins alternated between
   about 360 and 600 ps (DNL 0.38 LSB at 1.2 V, against 0.15 for the first cut). The first cut's
   bias and stage are kept; the supply term stays open.

Line lost at ss, -40 C
   At ss_cold (1.08 V, -40 C) the tdc bench sees only tap 1 toggle, and the trim search finds no
   code at which all eight taps cross. A transient of the line at code 4 shows stage delays of
   about 0.6 ns for a rising ramp and 0.87 ns for a falling one, against 0.5 ns at tt, so eight
   stages no longer fit in the bench's window and the pulse is lost at some codes. Two causes add:
   the resistor of the supply term carries most of the nbias current at tt (2.3 of 3.8 uA) and
   little at ss_cold, since vdd less two cold diode drops leaves about 0.2 V across it; and the ramp
   of the starved inverter is set mostly by charge sharing with the starve device's drain followed
   by a small current through a small swing to the buffer threshold, which sits near 0.67 V rising
   and 0.33 V falling at ss_cold, so the delay follows thresholds rather than the current.

   Attempt 3 (scratch, not taken): the resistor removed and the nbias diode fed by a 3/2 copy of ib
   alone, with legs of 1, 2 and 4 units. The stage current at ss_cold then stays within 10% of tt
   (1.18 against 1.30 uA for the NMOS starve, operating point), yet at ss_cold the stage delays
   stay near 0.66 and 1.06 ns at code 4 and the line is lost at code 7, and at tt the trim delay
   still saturates near 510 ps above code 5 (trim search, 441 to 512 ps). The same bias with a
   6 fF cap_cmim on the ramp and starve devices three times wider lost the line at tt as well,
   because the PMOS side carries only half the NMOS current. A delay set by a defined ramp
   capacitance and equal pull-up and pull-down currents is the next step; the first cut is kept.

DNL under mismatch
   At a 10 ps step the tdc bench reads 0.08 to 0.48 LSB over seven of the eight mismatch samples and
   0.56 LSB in sample 7, whose bins shrink along the line from 480 to 160 ps. A scratch run of that
   sample's line alone, crossings of every stage output on the rising clock edge, gives stage delays
   of 398, 579, 333, 549, 314, 416, 233 and 252 ps against 402, 600, 390, 607, 379, 586, 364 and
   556 ps without mismatch. The stages alternate between about 400 and 600 ps even without mismatch,
   and the flip-flops' longer setup for a falling tap evens the bins out; with mismatch the stage
   delays themselves move by up to 300 ps, far more than the few percent that the starve devices'
   own mismatch explains, which points again at the threshold-set ramp of the stage (see the line
   lost at ss, -40 C). It stays open with that redesign.

Ramp node charge sharing
   This entry and the ones after it concern the redesigned stage and its delay-locked bias, which
   replace the first cut's line and open-loop bias described above. The first stage of the redesign
   kept the starving devices between the rails and the switches, with a 6 fF cap_cmim on the ramp.
   The 6 um PMOS starve drain (about 3 fF) sat at vdd while its switch was off and dumped about 0.3
   V onto the ramp at each rising edge, so the rising ramp took 290 ps against 462 ps falling at 3
   uA (open-loop line, scratch run at tt). With the starving devices moved onto the ramp and the
   switches at the rails, their source nodes kept the charge instead and fought the opposite side,
   and the line was lost at every current. The stage now has the switches at the rails and short
   starving devices (two units of 0.5u/0.5u NMOS and 1.5u/0.5u PMOS), so the switched nodes are
   below 1.5 fF against a ramp of about 5 fF. At 4 uA the falling ramp still takes longer than the
   rising one, by 6% at ss_cold, 10% at ss_hot, 20% at tt and 27% at ff_cold, because the first
   buffer inverter trips below mid-rail. The loop fixes only the sum, so the bins alternate by about
   half that difference.

Delay spread at a fixed current
   At a fixed diode current the eight stages span 4.18 ns at tt, 5.67 ns at ss_cold, 4.93 ns at
   ss_hot and 3.45 ns at ff_cold (4 uA, open-loop line with a 3.8 fF ramp capacitor, scratch runs),
   because the buffer adds 110 to 250 ps a stage on top of the ramp. Lock therefore needs a diode
   current from about 3.4 uA (ff_cold) to 7.3 uA (ss_cold), a range of more than 2 to 1, and the
   loop spans 2.5 to about 14 uA. No fixed fast end can then hold eight stages between T/2 and T at
   every corner, so the phase detector was widened instead (see below).

Sampling offset
   The phase detector's clock first came through three inverters and the trim node from clk_n,
   about 130 ps behind the line input, and the loop locked eight stages at T + 136 ps (start-up
   bench at tt). It now comes from clk through two inverters, in step with the line input's own two.

Range at the slow corners
   With a weak 1u/2u control device the loop ran to the fast end at ss_cold and ss_hot and stayed
   at 4.39 and 4.42 ns, because that device alone passed only about 3 uA there. A 3u/1u device
   with 20 kohm of rhigh in its source reaches 10.5 uA at ss_cold with vctrl at 0 V, and the
   resistor holds the control gain near 15 uA/V at every corner (DC sweep of the control path,
   scratch runs).

Pump copies of the bias diodes
   Fine pump sources copied from pbias and nbias at 1:16, meant to scale the step with the line
   current, kicked both bias nodes through their long gates each time the pump turned, and the
   line swung by 270 to 360 ps peak to peak at tt and ff_cold. The fine sources are copies of the ib
   diode again, at 0.35 uA.

Slow approach and capture range
   With taps 5 and 7 alone marking the near window (0.8T to 1.14T), the loop at ss_hot entered it
   at the fast end and crept towards lock at 1.5 ps a cycle, where the line is least sensitive to
   vctrl. The dummy tap 9 now narrows the window to 8T/9, so the coarse pump carries the loop
   further, and tap 2 beside tap 4 extends the detector's capture to 4T, so a start from the slow
   end cannot settle on a harmonic either.

Trim range
   On the extracted core the interior stages take 518.5 to 522.0 ps at tt over the eight trim
   codes, not monotonic (trim search, extracted). The start-up bench on the extracted core shows why:
   at tt the loop sits at the fast end of its range with eight stages 154 ps over one period, so the
   trim units, which move only the lock point, have nothing to act on. The sampling clock was first
   resized to the fanout of the line input's two inverters, which moved the interior delay from 529
   to 520 ps. The trim is listed as trim_range until the line has its range back (see below).

Range lost after extraction
   The extracted core carries about 10 fF of wire on every tap and 4 fF on every ramp node, where
   the schematic estimated 1.5 fF and none. With the first stage (two units, 0.3u/0.15u switches,
   a 3.8 fF ramp capacitor, 0.45u/0.15u and 0.6u/0.3u buffers) the loop ran to the fast end of its
   range at ss_cold and ss_hot, and eight stages still took 6.9 and 6.5 ns (start-up bench,
   extracted), and 4.15 ns at tt.

   An open-loop copy of the line with those loads added by hand (scratch bench, schematic, ss_cold,
   10 uA in the diode) showed where the time went: 6.62 ns with the first stage, 6.35 ns with
   buffers three times stronger, 4.34 ns with three units and 0.6u/0.3u switches, 3.71 to 3.99 ns with
   four units. The narrow switches and the stage current set the fast end there, not the buffers.
   The stage now has five units (2.5u/0.5u NMOS and 7.5u/0.5u PMOS in five fingers), 1.2u/0.6u
   switches, a 2.2 fF ramp capacitor, and 0.9u/0.3u and 1.8u/0.9u buffers; the floor current fell
   from 2.5 to 1.5 uA so that the slow end stays slower than one period at ff_cold.

   On the extracted core with the loop capacitor held at each end (scratch runs, 30 cycles): the
   fast end is 3.76 ns at ss_cold, 3.48 ns at ss_hot and 2.23 ns at tt, and the slow end 5.99 ns
   at ff_cold. The ramp capacitor is now about a quarter of its node, the rest being wire, gates and
   junctions; the loop sets the sum of the eight stages, and the stages share one layout, so the
   node's make-up bears on the spread between stages and not on the lock.

Slow start and uic
   Under uic an .ic on the loop capacitor's net does not reach the capacitor: cap_cmim in the kit is
   a 55 mohm resistor into the capacitor, whose inner node starts at 0 V and pulls the net there
   at once. The start-up bench's slow-end instance therefore started at the fast end in every
   earlier run, extracted or not, so no start from the slow end had been shown. The bench now
   starts from an operating point, during which the .ic holds the net, and so the inner node, at
   vdd (scratch run at ff_cold: vctrl reads 1.320 V from 0 to 40 ns). At ss_cold that operating
   point failed in gmin and source stepping and in the transient fallback; with rshunt=1e12 dynamic
   gmin stepping finds it.

Loop dither with five-unit stages
   With the five-unit stages and the 0.35 uA fine pump the loop swung by 185 ps peak to peak over
   eight stages at tt, 70 ps at ss_hot and 348 ps at ff_cold (start-up bench, extracted), where it
   had dithered by 8 to 12 ps a stage on the schematic before. The bias nodes now carry five times
   the gate area, about 0.35 pF on nbias and 0.7 pF on pbias, at a lower diode current, so they lag
   vctrl by several cycles, and at ff_cold little current flows in xmvar, where a step of vctrl
   moves the line most. The fine sources are now six times longer (about 0.06 uA). At ss_hot the
   swing fell only from 70 to 51 ps: vctrl ramps one way for about 40 cycles and turns with a jump
   of 1.4 to 3.3 mV, several fine steps, and the detector's turning point sits 30 ps after one
   period. The cause of the jumps was not found in this change; dll_dither and dll_phase_error stay
   listed.

Pairing edges in the start-up bench
   The start-up bench first paired the k-th edge at tap 8 with the k-th edge at the line input.
   From the slow end at ss_cold and ss_hot the first pulses were swallowed by stages slower than
   half a period, so every later pair was 18 (ss_cold) or 5 (ss_hot) periods off and the bench read
   76 and 24 ns for a locked line. Each edge is now followed tap by tap, which needs all eight taps
   in the waves, and a test covers a start whose first twelve pulses reach no tap.

Flip-flop decision with sharp tap edges
   With the stronger stage buffers the tdc bench read alternating bins on the extracted core: 320
   and 720 ps at tt (dnl 0.58 LSB) and 200 and 840 ps at ss_cold (dnl 1.01 LSB), while the start-up
   bench showed the stages themselves within 535 and 452 ps at tt and 494 to 513 ps at ss_cold, and a
   run with the stop toggling showed the same (scratch run, ss_cold, extracted). A sweep of the stop
   against the taps at ss_cold showed the cause in the flip-flops: a falling tap is read as changed
   only when it falls about 180 ps before the clock, and a rising tap even when it rises up to about
   165 ps after the clock. A rising d after the edge still pulls x low through mn1 and stops y from
   discharging, so q follows the late edge. The tspc_setup bench, with its drivers changed to the new
   buffers and 10 fF of tap wire, still reads a skew of 6.5 ps at tt and 9.8 ps at ss_cold, because
   its criterion, q within 10% of its clock-to-q delay, counts a late capture as a failure, while
   the tdc reads the settled q. A scratch sweep of the schematic flip-flop's decision point gave 60
   and 33 ps of lead at tt and 41 and 158 ps at ss_cold; a 0.8u evaluate stack with a 0.6u-long mn1
   gave 131 and 158 ps at ss_cold but 147 and 76 ps at tt.

   The input stage's pull-down now passes through mn1b, gated by a local inverted clock, so a rising
   d cannot reach x once the clock has risen. With mn1b and mn1 alone (0.3u each) the bench read 21.7,
   41.1, 19.5 and 28.0 ps at tt, ss_cold, ss_hot and ff_cold: the falling side stayed slow at
   ss_cold, where a partly risen x discharges y slowly. Wider input devices (mp1 1.5u, mn1 0.5u,
   mn1b 0.6u) and a 0.6u evaluate stack read 4.0, 24.2, 21.6 and 7.4 ps (tspc_setup bench,
   schematic). Stronger or weaker clock inverters, a wider mp1 alone and a narrower mn1 alone each
   moved all four corners the same way and left ss_cold 40 to 70 ps apart from the others.

   On the extracted core the change narrowed the alternation only a little: the tdc bench reads
   bins of 360 and 680 ps at tt (dnl 0.48 LSB), 240 and 800 ps at ss_cold (0.73), 240 and 760 ps at
   ss_hot (0.64) and dnl 0.38 at ff_cold (scratch runs). The schematic flip-flop in the
   tspc_setup bench does not show a skew of this size at any corner, so the extracted cell or its
   clock differs from the bench in a way not yet found. The extracted netlist shows 2.8 fF between
   the clock and clk_b tracks of each flip-flop, which sit side by side, and 0.8 to 1.1 fF between
   each tap and the next stage's ramp and hn nodes; neither was tried in this change. dnl stays
   listed.

   A sweep of one flip-flop's decision point, the smallest lead of d on the clock at which q settles
   to the new level, compared the schematic cell with the one cut out of the extracted core, both
   driven by stage buffers with 8 fF of tap wire and clocked by a copy of the stop tree (scratch
   run, ss_cold). The schematic cell needed 108 ps for a rising d and 154 ps for a falling one; the
   extracted cell read a rising d even 41 ps after the clock and needed 220 ps for a falling d, 260
   ps apart, the size of the alternation in the tdc bench. Taking out the 2.8 fF between the clk and
   clk_b tracks alone brought the extracted cell to 122 and 225 ps; a clk_b inverter two or four times
   wider changed nothing. The coupling loads the clock edge inside the cell, and the setups move apart
   as that edge slows. The cell is now drawn with the clock inverter beside mn1b, the devices on x,
   x1, xn and clk_b next to one another, and the clk_b track away from clk (0.67 fF left between
   them). The stop tree is twice as wide at both levels (2u/1u), which brought the schematic cell to
   111 and 128 ps; the stop toggles once a conversion, so the wider tree costs no standing power. The
   redrawn extracted cell then needs 89 ps (rising) and 187 ps (falling) at ss_cold and 70 and 97 ps
   at tt (scratch sweeps), and the tdc bench on the extracted core reads bins of 320 and 680 ps at
   ss_cold (dnl 0.43 LSB) and 400 to 600 ps at tt (0.24 LSB) (scratch runs). The rest of the
   falling-d penalty is x's own wiring, about 4 fF more than the schematic. With the balanced fine
   pump as well, the CI run of 08da073 reads dnl 0.28 (tt), 0.35 (ss_cold), 0.33 (ss_hot) and 0.43
   LSB (ff_cold), and 0.28 to 0.33 LSB in the eight mismatch samples.

Hold at ff, 125 C, 1.08 V
   At this crossing the tspc_hold bench read a q margin of -0.54 V: with clk high, mn1b is off and
   nothing drives x, and the leakage of mp2 from x1 raised a held low x by about 17 mV/ns, so y
   discharged and q fell 27 ns into the 40 ns hold (scratch run with the waves of x and y). The
   other seven corners and crossings hold with 0.54 V or more. A keeper on x, an nmos stack gated by
   clk and by y or q, held all eight, but every variant moved the setups: gated by y, it shortened the
   rising setup at ss, -40 C from 171 to 93 or 104 ps (a 1u or a 0.13u-long device on y); gated by q
   at 0.15u/1u, it ended a rising d's capture early as well (ss_cold skew 44 ps in the tspc_setup
   bench, and a wider mp1 that brought ss_cold to 25 ps left ff, 125 C, 1.08 V at 38 ps), and in the
   extracted cell it pulled a high x down before y had
   discharged, so the cell could no longer capture a low d at ss_cold; at 0.15u/4u q's rising edge
   coupled through the long gate into x and broke the hold at ff, -40 C. The keeper is not kept.
   The taps are captured at most 12.3 ns after the stop, within the 27 ns that the cell holds there;
   the 40 ns target of the plan stays open and is listed.

Fine pump imbalance
   With the redrawn flip-flops the start-up bench at tt still swung by 114 ps over eight stages:
   vctrl rose by 0.26 mV a cycle for about 25 cycles and fell back by about 10 mV in 12 (extracted
   core, scratch run). The operating points of the fine pump alone gave 72 nA up and 156 nA down at
   tt and 70 and 200 nA at ss, -40 C: the down source, 0.5u/8.4u, was mirrored from a 0.5u/1u diode,
   and the two lengths do not scale. The down source's gate now comes from a copy of the up source
   into a diode that is a copy of the down source, so both come from devices of one geometry: 65 to
   73 nA up and 65 to 85 nA down over the four corners and four crossings and vctrl from 0.2 to 0.9 V
   (scratch operating points, schematic).

   With the balanced pump the start-up bench still swings at tt, by 112 ps over eight stages: vctrl
   now oscillates by about 4.5 mV either side with a period of 25 to 37 cycles (extracted, scratch
   run). The lag is in the bias: pbias carries the gates of five 7.5u/0.5u units in each of ten
   stages, about 1.6 pF, against one 1.5u/0.5u diode at some 5 uA, a time constant near 30 ns, and
   the bang-bang loop swings over as many pump steps as that lag holds. The balanced pump also
   slowed the approach from the slow end, since the down steps are no longer twice the up steps: at
   ss_hot the slow start was still falling at 0.23 mV a cycle after 1 us, 126 ps from lock. The fast
   start held eight stages 82 ps short of one period at ss_hot, and at ss_cold it sat 64 to 79 ps
   short and still moved faster: the detector reads tap 8 with its flip-flop's own setup for a rising
   d (89 ps in the extracted cell's sweep at ss_cold), which the redrawn cell no longer hides by
   reading a late rising d. A faster pbias needs more diode current, which
   the power row cannot spare, and the dll rows stay listed.

Operating point with the loop
   The operating point of tdc_core with its loop fails gmin and source stepping, and ngspice's
   transient fallback then drops the .ic on the loop capacitor (start-up bench, both instances
   started from the same state). The tdc and trim benches start from 0 V with uic, which is the
   power-up state and leaves the loop capacitor at 0 V. The start-up bench now starts from an
   operating point with rshunt (see "Slow start and uic"); there the .ic held through the transient
   fallback at ff_cold. The whole bench keeps its operating point and waits 100 cycles before the
   first start.

   On the extracted core the loop capacitor is the flat net xbias_vctrl, and ngspice ignored the
   schematic's name with a warning. In the first clean-clone CI run the whole bench at ff_cold then
   started from its own operating point and read both codes about 1 ns late (time_error_lsb 2.22),
   and the fine codes read as if the line ran far faster than at lock. Every bench now names the
   capacitor as in the flat extracted netlist.

Integration step
   At a 50 ps maximum step the line showed up to 240 ps peak-to-peak period error at tap 7 whenever
   the stop toggled, and about 10 ps at a 10 ps step. It is integration error, and the bin widths at
   the two steps agree within one 40 ps phase step.

   In the first CI-style run the error showed up as lone samples: at a 50 ps step a flip-flop read
   against both its neighbours in the sweep, up to 160 ps from its tap's crossing (tdc bench at tt),
   and none did at 10 ps. In mismatch sample 8 such a sample at tap 6's falling crossing counted as
   an arrival 1.2 ns before the true one, and the measurement, which took the first pair it found,
   printed a 1520 ps bin (DNL 1.61 LSB). The measurement now pairs each arrival with the nearest
   earlier arrival at the tap before, a test holds a lone sample to the known bins, and the bench
   ran at a 10 ps step (`make tdc-fine` repeats it at 5 ps).

   For CI's time the step was tried again at 20 and 25 ps (scratch runs of the tdc bench as of
   commit fc6dae0, tdc_core extracted, compared with the CI run of 808854f at 10 ps). At 20 ps tt and mismatch sample 2
   read the same bins; ss_hot, ss_cold, ff_cold and sample 1 moved one to three bins by one 40 ps
   phase step each, and dnl read 0.35, 0.37, 0.28 and 0.45 LSB against 0.37, 0.40, 0.28 and 0.41.
   No lone sample appeared: every tap held one arrival of each edge, and tap 8's rising and tap 4's
   falling arrival a second one where the sweep's last 360 ps read them again, as at 10 ps. At 25 ps two bins
   at tt moved by one phase step, for 13% less time than 20 ps. The bench now runs at 20 ps, which
   took 62% of the CPU time of 10 ps at tt side by side (511 against 820 s; the 10 ps run had the
   machine to itself for its last third, so the ratio flatters it).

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

Model
-----

Mirror noise shared by the ramps
   Counted on each ramp alone, the mirror's output device gave 2.78 fF at ss_hot and 125 C, twice
   its budget, and the noise total read 5.41 fF with the first comparator (scratch run of the noise
   bench). Its current noise has a flicker corner near 1 MHz, and noise slower than the ramps moves
   both crossing times by the same fraction, which the ratio cancels. The model now draws the two
   ramps' mirror errors with the correlation that the PSD gives over their windows and the nine
   cycles between them.
   That correlation was first integrated on an even grid from 0 Hz with a 38 kHz step, which
   carried the flicker density of the table's first point (1 kHz) across the whole first step and
   counted the slow noise that both ramps share several times over. It read 0.68 to 0.73, and the
   noise row 3.88 fF at ff, 1.32 V, 125 C (CI run of a6b1a43). On a white-plus-1/f spectrum with a
   1 MHz corner it gave 0.88 against 0.70 from a fine-grid integral of the same definition. The
   grid is now even below the table's first point and log-spaced above it, joined with the even
   step that the windows' ripple needs. A model test holds it within 2% of the fine-grid
   reference, and the correlation reads 0.52 to 0.56 with the first mirror (scratch run of the
   noise bench), which is why the mirror was changed (see "Output noise at 125 C").

Comparator delay against slope
   The delay was first fitted as d0 + k / sqrt(S) over the reference and the 1.0, 3.0 and 4.0 pF
   ramps of the model's own ramp run. k came out negative at every corner, and with the comparator
   spent on noise the delay at ff, 125 C fell from 4.49 ns at 1.46 V/us to 2.96 ns at 0.46 V/us
   (scratch run of the noise bench): the comparator trips a millivolt or two before the threshold,
   and that offset over the slope is a term of its own. With the comparator pair at its first-cut
   width (the model fault) the two-term fit missed its 5% residual check, and the bench stopped. The
   fit now carries the offset as a third term, d0 + k / sqrt(S) + V_os / S, and reads V_os of -1.5
   to -3.0 mV at the four corners, with the model's comparator edges within 0.21 ns of the whole
   circuit's (scratch runs of the agreement bench).

Sensor values of the model's ramp run
   The ramp run takes 1.0, 3.0 and 4.0 pF and leaves out 2.0 pF, the agreement row's value, so that
   the model predicts that crossing rather than repeating it.

Benches
-------

Second analysis in batch mode
   With a run command in its control section, ngspice in batch mode started the analysis a second
   time after the section ended. Under co-simulation the second pass reported mismatched port
   counts, and in the tdc bench its measures failed. Every bench with a control section ends it
   with quit.

Operating point at ss, -40 C
   The whole bench's operating point at ss_cold ended with NaN on every node after gmin and source
   stepping, while the same blocks converge there in the smaller benches. A 1 Tohm shunt from every
   node to ground (rshunt, 1 pA at 1 V against the 2 uA ramp) lets it converge; the whole bench then
   runs at ss_cold and prints 5.40 LSB, a miss that comes from the delay line.

Step collapse in the power bench
   With the control's 2,400 transistors and reltol relaxed to 1e-3, the power bench stopped at
   631 ns, mid sensor ramp, with a time step of 1e-22 s on the 1 ohm analog supply node, so done
   never rose and no power was printed. The same 1 Tohm shunt as in the whole bench carries it
   through (210.8 uW at tt, scratch copy of the bench); a run at reltol 1e-4 and one with a 50 ps
   maximum step were stopped unfinished.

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

Run time of the whole bench
   A whole run at tt (2.0 pF, 968 ns) took 1,074 s of CPU with 73,249 accepted and 30,554 rejected
   time points and 376,587 iterations (rusage, scratch copy of the bench). A profile of the same
   bench (perf at 199 Hz) put 83% of the time in the PSP103 model and the maths library it calls,
   14% in ngspice itself and less than 0.2% in the co-simulation and the bridges together. The time
   therefore follows the iterations times the 295 MOSFETs, of which 205 are in tdc_core.

   The delay line sets the step. While line_en is high the run takes 92 time points per ns (mean
   step 11 ps), against 32 to 40 with the line stopped, and 42,155 of the steps are shorter than
   10 ps. The quarter nanosecond after each clock edge holds 3.5 times the points of the rest of the
   period. Only 2,156 steps reach the 100 ps maximum, so a longer maximum step can gain little and
   was not run to its end.

   XSPICE lowers trtol from 7 to 1 in any deck that holds an A device. With xtrtol set back to 7 the
   same run took 33,868 accepted and 12,910 rejected points, 192,609 iterations and 482 s. The codes
   stay at 600 and 692, the crossing and stop times move by 7 to 9 ps and time_error_lsb goes from
   0.489 to 0.508 LSB. The bench sets xtrtol=7. With it and the held start below, a whole run at tt
   took 9 min 49 s in signoff sim, against 15 minutes for the unchanged bench on the same machine.

   These changes were tried on the same run and not taken:

   - KLU in place of Sparse 1.3: the same number of points, 891 s, since factor and solve take only
     5% of the time.
   - Bridge delays of 20 ps (adc_bridge) and 100 ps (d_cosim) in place of 2 and 10 ps, with xtrtol:
     33,939 points, no gain, while every stop time moved by 100 ps with the release and
     time_error_lsb read 0.289 LSB.
   - No rshunt, with xtrtol: 33,906 points, no gain. It stays, at no cost.
   - Ending the run at done: the 186 ns after done hold 8% of the points at tt, but the measures
     would have to move into the control section.

   The CPU times come from a machine shared with three other runs and vary by about 20% from run to
   run. The point and iteration counts do not.

Run time with the locked line
   The delay-locked line runs through the whole conversion and the 100 cycles before it, so the
   whole bench with the new tdc_core took 21.9 minutes at tt at reltol 1e-4 and 8.7 minutes at
   1e-3 (schematic of tdc_core, 2.0 pF, scratch runs on a shared machine). Both gave codes 621 and
   716, crossing and stop times within 25 ps of each other and time_error_lsb of 0.677 and 0.627.
   The whole bench now runs at 1e-3. The start-up, tdc and trim benches run at 1e-3 as well, to
   keep CI within its time, and were not compared against runs at 1e-4.

Operating point with the ramp open
   At the operating point the co-simulator's outputs are still 0, so dis was open and the 2 uA
   charged the ramp node to the rail through nothing but leakage. In mismatch samples 3, 5 and 7
   that point took 3,566, 3,367 and 2,580 iterations against 630 to 820 in samples 2, 4, 6 and 8
   (scratch copies of the bench, operating point only), and in a CI run it needed the transient
   fallback. A .nodeset or .ic on the flip-flops' dynamic nodes did not help (3,615 and 3,876
   iterations in sample 3). The whole bench now holds dis, sel_ref and sel_sen at their reset levels
   while rst_n is low, through an OR with the inverted reset ahead of the bridges, so the ramp starts
   discharged. All eight samples then converge in 521 to 744 iterations and the three other corners
   in 462 to 567 (operating point only). At ss_cold the held bench also converges without rshunt
   (493 iterations), where the open ramp gave NaN.

   The open ramp also upset the charge source. When the ramp fell from the rail at reset, the
   output device's drain pulled its gate 8.2 mV low through the 2 us gate filter (0.4800 to
   0.4718 V at 10 ns, unchanged at 40 ns), and the filter held it there through both ramps, so the
   ramp current was about 3.6% high. With the held start the gate stays at 0.4799 V. At tt the whole bench now reads
   t_ref 621 and t_sen 716 in place of 600 and 692, a ratio of 1.1530 against 1.1533, crossing
   times of 305.4 and 352.6 ns, a conversion of 724 ns and time_error_lsb of 0.679 LSB. Sample 3
   reads 0.590 LSB with no transient fallback (scratch copy of the bench with its mismatch models).

Power by phases
   The power bench runs each ramp for only 17 cycles. vth then drops from 0.3 V to 20 mV, below the
   ramp, so the comparator, the stop tree and the control capture as at a real crossing, and it
   returns to 0.3 V once the ramp has been discharged. Reset, isolate, swap and divide are measured
   whole. Each ramp is measured as its first 8.25 cycles, an 8-cycle steady window and the stretch
   from the drop of vth to the capture. The steady power is weighted by the time from the window to
   the crossing of vth by the line through the window's two ends, so the conversion from line_en
   rising to done is rebuilt with every block on transistors in every phase. The idle power after
   done lies outside that window and is printed alone.

   At tt the bench reads 210.46 uW (analog 80.53, control 129.92) against 210.8 uW (analog 80.4,
   control 130.4) for the full-length run. The line through the steady window reaches vth 2.5 ns
   (reference) and 0.6 ns (sensor) after the whole bench's crossings, and the window comes out at
   787 ns against 788 ns from the whole bench's edges. The phases read 227 uW (reset), 251
   (isolate), 203 (reference ramp), 291 (swap), 205 (sensor ramp), 186 (divide) and 155 (idle after
   done). The run simulates 330 ns in place of 968 ns and took 1,260 s of CPU, against about 30
   minutes for the full-length run in CI.

Release step
   The check first read the ramp 5 ns after each release, which carries the different slopes of the
   two nodes. It now reads each ramp's intercept at its release from the line through 5 and 25 ns
   after it, two points at the same clock phase. At tt the intercepts are 1.11 mV (reference) and
   1.35 mV (sensor), 0.24 mV apart, where the old reading gave 6.11 and 5.77 mV.

Rejected time points in the whole bench
   A quarter of the whole bench's time points were rejected, against one in eighteen for tdc_core
   alone in the tdc bench. Scratch copies of the first 60 ns of the whole bench at tt, each with
   `rusage all` after the run, traced the cause to the maximum step. The bench as it stood took
   1,626 time points, 434 of them rejected, and 7,875 iterations. Without the co-simulator and the
   bridges (the control pins held at their reset levels) it took 1,618 and 430, and with cap_cmim's
   55 mohm series resistor left out 1,627 and 435, so neither the events nor the capacitors' inner
   nodes reject points. With the clock held low no point was rejected at all (608 points, the
   100 ps step throughout). The step grows to 100 ps between the line's edges, about 30 a clock
   period, and each edge then rejects the step that overshot it. The tdc bench runs at a 10 ps
   maximum step and rarely overshoots. At 50 ps the same piece took 1,601 points, 75 rejected, and
   7,084 iterations, 10% fewer than at 100 ps; 25 ps took 10,345 and 10 ps 19,710 iterations, and
   60 and 75 ps 6,838 and 6,879. The whole and power benches now run at a 50 ps maximum step,
   which tightens the integration and changes no tolerance.

Kick at a near-lock start
   The whole, tdc and power benches start the loop capacitor near lock instead of simulating the
   lock from power-up. Started at the settled mean of the fast start-up deck, the loop left lock at
   once: the capacitor rose by 23 mV at tt and ss_hot and 25 mV at ff_cold within 20 ns, and the
   line then crept back at about 1 ps a cycle for some 80 cycles (scratch runs of the tdc and whole
   benches and of tdc_core alone with the capacitor probed). At the first clock edges the detector
   samples a line that has not yet carried an edge, whose taps read as far and fast, so the coarse
   pump runs for two to four cycles. The benches now start the capacitor that far below its lock
   value (0.601, 0.271, 0.125 and 0.840 V at tt, ss_hot, ss_cold and ff_cold), so that the kick
   lands it near lock, and each checks the loop before it measures.

Lock check at the slow corners
   The lock check first asked every line that moved by more than 40 ps over its window to swing
   about its mean at least twice. At ss_hot and ss_cold the locked loop creeps by about 1 ps a cycle
   and turns only every 100 cycles or so, by about 90 ps over eight stages, and the tdc bench failed
   there (scratch runs). A line whose eight stages stay within 150 ps of their mean over the window,
   under 19 ps a stage and half the sweep's phase step, now counts as settled as well; 100 ps was
   tried first and failed mismatch samples that still crept towards lock at 2 ps a cycle (see
   below). A start from the wrong end of the range, or 30 mV or more from lock at tt, still fails.

Stop rate in the tdc bench
   More than one stop a clock period shortens the sweep, and two schedules were tried on the
   extracted core (scratch runs). At ss_cold the tap flip-flops resolve up to 1.5 ns after the stop
   (0.73 ns typically, against 0.35 to 0.5 ns at tt). With two stops a period, stop high for 1 ns
   and read at 0.9 ns, the bins there alternated 320 and 680 ps (dnl 0.47 LSB), and high for 1.5 ns
   and low for 0.5 ns, read at 1.4 ns, 300 and 680 ps (dnl 0.45 LSB). Three stops in two periods,
   high for 1.6 ns, read 0.37 LSB at ss_cold, but each of the three interleaved sweeps reads its
   third of the period at its own time, so a bin whose ends fall in two sweeps is measured about
   100 periods apart. At ff_cold the loop swings by 300 ps over eight stages, and such a bin read
   760 ps (dnl 0.51 LSB, where one stop a period reads 0.36 LSB). The bench takes one stop a period,
   so both ends of every bin are read within a few periods of each other, and saves its time in the
   lock wait instead. tdc_post.py still reads interleaved sweeps.

Mean LSB from the ends of the interior bins
   tdc_core's own configuration runs the tdc bench only for its lsb row, the mean of the seven
   interior bins, which is the span from the rising edge's arrival at tap 1 to its arrival at tap 8
   over seven. A deck that swept only those two ends, 15 and 24 stops at 40 ps a period in two
   windows, took 216 to 231 s against about 500 s at 20 ps (scratch runs at the four corners, tdc_core extracted). It
   was dropped. Its lock check window held 46 cycles, and at ff_cold, where the loop swings by 300 ps
   over eight stages and passes its mean every 25 to 30 cycles (cycles 28, 59 and 83 of the full
   sweep's window), the line passed its mean once, at cycle 23, and the check voided the run. The
   check's window cannot be shortened without easing it, and with stops only at its two ends the
   run would still last as long as the full sweep. At tt it read 468.57 ps against the full sweep's
   480.00: tap 1's arrival 20 ps later and tap 8's 60 ps earlier, where the loop sat elsewhere in
   its swing.

CPU time under load
   The CPU time of a run grows with the number of runs beside it, which share the 8 MiB cache and
   the memory. The tdc bench at tt cut to 12 stops (110 ns) took 78 s alone and two at once, 92 s
   four at once, 99 s six at once, 112 s eight at once and 106 s sixteen at once (scratch runs on
   this machine's 8 cores). Yet the work done in a given time is still greatest sixteen at once
   (0.074 runs a second, against 0.065 eight at once and 0.013 alone), so CI keeps all its runs
   going at once, and its CPU minutes stand about 40% above those of the same runs alone.

Linear solver
   KLU in place of Sparse 1.3 took 683 s against 746 s for the tdc bench at tt and read the same
   bins, lock error and swing (scratch runs side by side). The whole, tdc, power and start-up decks
   use it; it is not used with .noise, which it breaks.

Mismatch samples and the near-lock start
   A mismatch sample locks away from the corner's start value. Started at the tt value, the eight
   whole-bench samples at tt and the tdc bench's reached the check window with the line 2 to 330 ps
   fast, and the fine pump closed that at 1 to 2 ps a cycle: whole sample 3 was still 90 ps fast at
   the reference stop, and four of the tdc samples had not settled by the end of the sweep, one of
   them 5% fast (scratch runs of both benches with eight samples). The lock check opened at 20 ns,
   where the bias nodes were still following the started capacitor, and that alone failed whole
   sample 3; it now opens at 40 ns, and all eight whole samples pass. The tdc bench then ran a first
   pass of 14 cycles at a 50 ps step and read eight stages over cycles 11 to 13. Where they lie more
   than 250 ps from the lock point it moves the start by the error over the line's slope at tt
   (10 ps/mV) and starts the run again, which brought the sample 267 ps fast to lock. At 150 ps the
   correction also fired at ff_cold, where the first cycles' kick lands the capacitor at much the
   same place from either start, and at a sample 179 ps fast it changed nothing, so nearer starts
   are left to the 150 ps band of the check. The sweep takes 110 stops, one period and 360 ps, since
   with 103 a line still creeping by 150 ps ran away from the sweep's start and tap 8's arrival was
   never crossed. The whole bench takes no first pass, since its measures would fail in it and void
   the run.

   The first pass has since been folded into the run: the tdc bench pauses at 57 ns, reads the
   same three cycles, and goes on where no restart is needed (ngspice's stop and resume), so a run
   that keeps its start simulates its first 57 ns once. In the CI run of 86260b4 only mismatch
   sample 1, 260 ps fast at the 20 ps step, restarted.

Whole-bench samples drawn afresh
   The charge source's three degeneration resistors take mismatch draws ahead of tdc_core, so every
   later device drew afresh in the eight whole samples. In the CI run of c0f953d samples 5 and 7
   reached the check window 157 and 283 ps slow, passed their mean 2 and 1 times, first at cycle 43
   of 84, and the check voided both, so whole_mismatch had no value. Samples 2 and 3, 265 and 254 ps
   fast, passed the check while still approaching lock, which they first crossed at cycles 108 and
   96 (lock errors -186 and -179 ps against -51 and -68 ps once settled). Every sample settled 42 to
   68 ps short of one period, so only the start differs from sample to sample, by the spread of the
   lock point on the loop capacitor. The whole bench now holds the reset until 530 ns, so the loop
   runs 125 cycles before the conversion, and benches/lock_post.py opens its check at the rise of
   line_en, where the conversion begins, in place of a fixed 40 ns. The whole runs simulate about
   50% longer. The agreement bench keeps a 20 ns start, since a nominal corner starts at its own
   settled lock point; with the 125 cycles its runs took 54.7 CPU-minutes in the CI run of d1574d0,
   against 26.1 without them in the run of 3c52607.
