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

Figures of the first cut, all on the schematic: no layout is drawn or extracted yet, and the Python
model is not built. Unless the last column says otherwise, each comes from the `.ci/run` of commit
5fd5fb7 on a clean clone (2026-12-25, 35 minutes in all on 8 cores, ending SIGNOFF OPEN), whose
`signoff run` leaves the full table in build/signoff/period_cap/spec/table.md. Rows marked as
missed or not built stand in signoff/pending with their reasons.

| Row | Limit | Figure | Run |
|---|---|---|---|
| whole_typical | 2 LSB | 0.49 LSB (tt, 2.0 pF) | CI |
| whole_corners | 2 LSB | 0.71 (ss_hot), 0.75 (ff_cold), **5.40 (ss_cold), missed** | CI |
| whole_mismatch (8 samples) | 2 LSB | 0.34 to 1.20 LSB | CI |
| whole at 1.08 / 1.32 V | 2 LSB | 0.17 / 0.68 LSB (tt) | `make review-r1`, an earlier run |
| conversion_time (4.0 pF) | 1200 ns | 1016 ns (ss_hot), 1008 ns (ss_cold) | CI |
| inl | 0.2% of span | 0.025 to 0.034% over the four corners | CI |
| supply | 0.1% of span | 0.0042 (tt) to 0.041% (ss_cold) | CI |
| power | 300 uW | 210.8 uW (control 130.4, analog 80.4), tt | CI |
| lsb | 425 to 575 ps | 480 (tt), 565.7 (ss_hot), 440 (ff_cold); **line lost at ss_cold, missed** | CI |
| dnl | 0.5 LSB | 0.083 (tt), 0.293 (ss_hot), 0.091 (ff_cold); **no figure at ss_cold, missed** | CI |
| dnl_mismatch (8 samples) | 0.5 LSB | 0.08 to 0.48, **0.56 in sample 7, missed** | CI |
| logic_reset | 0 | 0 | CI, Icarus |
| noise, model_agreement, logic_bench, flow rows | | not built | signoff/pending |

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

`make test` installs requirements.txt into a venv under build/venv on its first run.

`.ci/run` installs what it uses, builds from source, runs `make test`, runs `signoff run` on each
configuration in signoff/ and prints signoff/pending. `make layout` draws tdc_core into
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
