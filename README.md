# PERIOD-CAP

PERIOD-CAP is a time-domain capacitance-to-digital front end on IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, -40 to 125 C). A cascoded PMOS mirror copies a 2 uA bias into a 2 to 4 pF sensor
or an on-chip 2 pF cap_cmim reference, and a comparator flags the moment the ramp reaches a 0.3 V
threshold. A counter on the 250 MHz clock takes whole periods, and an eight-stage delay line
sampled by TSPC flip-flops resolves the last period in steps of T/8 (500 ps). Once it has locked,
a delay-locked loop holds the eight stages to one clock period at every corner, so the step stays
at T/8 within the loop's dither and offset. The ratio of the sensor time to the reference time
carries the capacitance, so the current, the threshold and the comparator offset cancel to first
order. Every ramp starts with the release of the discharge switch alone, so that its charge
injection is common to both ramps. tdc_core, the delay line with its flip-flops and loop, is drawn
in KLayout from the kit's device cells and signed off extracted.

```
 ibias 2 uA --> charge_source --ramp--> input_mux --ramp--> comparator --cmp--+--> control (stop sync, capture)
               (ib_cmp, ib_dly)          |   |   |          ^ vth 0.3 V       |
                                        sen ref dis                           v stop
 clk 250 MHz ----------------------------------------------> tdc_core: clock buffer, 8 starved stages and dummies,
                                                              delay_bias (locked loop, trim[2:0]), 8 TSPC, stop tree --tap_q[7:0]--> control
 control: sequencer, prescaler and gated count, synchronisers, capture, encoder --> dis, sel_ref, sel_sen, line_en; t_ref, t_sen, done, err
```

A conversion is valid only after power-up has settled. The gate filter of the charge source's
output device (2 Mohm rhigh and 1 pF cap_cmim to vdd, a 2 us time constant) starts at the supply,
so the output current rises slowly and needs many time constants to settle, and the delay-locked
loop must have locked. A conversion started before both gives a wrong ratio, because the current
changes between its two ramps. After a 10 ns supply ramp, with 2 uA into ibias through 20 Mohm and
1 pF, the output current came within 0.1% of its final value 17 us (ff_cold), 21 us (tt), 23 us
(ss_hot) and 33 us (ss_cold) after the ramp. These figures come from a scratch transient of the
charge source's schematic, with out held at 0 V as the discharge switch holds it and its bias
outputs into PMOS diodes as the comparator and the delay bias take them.

## Results

tdc_core is simulated from its extracted layout in every bench that holds it, with the other blocks
as schematics. Every figure below comes from the clean-clone `.ci/run` of commit 3c52607, started on
2026-12-27 at 09:13. It took 51 minutes (3049 s) and 357 CPU-minutes on 8 cores, and ended with
SIGNOFF OPEN for period_cap (13 of 19 rows met, the six failures all listed in signoff/pending, both
faults caught) and SIGNOFF OPEN for tdc_core (DRC, LVS, the lsb row and the layout fault pass, the
start-up rows are open). Rows that are missed or not built stand in signoff/pending with their
reasons. The power figure is analog 390.5 uW, control 130.8 uW and the clock pin 7.1 uW. The noise
and model_agreement figures come from the model, built from block runs at each corner, and
model_agreement compares it with the whole circuit.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| whole_typical | 2 LSB | 0.47 | | | |
| whole_corners | 2 LSB | 0.47 | 0.57 | 0.27 | 0.33 |
| whole_mismatch, 8 samples | 2 LSB | 0.08 to 0.57 | | | |
| inl (and inl_stretch, 0.1%, printed only) | 0.2% of span | 0.033 | 0.043 | 0.033 | 0.028 |
| supply | 0.1% of span | 0.002 | 0.037 | 0.064 | 0.027 |
| conversion_time, 4.0 pF | 1200 ns | | 1060 | 1052 | |
| power | 300 uW | **528.3, missed** | | | |
| lsb | 425 to 575 ps | 480.0 | 474.3 | 468.6 | 480.0 |
| dnl | 0.5 LSB | 0.25 | 0.35 | 0.37 | 0.28 |
| dnl_mismatch, 8 samples | 0.5 LSB | 0.25 to 0.45 | | | |
| noise at 125 C, model (noise_stretch, 3 fF, printed only) | 4 fF rms | 3.56 | 3.44 | 3.44 | 3.88 |
| model_agreement, model against the whole circuit | 7 fF | 4.12 | 0.56 | 0.65 | 0.24 |
| logic_bench | 0 | not built | | | |
| logic_reset | 0 | 0 (Icarus) | | | |
| flow_setup, flow_hold, flow_routing | 0 ns, 0 ns, 0 | not built | | | |
| tspc_setup_skew (own row, schematic of tspc_ff) | 30 ps | 1.6 | 7.4 | 24.7 | 8.9 |
| comparator_noise at 125 C (own row) | 80 uV rms | **94.6** | **95.1** | **95.1** | **95.3** |
| tdc_core: DRC, LVS, layout fault | clean, match, caught | pass | | | |
| tdc_core: lsb | 425 to 575 ps | 480.0 | 474.3 | 468.6 | 480.0 |
| tdc_core: dll_fast_lock (own row) | 200 cycles | **no figure, swings 115 ps** | 38 | 143 | **no figure, swings 238 ps** |
| tdc_core: dll_fast_dither (own row) | 5 ps | **no figure** | 3.96 | 4.92 | **no figure** |
| tdc_core: dll_fast_phase_error (own row) | 40 ps | **no figure** | **74.9** | **59.1** | **no figure** |
| tdc_core: dll_slow_lock (own row) | 200 cycles | **no figure, swings 120 ps** | 168 | **no figure, 4.206 ns after 1 us** | **no figure, swings 239 ps** |
| tdc_core: dll_slow_dither (own row) | 5 ps | **no figure** | **5.24** | **no figure** | **no figure** |
| tdc_core: dll_slow_phase_error (own row) | 40 ps | **no figure** | **126.1** | **no figure** | **no figure** |

