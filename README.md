# PERIOD-CAP

PERIOD-CAP is a time-domain capacitance-to-digital front end on IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, -40 to 125 C). A cascoded PMOS mirror copies a 2 uA bias into a 2 to 4 pF sensor
or an on-chip 2 pF cap_cmim reference, and a comparator flags the moment the ramp reaches a 0.3 V
threshold. A counter on the 250 MHz clock takes whole periods, and an eight-stage delay line
sampled by TSPC flip-flops resolves the last period in steps of T/8 (500 ps). A delay-locked loop
holds the eight stages to one clock period at every corner, so the step stays at T/8 within the
loop's dither and offset. The ratio of the sensor time to the reference time carries the
capacitance, so the current, the threshold and the comparator offset cancel to first order. Every
ramp starts with the release of the discharge switch alone, so that its charge injection is common
to both ramps. tdc_core, the delay line with its flip-flops and loop, is drawn in KLayout from the
kit's device cells and signed off extracted.

```
 ibias 2 uA --> charge_source --ramp--> input_mux --ramp--> comparator --cmp--+--> control (stop sync, capture)
               (ib_cmp, ib_dly)          |   |   |          ^ vth 0.3 V       |
                                        sen ref dis                           v stop
 clk 250 MHz ----------------------------------------------> tdc_core: clock buffer, 8 starved stages and dummies,
                                                              delay_bias (locked loop, trim[2:0]), 8 TSPC, stop tree --tap_q[7:0]--> control
 control: sequencer, prescaler and gated count, synchronisers, capture, encoder --> dis, sel_ref, sel_sen, line_en; t_ref, t_sen, done, err
```

## Results

tdc_core is simulated from its extracted layout in every bench that holds it. The figures marked
"CI" come from a clean-clone `.ci/run` of commit 08da073, started on 2026-12-26 at 02:35: it took
109 minutes and 692 CPU-minutes on 8 cores shared with scratch runs for part of the time, and
ended with SIGNOFF OPEN for period_cap (11 of 21 rows met, every failure listed in signoff/pending)
and SIGNOFF PASS for tdc_core. "Scratch" is a single `signoff sim` run of the same netlists,
"schematic" a run with the schematic of the named cell. Rows that are missed or not built stand in
signoff/pending with their reasons.

| Row | Limit | Figure | Run |
|---|---|---|---|
| whole_typical | 2 LSB | 0.55 LSB (tt, 2.0 pF) | CI |
| whole_corners | 2 LSB | 1.00 (ss_cold), 0.64 (ss_hot), 0.76 (ff_cold); 1.00 and 1.25 at 4.0 pF (ss_cold, ss_hot) | CI |
| whole_mismatch (8 samples) | 2 LSB | 0.08 to 0.76 LSB | CI |
| conversion_time (4.0 pF) | 1200 ns | 1040 ns (ss_cold), 1048 ns (ss_hot) | CI |
| lsb | 425 to 575 ps | 468.6 (tt), 474.3 (ss_cold), 480.0 (ss_hot), 474.3 (ff_cold) | CI |
| dnl | 0.5 LSB | 0.28 (tt), 0.35 (ss_cold), 0.33 (ss_hot), 0.43 (ff_cold) | CI |
| dnl_mismatch (8 samples) | 0.5 LSB | 0.28 to 0.33 LSB | CI |
| power | 300 uW | **475.0 uW at tt, missed** | CI |
| tspc_setup_skew (own row) | 30 ps | 1.6 (tt), 24.7 (ss_cold), 7.4 (ss_hot), 8.9 (ff_cold) | CI, schematic of tspc_ff |
| dll_lock, dll_dither, dll_phase_error (own rows) | 200 cycles, 5 ps, 40 ps | ss_hot: lock in 168 cycles, **dither 5.19 ps, error 126.1 ps** (the slow start still approaching); **at tt and ff_cold the loop swings by 113 and 226 ps over eight stages, and at ss_cold the slow start is still 206 ps long after 1 us, so the bench gives no figure there** | CI |
| tdc_core: DRC, LVS, lsb extracted at four corners, layout fault | clean, match, 425 to 575 ps | SIGNOFF PASS | CI, `signoff run signoff/tdc_core.toml` |
| logic_reset | 0 | 0 | earlier CI, Icarus |
| noise, model_agreement, logic_bench, flow rows | | not built | signoff/pending |

At the four crossings of the specification's ranges the extracted tdc bench reads lsb 480.0 to
485.7 ps and dnl 0.25 to 0.42 LSB, and the ramp, supply and tspc_setup benches meet their rows; the
tap flip-flop loses a held 1 after 27 ns at ff, 125 C, 1.08 V, and the start-up bench gives no
figure at three of them (scratch runs; table in doc/design_review.rst).

## Sign-off

The project is signed off by `signoff`, a tool it needs on the machine (with ngspice 45, Icarus
Verilog 13, Yosys with read_slang and the IHP SG13G2 PDK under PDK_ROOT). `signoff run
signoff/period_cap.toml` simulates every bench at the corners of the specification and holds each
figure to its limit, with tdc_core simulated from its extracted layout. `signoff run
signoff/tdc_core.toml` checks the drawn core alone: the kit's DRC, LVS, and the lsb row on the
extracted netlist. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which is the one list of what is not met or
not built.

## Commands

On a fresh machine, from the project's root:

    make conversion    # one conversion at typical: prints t_ref, t_sen, their ratio and the crossing times
    make test          # the project's tests (Icarus benches, measurement scripts, netlister)

`make test` installs requirements.txt into a venv under build/venv on its first run. Both were run
on a fresh clone of commit 08da073 with an empty HOME: `make test` passed 138 tests, and `make
conversion` printed t_ref = 621, t_sen = 716, ratio = 1.15298 and crossing times of 305.400 and
352.590 ns (time_error_lsb 0.548), with tdc_core extracted, in about 25 minutes on one core of a machine that CI loaded.

`.ci/run` installs what it uses, builds from source, runs `make test`, runs `signoff run` on each
configuration in signoff/ (tdc_core on two cores beside period_cap) and prints signoff/pending. `make layout` draws tdc_core into
build/layout/tdc_core.gds, and `make rules` measures the two kit rules that the project checks itself
on it (LU.b and the space beside wide metal); `make test` runs both. `make trim` repeats the trim search at tt and
27 C and writes benches/trim.inc. `make review-r1`, `review-r4` and `review-r5` are the review runs
that stay outside CI, and `make tdc-fine` repeats the tdc bench at tt at a 5 ps step against its
10 ps one.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file, hand-written SPICE |
| benches/ | ngspice decks and the bench scripts |
| rtl/ | the conversion control in SystemVerilog, one module a file |
| flow/ | synthesis on sg13g2_stdcell and the gate-netlist writer |
| tests/ | pytest tests, Icarus benches (tests/rtl), inputs written here (tests/cases) |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
