Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan,
each looking for one kind of failure (ordinary operation; limits, errors and mode changes; budgets).
A second reading of the plan and the specification followed, with no simulation. Each finding
below was worked through by hand against the plan, and the plan carries its fix. The last column
gives the run that covers the finding and what it showed on the first cut. Every figure comes from
a schematic run with `signoff sim` unless the entry says otherwise, and no layout has been
extracted yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The reference ramp started on the edge where dis and sel_sen fell together, so the sensor
       gate's channel charge (3.5 to 7.5 fC) reached out on the reference ramp alone, 1.7 to 3.7 ns
       on t_ref that moves by 0.5 to 1.1 ns between 1.08 and 1.32 V.
     - high
     - An isolate cycle (dis 1, sel_ref 1, sel_sen 0) precedes the reference ramp, so both ramps
       start with dis falling alone.
     - The sequence test checks the isolate cycle and that dis falls alone (54 checks, none
       failed). Whole bench at tt, 2.0 pF, with vdd at 1.08 and 1.32 V: out 5 ns after the
       releases reads 6.46 and 6.11 mV at 1.08 V, 5.87 and 5.54 mV at 1.32 V. The two releases
       differ by 0.35 and 0.33 mV, which misses the 0.2 mV asked, but that difference moves by only
       0.02 mV with supply. Most of it is the slope of the larger sensor node over the 5 ns, so the
       check at a fixed delay needs a definition that removes the slope. Listed as open.
   * - R2
     - With one offset for the falling-edge count, a stop with fine code 6 or 7 read one period
       late (7.8 LSB), and at tau = 575 ps the code boundaries left 50 ps to the synchroniser's edge.
     - high
     - Corrected tap 2 chooses the synchroniser, the falling-edge count loses one period for fine
       codes 4 and up, and the encoder reads a line with no rising edge.
     - Decode sweep in Icarus, stop phase in 0.25 ns steps over two periods, line delay 0.05 and
       0.15 ns, tau of 425, 500 and 575 ps: 998 checks, none failed. Worst error of the bin-centre
       time 0.74, 0.76 and 1.26 LSB. The plan's encoder left code 0 empty (2 LSB steps, 24
       failures at each tau) and was changed (see S2). The whole bench at two sensor values either
       side of a clock edge has not been run. The clock alignment of 0.4 ns is S1.
   * - R3
     - The supply allocations added to 0.14 to 0.18% of span, and the discharge switch's own
       injection, 0.08 to 0.14%, was missing.
     - high
     - Budget summed with signs at the fast cap corner, a dummy switch on the complement of dis, and
       minimum PMOS halves in the gates.
     - Supply bench. The half-width dummy overcorrected (start offset moving by -0.25 to -0.5 ns
       with supply), since only about 17% of the switch's charge reaches out. A 0.6 um dummy brings
       the ratio shift at tt to 0.004% of span. The comparator delay shift at tt is -0.03 ns on the
       reference ramp and -0.08 ns on the sensor ramp.
   * - R4
     - At ss, -40 C, 1.08 V the input pair's common source sits at 0.8 to 0.9 V, so a cascoded tail
       would be in triode.
     - medium
     - A single PMOS tail at gm/Id of 18 or more from a local diode, the pair's well on its common
       source.
     - Comparator bench at ss_cold, run once outside CI at 1.08 and 1.32 V (`make review-r4`). The
       tail keeps 0.194 V above its Vdsat (0.099 V) at 1.08 V. The delay is 5.63 and 5.32 ns, a
       shift of 0.31 ns against the 0.1 ns budget, which is listed. At tt the shift is 0.03 ns.
   * - R5
     - The taps were captured about 20 ns after the comparator edge, equal to the TSPC hold target
       set at ss_hot, although leakage is worst fast and hot.
     - medium
     - Capture on the first rising edge after the synchronised stop (12.3 ns at most), TSPC hold of
       40 ns with d toggling.
     - The sequence test checks the capture edge. The TSPC hold bench (clk high for 40 ns, d at 250
       MHz) read 0.540 V of q margin at ss_hot and at ff, 125 C, 1.08 V with the first cut's
       flip-flop. With the clocked pull-down that F3 added, x has no driver while clk is high, and at
       ff, 125 C, 1.08 V q falls 27 ns into the hold (margin -0.54 V); the four corners and the
       other three crossings keep 0.54 V or more (scratch runs with the flip-flop of this change,
       schematic). The capture comes at most 12.3 ns after the stop; the 40 ns target is listed as
       crossing_tspc_hold, and the keepers tried are in the design notes ("Hold at ff, 125 C, 1.08
       V"). The whole bench does not print the stop-to-capture time yet.
   * - R6
     - With the trim held from tt, the threshold shift of the device that sets the supply term was
       not budgeted, and the LSB spread reached 17.5% against 15%.
     - high
     - LSB budget summed at the worst corner (13.5%), trim steps of 6% in delay, trim search on the
       extracted core.
     - Tdc bench with the tt trim (code 4), CI run at a 10 ps step: 480 ps at tt, 565.7 ps at
       ss_hot and 440 ps at ff_cold, inside 425 to 575 ps with little margin, and the line lost at
       ss_cold (1.08 V, -40 C), a listed miss. The supply term has the wrong sign for the buffered
       stage (604, 503 and 466 ps at 1.08, 1.2 and 1.32 V), and the trim is not monotonic above
       code 5; three recorded attempts at the bias (design notes) did not fix them, and both are
       listed. That was the open-loop line; the locked line's tdc bench, extracted, reads 480.0 to
       485.7 ps at the four crossings (see Crossings) and 474 to 486 ps at the corners (scratch runs
       of this change).
   * - R7
     - The control's power covered only the smallest free-running set, and the TSPC first stages
       that follow the taps were not counted, so the total reached 332 to 359 uW.
     - medium
     - Control budgeted from a flop list with 11 free-running flip-flops and clock gates on the rest.
     - Power bench at tt, the control's gate netlist on transistors, CI run: 210.8 uW from the
       first reset cycle to done, 130.4 uW of it in the control and 80.4 uW in the analog blocks,
       without the divider, which is not built.
   * - R8
     - The mirror's noise was counted over one ramp, and the total reached 3.95 to 4.05 fF against
       4 fF.
     - medium
     - An RC filter on the mirror's output gate, comparator noise of 80 uV rms at 125 C,
       quantization taken at 575 ps.
     - The filter is in the charge source (2 Mohm rhigh and 1 pF cap_cmim to vdd). The noise bench
       weights the mirror's current noise over each ramp's own window and correlates the two ramps
       by their spacing, and takes quantization from the fine converter's code bins at 125 C. CI:
       3.56, 3.44, 3.44 and 3.88 fF at 125 C at the tt, ss_hot, ss_cold and ff_cold processes and
       supplies against 4 fF (mirror 1.42 to 1.66 fF, quantization 2.27 to 2.71 fF, comparator 1.99
       to 2.00 fF, kT/C 0.89 to 0.95 fF; the mirror correlates 0.39 to 0.40 between the ramps). The
       comparator reads 94.6 to 95.3 uV against its 80 uV budget, listed (see F4).
   * - R9
     - A vernier at a 5 ps step, a power bench with twice the logic planned, and a whole deck that
       ended before done.
     - medium
     - A 40 ps phase step over about 110 edges, run length from csense, power run started first.
     - Tdc bench at tt: 106 s at a 50 ps step, 168 s at 10 ps, with bin widths agreeing within one
       40 ps phase step at tt; the bench now runs at 10 ps, since at 50 ps lone samples read
       against the sweep and one made a 1520 ps bin in a mismatch sample (design notes). Whole bench at tt: 7 to 12 minutes a run (planned 2), with the control in
       d_cosim. Power bench at tt: 29 to 31 minutes with reltol relaxed to 1e-3 in that deck. The
       full `.ci/run` on a clean clone of commit 5fd5fb7 took 35 minutes on 8 cores, its sign-off
       stage 2055 s, with the power bench the longest single run.
   * - R10
     - The model's ratio compared code for code, so two opposite code flips at the fast cap corner
       give 7.5 fF against 7 fF.
     - medium
     - The model predicts crossing times and the unquantized ratio.
     - Agreement bench, CI run of 3c52607: 4.12, 0.56, 0.65 and 0.24 fF at tt, ss_hot, ss_cold and
       ff_cold against 7 fF (0.20, 0.57, 0.66 and 0.23 in the CI run of a6b1a43), with the model's
       and the circuit's crossing and comparator times printed side by side. At tt t_ref now reads
       one code below the model's reference time, which alone is about 4 fF.
   * - S1
     - The coarse count relies on the synchronisers' clock, the line input and the stop path agreeing
       within 0.4 ns. A routed clock tree that puts the synchronisers' clock 1.1 ns late at the slow
       corner, with tau = 425 ps and a stop 0.9 ns after a line edge, lets the rising-edge
       synchroniser catch the stop one period early, 8 LSB (27 fF) low. No row sees it.
     - high
     - The flow bench must compare the routed synchroniser clock and cmp delays with tdc_core's line
       and stop delays at the slow and fast corners, fail above 0.4 ns, and delay the line clock to
       match where needed.
     - Not built: the flow bench does not exist yet, and the rule is listed under the flow. The
       decode sweep already runs with line delays of 0.05 and 0.15 ns.
   * - S2
     - The fine codes were weighted T/8 whatever tau is. At tau = 425 ps code 7 covered 3.0 to 4.0
       ns, which puts the quantization near 3.3 fF and the noise total at 4.1 fF.
     - medium
     - The encoder takes the newest edge of either kind, rising edges giving codes 0 to 3 and
       falling edges 4 to 7, so the weights restart every half period. The model must take its
       quantization from the bin edges of the tdc bench.
     - Decode sweep: the worst error at tau = 425 ps fell from 1.24 to 0.74 LSB (from 1.44 to 0.96
       LSB in 0.02 ns steps, a scratch run), and the rms error about the mean from 0.40 to 0.33 LSB
       in a scratch Python model of the encoder. Codes 0 and 4 are inferred from the other edge
       having passed tap 4, which is exact only at 500 ps, but every such pattern lands on a
       neighbouring code. The model quantizes each time into the code bins that its own tdc sweep
       measures at the corner (noise bench).

Findings that were checked and found sound: ramp times and code ranges, the time-out at 1023
counts, INL from the comparator's slope dependence, sensor leakage, discharge settling, comparator
recovery, the polarity of the comparator edge, interior DNL under mismatch, delay-line power and the
divider's 16 cycles.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, its figures were repeated, and a 40 ns transient
of tdc_core alone at each corner gave the delay-line findings. Figures in the last column come from
the clean-clone CI run named in the README unless the entry names another run, and say whether the
schematic or the extracted tdc_core was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - F1
     - At ss_cold the pulse died at stage 3: nbias sat in weak inversion, the PMOS starve carried
       0.6 of the NMOS current, the ramp node had no defined capacitance, and the supply term
       vanished cold.
     - high
     - A stage with a cap_cmim ramp and equal starving currents, biased by a delay-locked loop
       (see V1).
     - Tdc bench on the schematic of the first locked stage: lsb 497 ps and dnl 0.126 LSB at tt,
       491 ps and 0.221 LSB at ss_cold. Extracted, that stage left the loop at the fast end at
       ss_cold and ss_hot (6.9 and 6.5 ns for eight stages). The stage now has five units, wider
       switches and buffers; extracted, the fast end is 3.76 ns at ss_cold and the slow end 5.99 ns
       at ff_cold (scratch runs with the loop capacitor held), and the start-up bench locks from both
       ends at ss_cold and ss_hot in 158 and 151 cycles. Tdc bench, extracted (scratch): lsb 480 ps
       at tt and 457 ps at ss_cold, dnl 0.58 and 1.01 LSB with the earlier flip-flop, whose decision
       skew made the bins alternate (see F3); the figures with the changed flip-flop are in the
       README.
   * - F2
     - Weak-inversion starving devices made dnl_mismatch 0.56 LSB in sample 7, with stage delays
       from 233 to 579 ps.
     - high
     - Starving devices at gm/Id near 8, now five units of 0.5u/0.5u (NMOS) and 1.5u/0.5u (PMOS).
     - The five-unit stage has 2.5 times the device area of the first locked one. dnl_mismatch's
       figures from the CI run of this change are in the README.
   * - F3
     - A falling tap needed about 100 ps more setup than a rising one.
     - medium
     - TSPC input stage balanced (mp2 2.5 um, mn1 at l=0.3u), checked by the tspc_setup bench and a
       row of the project's own (30 ps).
     - tspc_setup bench, CI of the earlier stage: 11.8 ps (tt), 17.0 (ss_hot), 14.8 (ss_cold), 3.3
       (ff_cold), against 84 to 149 ps before. That flip-flop read a rising tap up to 165 ps after
       its clock on the extracted core at ss_cold once the stage buffers were strengthened, which the
       bench's criterion (q within 10% of its clock-to-q delay) did not show, and the tdc bins
       alternated by about 320 ps there. The input stage now has a clocked pull-down (design notes,
       "Flip-flop decision with sharp tap edges"); the bench, with the new stage buffers as drivers
       and 10 fF of tap wire, read 4.0 (tt), 24.2 (ss_cold), 21.6 (ss_hot) and 7.4 ps (ff_cold),
       schematic. On the extracted core the bins still alternated (dnl 0.73 LSB at ss_cold): a sweep
       of the extracted cell's decision point traced it to 2.8 fF between the clk and clk_b tracks
       and the wiring on x. The cell is redrawn with short x and clk_b tracks, and the stop tree is
       twice as wide; with it the bench reads 1.6 (tt), 24.7 (ss_cold), 7.4 (ss_hot) and 8.9 ps
       (ff_cold), and 10.7 to 28.3 ps at the four crossings, and the tdc bench on the extracted core
       reads dnl 0.24 (tt), 0.43 (ss_cold), 0.33 (ss_hot) and 0.43 LSB (ff_cold) (scratch runs of
       this change; tt and ss_cold before the fine pump was balanced). The planted fault (the
       clocked pmos at 0.6 um) reads 49.9, 21.0, 38.9 and 29.1 ps at tt, ss_cold, ss_hot and
       ff_cold (scratch runs on a patched copy).
   * - F4
     - Comparator input noise 215 uV rms at 125 C.
     - high
     - Current spent as well as delay: a 44 uA tail, a 48u/0.3u pair and 8u/1.2u loads, with a fast
       second stage so that the slower first stage still recovers within 8 ns.
     - comparator_noise bench, CI run of a6b1a43: 94.6 to 95.3 uV against 80 uV (194 uV for the
       first cut at ss, 125 C, scratch run), listed. Recovery from overdrive limits the first
       stage's time constant (design notes, comparator "Noise"). The comparator draws 46.1 uA at tt
       before the crossing against 18.4 uA, 33 uW more in the power row from its operating point, and
       its second stage about 30 uA more from each crossing until the ramp is reset. The power bench
       reads 528.3 uW at tt against 489.0 uW before (analog 390.4 against 351.1 uW). The noise row is
       met (see R8).
   * - F5
     - Power 210.8 uW before the new line, the comparator fix, the reset synchroniser and the
       divider.
     - medium
     - Power bench by phases, every block on transistors in each phase.
     - Power bench by phases: 339.3 uW at tt with the first locked stage (CI of 2e9adc4), and
       427.9 uW with the five-unit stage (scratch, extracted) and 481.6 uW with the changed flip-flop
       as well (CI run of c5900cc, extracted), missed and listed. The line runs
       whenever the block is powered, and its power is the charge of its nodes each period: the
       wider stage, its buffers, the extracted tap wires, the sampling clock and its trim units.
   * - F6
     - CI took 35 minutes on 8 cores and about 200 CPU-minutes; a whole run took 10 minutes.
     - medium
     - The time was traced to the PSP model and the delay line's steps. xtrtol is set back to 7 in
       the whole bench, and the whole, tdc, start-up and trim benches run at reltol 1e-3.
     - Whole bench at tt: 21.9 minutes at reltol 1e-4 and 8.7 at 1e-3 (scratch). Tdc bench: 12.4
       minutes on the schematic, and over 30 minutes on the extracted core on a machine shared with
       other runs, so the clean-clone CI run of 2e9adc4 was stopped unfinished after about 70
       minutes. The clean-clone CI run of 08da073, with tdc_core extracted, took 109 minutes and 692
       CPU-minutes (user and system time of `.ci/run`), on 8 cores that scratch runs shared for
       about its first 30 minutes; period_cap's spec check took 6466 s, and tdc_core's, on two cores
       beside it, 4284 s. Single runs there, from deck to log, on the loaded machine: whole at tt 30
       minutes, tdc at tt 29, power 43 and start-up 19. Far over 30 minutes and 150 CPU-minutes;
       listed as ci_time.
   * - F7
     - The release-step check read out 5 ns after each release, which includes the ramp slopes.
     - low
     - The step is each ramp's intercept at its release, from a line through 5 and 25 ns after it.
     - Whole bench at tt (scratch copy before the line changed): 1.11 and 1.35 mV, 0.24 mV apart,
       still above 0.2 mV; listed as release_step. Not run at 1.08 and 1.32 V.
   * - F8
     - No reset synchroniser, and a bubble in a three-tap run at tau = 575 ps moved the code by up
       to 6 LSB.
     - medium
     - Belongs to the control work that follows.
     - Not addressed in this change; listed as reset_synchroniser and bubble_tolerance.
   * - F9
     - Two benches carried the same ramp path, `make test` stopped with "No module named pytest",
       and `make conversion` hid the codes.
     - low
     - `make test` builds its own venv from requirements.txt, and `make conversion` prints the
       codes, ratio and crossing times on lines of their own.
     - Both commands tried in a fresh clone with an empty HOME (`make test` 131 tests passed, in the CI run; `make conversion` tried by the bench work before
       the locked line). The shared ramp path of the
       ramp and supply benches was not merged into one include.
   * - F10
     - The power bench's gate netlist comes from a Verilog parser and has no clock tree.
     - low
     - Belongs to the flow work that follows.
     - Not addressed in this change.
   * - F11
     - The whole bench's operating point fell back to a transient one in mismatch samples 3, 5
       and 7.
     - medium
     - dis, sel_ref and sel_sen are held at their reset levels while rst_n is low, so the ramp
       starts discharged.
     - With the loop capacitor given on its extracted name the whole bench's operating point converges
       (ff_cold, scratch); in the CI run, which missed that name, every whole run fell back to a
       transient operating point.
   * - F12
     - The mirror correlation's even grid lumped 1/f noise, and the noise row read 3.88 fF at ff,
       125 C against a due 4.07.
     - medium
     - Log grid; mirror 6u/5u over 80 kohm.
     - Model tests; noise bench, CI: 3.88 fF.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - V1
     - With the trim held, an open-loop bias whose supply term goes as vdd / R cannot close the LSB
       budget at the crossings.
     - high
     - Delay-locked bias: a bang-bang detector on taps 2, 4, 5, 7, 8 and 9, a fine and a coarse
       charge pump onto a 1 pF loop capacitor, and a degenerated PMOS that adds up to about 12 uA
       to a 2.5 uA floor.
     - Start-up bench on the extracted core: the loop locks from the fast end at tt and ff on the schematic in 65
       to 110 cycles, with 8.1 ps (tt) and 12.1 ps (ff_cold) of dither a stage against 5 ps. On the
       extracted core it runs to the fast end at ss_cold and ss_hot and cannot reach one period
       (6.9 and 6.5 ns), from either end of its range. Listed.
   * - V2
     - The either-edge encoder puts the whole delay error into codes 0 and 4 (T/2 - 3 tau).
     - high
     - The loop holds eight stages to one period; the tdc bench prints the code bins beside the tap
       bins and tdc.dnl_lsb is the worse of the two.
     - The tdc bench prints the code bins; on the schematic at ss_cold the code DNL is 0.20 LSB against
       0.22 for the tap bins.
   * - V3
     - A band limit alone for the comparator's noise makes its delay slope- and supply-dependent.
     - medium
     - Current as well as delay (see F4). The first stage's band fell only from 28.7 to 23.5 MHz,
       and its current rose from 16 to 44 uA.
     - Comparator bench, scratch runs: delay 5.58 to 6.07 ns at 0.67 V/us at the four corners, and
       0.21 ns from 1.08 to 1.32 V at ss_cold against 0.31 ns for the first cut (budget 0.1 ns,
       listed). Ramp and supply benches, CI run of a6b1a43: inl 0.027 to 0.043% of span (0.025 to 0.034% before) and supply
       0.003 to 0.064% of span (0.004 to 0.041% before), the largest at ss_cold.
   * - V4
     - The locked rows took about 211 CPU-minutes before the agreement bench and the extracted
       core.
     - medium
     - As F6.
     - As F6: 692 CPU-minutes for the clean-clone CI run of 08da073.
   * - V5
     - The free-running set and the new line leave little power for the comparator, loop and
       divider.
     - medium
     - Power bench by phases; the delay bias copies its reference 1:2 of the stage current.
     - Power bench, CI: 339.3 uW against 300, missed (see F5).

Review of the drawn core
------------------------

The landed design with tdc_core extracted was read as netlists, its loop and power were estimated
from them, and runs gave the timing and offset figures. The fixes below change benches only; the
circuits are as they were. Figures marked CI come from the clean-clone CI run named in the README,
the others from scratch runs of this change with tdc_core extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - G1
     - CI took 93 to 112 minutes against its 120-minute limit (692 CPU-minutes), with a quarter of
       the whole bench's time points rejected, and the whole, tdc and power benches simulating the
       loop's lock from power-up.
     - high
     - The rejections were traced to the 100 ps maximum step, which grows past the line's edges
       (design notes, "Rejected time points in the whole bench"); the whole and power benches run at
       50 ps. The whole, tdc and power benches start the loop capacitor near lock and check the loop
       before they measure. The whole bench stops when done rises. The start-up decks hold one line
       each. The tdc bench sweeps one stop a period from its checked lock, at a 20 ps maximum step,
       keeps only the nets it reads, and reads its start from the run itself. KLU solves the
       matrix. CI starts 24 of period_cap's runs at once, so the power run starts at the beginning.
     - CI run of 86260b4: 49 minutes and 370 CPU-minutes, against 68 and 500 (808854f) and 109 and
       692 (08da073) before; within the 60 minutes asked and 10 CPU-minutes over the 360, so ci_time
       stays listed with its four attempts (see Run times). The whole runs take 9.4 CPU-minutes and
       the tdc runs 8.6.
   * - G2
     - Power 475 uW at tt against 300.
     - high
     - After the specification is built.
     - Not addressed. The power bench now starts locked and counts the clock pin: 489.0 uW at tt (analog 351.1, control 130.8, clock pin 7.1), CI, against 475.0 while the
       loop acquired; listed as power.
   * - G3
     - The loop swings by 113 ps (tt) and 226 ps (ff_cold) over eight stages.
     - high
     - After the specification is built.
     - Not addressed. The start-up decks, one start each: from the fast end 38 and 143 cycles at ss_hot and ss_cold, and at tt and ff_cold the
       loop swings by 115 and 238 ps; from the slow end 168 cycles at ss_hot, and no figure at the
       other corners (CI); listed under tdc_core's dll rows.
   * - G4
     - A slow start can drift the wrong way.
     - medium
     - After the specification is built.
     - Not addressed.
   * - G5
     - The tdc bench swept after an unchecked 85-cycle wait, and the power bench measured while the
       loop acquired and left out the clock pin.
     - medium
     - The tdc sweep starts from a checked lock and prints the loop's swing during the sweep; the
       power bench starts locked, checks the loop over its run and counts the clock source's power.
     - tdc bench, CI: the loop's swing during the sweep is 16.0 ps a stage at tt, 7.1 at ss_hot, 9.4
       at ss_cold and 37.2 at ff_cold, and every run passed its lock check; lsb 468.6 to 480.0 ps and
       dnl 0.25 to 0.37 LSB at the corners, 0.25 to 0.45 LSB over the eight samples. Power bench: see
       G2, lock error -58.0 ps and swing 191.0 ps over the run.
   * - G6
     - At ss_cold both digital times land about 0.46 ns after the comparator edge.
     - low
     - The whole bench prints the stop path's delay from cmp to the flip-flops' clocks.
     - Whole bench, CI: 0.317 and 0.331 ns at tt for the reference and the sensor ramp, 0.472 and
       0.495 ns at ss_hot, 0.472 and 0.468 ns at ss_cold, 0.217 and 0.228 ns at ff_cold, so the delay
       is common to both ramps within 25 ps at 2.0 pF and cancels in the ratio but for a term of
       about 1.6e-4 of it at tt. At 4.0 pF the sensor's path reads 0.55 ns at the slow corners. The
       model carries the stop path from its own run of tdc_core (stop tree less the clock's delay
       into the line, 0.041 to 0.084 ns in the agreement bench).
   * - G7
     - The tap bins alternate at every corner.
     - medium
     - With the power redesign; the tdc bench prints each stage's delay for a rising and a falling
       input.
     - Tdc bench, CI: at tt a stage takes 521 to 544 ps for a rising input and 435 to 455 ps for a
       falling one, at ff_cold 532 to 572 against 415 to 436 ps, and at ss_hot and ss_cold the two lie
       within 20 ps (475 to 499 ps). The bins alternate at every corner (320 to 360 against 600 to
       640 ps at ss_cold), so at the slow corners the flip-flops, not the stages, set it. dnl margin
       27% at ss_cold and 10% in sample 2, against the 40% asked; listed with the power redesign.

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges: ss at -40 C and 1.32 V (ss_cold_hv), ff at 125 C and 1.08 V (ff_hot_lv), and ss with bcs
passives at 1.08 V, 27 C (ss_bcs) and ff with wcs passives at 1.32 V, 27 C (ff_wcs). The runs used
a scratch configuration that adds these four corners to the project's, with tdc_core extracted and
the circuits of commit 08da073; the tdc and start-up benches held trim code 5, the code before that
commit's trim search, which moved it to 6. The comparator's figures come from an earlier change,
which left the comparator as it is.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Bench
     - ss_cold_hv
     - ff_hot_lv
     - ss_bcs
     - ff_wcs
   * - ramp, INL at 3.0 pF (limit 0.2 %)
     - 0.024 %
     - 0.034 %
     - 0.031 %
     - 0.028 %
   * - supply, ratio shift 1.08 to 1.32 V (limit 0.1 %)
     - 0.041 %
     - 0.050 %
     - 0.035 %
     - 0.022 %
   * - comparator, delay and recovery (schematic)
     - 5.32 ns, 6.64 ns
     - 4.99 ns, 7.51 ns
     - 6.01 ns, 6.45 ns
     - 5.11 ns, 7.38 ns
   * - tspc_setup, skew (limit 30 ps, schematic)
     - 10.7 ps
     - 27.8 ps
     - 28.3 ps
     - 13.4 ps
   * - tspc_hold, q margin after 40 ns (schematic)
     - 0.660 V
     - -0.540 V, q lost 27 ns into the hold
     - 0.540 V
     - 0.660 V
   * - tdc, lsb and dnl (limits 425 to 575 ps, 0.5 LSB; extracted)
     - 480.0 ps, 0.42 LSB
     - 480.0 ps, 0.25 LSB
     - 480.0 ps, 0.33 LSB
     - 485.7 ps, 0.26 LSB
   * - start-up (limits 200 cycles, 5 ps, 40 ps; extracted)
     - no figure, swings by 96 ps over eight stages
     - no figure, swings by 122 ps
     - 184 cycles, 7.27 ps, 72.7 ps (fast start)
     - no figure, swings by 152 ps

The whole bench was not run at the crossings; it is listed as crossings_not_run. The hold at ff,
125 C, 1.08 V is listed as crossing_tspc_hold, and the start-up bench's misses here add to those of
the dll rows at the corners.

Bench changes and their figures
-------------------------------

Each bench that the sign-off time work changed was run once at tt before and after the change
(scratch runs with tdc_core extracted; before on commit 5700d06). A change that only saves time
must keep the whole bench's codes, with crossing and stop times within 25 ps, the tdc bins within
one phase step and the power within 2%. A change that corrects what a bench measures gives both
figures and the cause.

.. list-table::
   :header-rows: 1
   :widths: 14 28 28 30

   * - Bench
     - Before
     - After
     - Cause of the difference
   * - whole, 2.0 pF
     - codes 621 and 716, crossings 305.400 and 352.590 ns, stops 310.743 and 357.976 ns,
       0.548 LSB
     - codes 621 and 716, crossings 305.407 and 352.602 ns, stops 310.760 and 357.959 ns,
       0.582 LSB; lock error -60.8 ps and swing 192.9 ps before the reference stop
     - near-lock start and 50 ps step, so a time-saving change: the same codes, times within
       17 ps; the loop sits at a different point of its swing at each stop
   * - tdc
     - lsb 468.57 ps, dnl 0.281 LSB; bins 400, 600, 400, 600, 360, 560, 360 ps
     - lsb 480.00 ps, dnl 0.250 LSB; bins 400, 560, 440, 600, 360, 600, 400 ps (CI); lock error
       -56.3 ps, swing 15.3 ps a stage during the sweep
     - corrects the measurement: the old sweep began 85 cycles after a start from the fast end,
       with the loop still approaching lock (G5); the new one begins from a checked lock
   * - power
     - 475.04 uW (analog 345.50, control 129.54)
     - 474.42 uW with only the 50 ps step (0.13% lower); 488.96 uW (analog 351.08, control 130.80,
       clock pin 7.08) with the locked start and the clock pin
     - the 50 ps step saves no time here and keeps the figure; the locked start adds 5.6 uW in the
       analog blocks and the clock source 7.1 uW, which was not counted before
   * - start-up
     - one deck with both starts: at tt both swing by 113 ps, no figure
     - fast start 115 ps, slow start 120 ps at tt, no figure
     - the same loop; each start now has its own rows
   * - tdc, 20 ps step, read nets saved, start read from the run itself (commit 86260b4)
     - 10 ps (CI run of 808854f): bins 400, 560, 440, 600, 360, 600, 400 ps at tt; dnl 0.25, 0.37,
       0.40 and 0.28 LSB at tt, ss_hot, ss_cold and ff_cold, 0.41 and 0.45 in samples 1 and 2
     - 20 ps (scratch runs at the four corners and in samples 1 and 2): the same bins at tt and in
       sample 2; at ss_hot bins 4, 5 and 7, at ss_cold 6 and 7, at ff_cold 5 and 6, in sample 1
       bin 1, each one 40 ps phase step off; dnl 0.25, 0.35, 0.37, 0.28, 0.40 and 0.45 LSB; lsb
       474.3 ps at ss_hot against 468.6 and 468.6 in sample 1 against 474.3, the rest the same
     - a time-saving change: every bin within one phase step. The 20 ps step places the line's
       edges a few ps from where 10 ps does, and a stop within that of a flip-flop's decision point
       reads the next step; the loop's swing over eight stages also differs by up to 8 ps between
       the runs. Sample 1, the one run that restarts, reads its start error at 20 ps now (260 ps
       fast, against 267 ps from the 50 ps first pass) and restarts 0.7 mV apart. The 20 ps runs
       took about 60% of the CPU time of 10 ps at tt (doc/design_notes.rst, "Integration step")

Run times
---------

Runs, CPU minutes a run and CPU minutes of each bench in the clean-clone CI runs of 3c52607 and, for
comparison, a6b1a43, from the CPU time that each deck prints and that each command bench prints for
its own ngspice runs (benches/run_times.py). benches/run_times.py does not read the fault runs; the
model fault's four noise runs were added here by reading their command logs. Both configurations
start their runs at once, so a run's wall time in CI is longer than its CPU time, and its CPU time is
about 40% longer than alone, since the runs share the cache and the memory (design notes, "CPU time
under load").

.. list-table::
   :header-rows: 1
   :widths: 16 12 6 14 16 14

   * - Bench
     - Configuration
     - Runs
     - CPU minutes a run, 3c52607
     - CPU minutes, 3c52607
     - CPU minutes, a6b1a43
   * - whole
     - period_cap
     - 14
     - 10.0 (11.4 at most)
     - 139.4
     - 125.5
   * - tdc
     - period_cap
     - 12
     - 5.6 (6.2)
     - 67.6
     - 98.2
   * - tdc
     - tdc_core
     - 4
     - 5.6 (5.8)
     - 22.3
     - 32.6
   * - dll_fast
     - tdc_core
     - 4
     - 5.6 (6.4)
     - 22.5
     - 33.0
   * - dll_slow
     - tdc_core
     - 4
     - 5.8 (6.4)
     - 23.1
     - 32.8
   * - agreement
     - period_cap
     - 4
     - 6.5 (6.9)
     - 26.1
     - 38.5
   * - noise
     - period_cap
     - 4
     - 4.2 (4.9)
     - 16.9
     - 24.0
   * - noise under the model fault
     - period_cap
     - 4
     - 3.8 (4.3)
     - 15.1
     - 20.1
   * - power
     - period_cap
     - 1
     - 13.2
     - 13.2
     - 17.8
   * - ramp, supply, tspc_setup and its fault, comparator_noise, logic, DRC, LVS, extraction, build and make test
     - both
     -
     - not printed
     - 10.6 (the rest of the run's 356.8)
     - 15.2 (of 437.5)

The run of 3c52607 took 3049 s (51 minutes) and 356.8 CPU-minutes, against 3581 s and 437.5
CPU-minutes for a6b1a43. The benches that did not change (tdc, dll_fast, dll_slow) took 25 to 31%
less CPU a run than in the run of a6b1a43, so this machine was faster on the day. The whole runs
simulate about 50% longer than before, since the loop runs 125 cycles before each conversion
(doc/design_notes.rst, "Whole-bench samples drawn afresh"), and took 11% more CPU. The run of
d1574d0, with the same benches but for the agreement bench's start, took 4324 s (72 minutes) and
469.5 CPU-minutes, its agreement runs 54.7 CPU-minutes with the 125 cycles that they now leave out.
The spread between the two runs is the machine's, and 72 minutes is within the 75 asked with little
to spare. The noise row's ss_cold runs repeat ss_hot's conditions, since the row sets 125 C at each
corner, and the agreement and noise runs start after period_cap's tdc runs, since signoff queues
runs in the order of the rows. The model fault's four noise runs come last, after every row (the
fault stage took 259 s). The CPU minutes are within the 360 of the sign-off time goal in this run
and over it in the run of d1574d0, and stay listed as ci_time. The OpenROAD flow and the logic
bench that remain are estimated at 10 to 20 CPU-minutes more, on one core.