The start-up rows of tdc_core (dll_fast_* and dll_slow_*) come from decks that feed its ib from an
ideal 2 uA source through 20 Mohm and 1 pF, so they show the loop's own start-up. In
period_cap_analog, ib comes from the charge source's ib_dly, which settles with the charge source.
Fed that way after a 10 ns supply ramp, with the loop capacitor at 0 V, the loop at ss_hot reached
lock only after 252 cycles and misses the 200-cycle lock row after power-up (phase error 75.5 ps,
dither 6.7 ps; scratch run of the fast-end deck with the charge source added, extracted core, trim
code 6).

The whole, tdc and power benches start the loop capacitor near its lock value and check, before
they measure, that the line has settled: its eight stages either stay within 150 ps of their mean or
swing about it. A run whose loop has not settled is voided, not measured. The whole bench lets the
loop run 125 cycles before the conversion begins, since a mismatch sample can lock over 300 ps from
the corner's start value.

The noise rows run at 125 C at each corner's process and supply, so the ss_cold column repeats
ss_hot. The noise figure is the spread of 20,000 seeded conversions of a 4.0 pF sensor. At ff,
1.32 V and 125 C, the worst, it leaves 0.12 fF (3%) of the limit, and its terms are quantization
2.71 fF, comparator 2.00 fF, mirror 1.66 fF and kT/C 0.95 fF. The comparator's own row misses its
80 uV budget, which the noise row still absorbs. With the comparator's input pair at its first-cut
width (the model fault), the noise row reads 4.10 fF at tt, 3.995 fF at ss and 4.39 fF at ff and
fails at tt and ff. The agreement bench's crossing times agree with the whole circuit's within
0.15 ns and its comparator edges within 0.21 ns, and the model's dense INL over 2 to 4 pF is 0.021
to 0.027% of span. model_agreement compares the model's unquantized ratio with the circuit's codes,
so one code step of t_ref moves it by about 4 fF. At tt the reference stop comes 0.4 LSB above the
centre of code 632, which t_ref reads, and the row reads 4.12 fF, where 633 would give about 0.5 fF.

The stop path from the cmp pin to the tap flip-flops' clocks is 0.304 and 0.299 ns at tt for the
reference and the sensor ramp, 0.443 and 0.447 ns at ss_hot, 0.450 and 0.449 ns at ss_cold and
0.200 and 0.210 ns at ff_cold (whole bench, CI). It is common to both ramps within 11 ps at 2.0 pF,
so it cancels in the ratio but for a term of d (1 - ratio) / t_ref, where d is the delay: at tt
(ratio 1.150, t_ref 317 ns) that is 1.4e-4 of the ratio, about 0.3 fF at 2.35 pF of reference node.

The tdc bench also prints each stage's delay for a rising and a falling input. A stage whose input
rises takes 521 to 544 ps at tt and a falling input 435 to 455 ps, and 532 to 572 against 415 to
436 ps at ff_cold, while at ss_hot and ss_cold the two edges lie within 20 ps of each other (475 to
499 ps). The tap bins still alternate at the slow corners (320 to 360 ps against 600 to 640 ps at
ss_cold), so there the flip-flops' decision, not the stages, sets the alternation. The bench runs at
a 20 ps maximum step, which read every bin within one 40 ps phase step of the 10 ps step it replaced
(doc/design_review.rst, "Bench changes and their figures").

## Model

The Python package under model/ is the conversion written as its equations. Each ramp crosses the
threshold at (C + C_node) x V_th / I after the clock edge that releases it, the comparator fires
d0 + k / sqrt(S) + V_os / S later on a ramp of slope S, and the stop reaches the flip-flops after the
stop path less the clock's delay into the line. The counter and the fine converter quantize that
time into the measured code bins, the digital time is read at the bin centre, and the ratio is
t_sen / t_ref. Noise enters as jitter on each ramp: the comparator's input noise over the slope,
the mirror's output current noise over the ramp's own window (correlated between the two ramps by
their spacing, so that slow noise cancels in the ratio), and kT/C at the release. The model's
decoders and fits have their own tests in model/tests, which `make test` runs.

The model takes its parameters from block runs that its two benches make at the corner they judge,
through the netlists that signoff supplies:

| Run | Deck | Gives |
|---|---|---|
| ramp path at 1.0, 3.0 and 4.0 pF and the reference | benches/model_ramps.sp | current, node capacitances, reference capacitance, comparator delay against slope |
| stop path of tdc_core | benches/stop_path.sp | stop tree delay less the clock's delay into the line |
| comparator at its balance point | benches/comparator_noise.sp | input noise (.noise) |
| charge source at 0.15 V | benches/mirror_noise.sp | output current noise spectrum (.noise) |
| fine converter, 55 stops 80 ps apart | benches/tdc.sp | code bin widths, from a checked lock |

The noise bench (benches/noise.py) simulates 20,000 conversions of a 4.0 pF sensor at 125 C with a
fixed seed and prints their spread as noise.noise_ff, with each term apart. ngspice has no periodic
noise analysis, so this is an estimate from .noise. The agreement bench (benches/agreement.py)
runs the whole circuit at 2.0 pF from the whole bench's near-lock start, prints the model's and the
circuit's crossing and comparator times side by side, and reads the difference of the model's
unquantized ratio and the circuit's code ratio as capacitance (agreement.model_error_ff). The
figures named model_, the jitter terms and the fF figures come from the model, those named circuit_
from the whole circuit, and the rest (lock, code widths, comparator noise) from the block runs.

## Sign-off

The project is signed off by `signoff`, a tool it needs on the machine (with ngspice 45, Icarus
Verilog 13, Yosys with read_slang and the IHP SG13G2 PDK under PDK_ROOT). `signoff run
signoff/period_cap.toml` simulates every bench at the corners of the specification and holds each
figure to its limit, with tdc_core simulated from its extracted layout. `signoff run
signoff/tdc_core.toml` checks the drawn core alone: the kit's DRC, LVS, the lsb row on the extracted
netlist, and the start-up of its delay-locked loop from either end of its range. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is the one list of what is not met or not built.

## Commands

On a fresh machine, from the project's root:

    make conversion    # one conversion at typical: prints t_ref, t_sen, their ratio and the crossing times
    make test          # the project's tests (Icarus benches, measurement scripts, netlister, model)

`make test` installs requirements.txt into a venv under build/venv on its first run. Both were run
on fresh clones of commit 3c52607 with an empty HOME: `make test` passed 372 tests (in the CI run),
and `make conversion` printed t_ref = 632, t_sen = 728, ratio = 1.15190 and crossing times of
310.830 and 358.383 ns (time_error_lsb 0.474), with tdc_core extracted. It took 10 minutes (573 s)
on an otherwise idle machine, the set-up (venv, layout) included. A third of the simulated time is
the 125 cycles that the loop runs before the conversion.

`.ci/run` installs what it uses, builds from source, runs `make test`, runs `signoff run` on each
configuration in signoff/ (tdc_core beside period_cap, period_cap with 24 runs at once so that its
power run starts at the beginning), prints the CPU minutes of every bench's runs and signoff/pending, and ends with
the CPU time of the whole run. `make layout` draws tdc_core into build/layout/tdc_core.gds, and `make
rules` measures the two kit rules that the project checks itself on it (LU.b and the space beside
wide metal); `make test` runs both. `make trim` repeats the trim search at tt and 27 C and writes
benches/trim.inc. `make review-r1`, `review-r4` and `review-r5` are the review runs that stay outside
CI, and `make tdc-fine` repeats the tdc bench at tt at a 5 ps step against its 20 ps one. The lock
start values in benches/lock_start.inc hold for the four corners of the specification; a run at
another supply or temperature, such as `make review-r1`, starts from the nearest corner's value and
its lock check voids it if the loop has not settled.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file, hand-written SPICE |
| benches/ | ngspice decks and the bench scripts |
| rtl/ | the conversion control in SystemVerilog, one module a file |
| model/ | the Python model of the conversion and its tests |
| flow/ | synthesis on sg13g2_stdcell and the gate-netlist writer |
| tests/ | pytest tests, Icarus benches (tests/rtl), inputs written here (tests/cases), planted faults (tests/faults) |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
