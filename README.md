# PERIOD-CAP

PERIOD-CAP is a time-domain capacitance-to-digital front end on IHP SG13G2 (sg13_lv devices,
1.08 to 1.32 V, -40 to 125 C). A cascoded PMOS mirror copies a 2 uA bias into a 2 to 4 pF sensor
or an on-chip 2 pF cap_cmim reference, and a comparator flags the moment the ramp reaches a 0.3 V
threshold. A counter on the 250 MHz clock takes whole periods, and an eight-stage current-starved
delay line sampled by TSPC flip-flops resolves the last period in steps of about 500 ps. The ratio
of the sensor time to the reference time carries the capacitance, so the current, the threshold and
the comparator offset cancel to first order. Every ramp starts with the release of the discharge
switch alone, so that its charge injection is common to both ramps.

```
 ibias 2 uA --> charge_source --ramp--> input_mux --ramp--> comparator --cmp--+--> control (stop sync, capture)
               (ib_cmp, ib_dly)          |   |   |          ^ vth 0.3 V       |
                                        sen ref dis                           v stop
 clk 250 MHz ----------------------------------------------> tdc_core: gated clock buffer, 8 starved stages,
                                                              delay_bias (trim[2:0]), 8 TSPC, stop tree --tap_q[7:0]--> control
 control: sequencer, prescaler and gated count, synchronisers, capture, encoder --> dis, sel_ref, sel_sen, line_en; t_ref, t_sen, done, err
```

## Results

Figures from `signoff sim` runs of the first cut, all on the schematic (no layout is drawn or
extracted yet). The run that made each figure is named in the last column. Rows not listed here
have no bench yet and stand in signoff/pending.

| Row | Limit | Figure | Run |
|---|---|---|---|
| whole_typical | 2 LSB | 0.60 LSB | whole, tt, 2.0 pF, schematic |
| whole at 1.08 / 1.32 V | 2 LSB | 0.17 / 0.68 LSB | whole, tt, `make review-r1`, schematic |
| conversion_time (4.0 pF) | 1200 ns | 984 ns at tt | whole, tt, csense 4 pF, schematic |
| inl | 0.2% of span | 0.025 to 0.034% | ramp, tt, ss_hot, ss_cold, ff_cold, schematic |
| supply | 0.1% of span | 0.004% at tt | supply, tt, schematic |
| lsb | 425 to 575 ps | 485.7 ps (tt), 565.7 ps (ss_hot), 434.3 ps (ff_cold) | tdc, tt trim (code 4), schematic |
| dnl | 0.5 LSB | 0.153 (tt), 0.293 (ss_hot), 0.171 (ff_cold) | tdc, schematic |
| power | 300 uW | 200.0 uW (control 129.9, analog 70.1) | power, tt, gate netlist on transistors, schematic |
| logic_reset | 0 | 0 | logic, Icarus |

The supply figure at the other corners and the inl figures were taken before the discharge dummy
was resized (0.051 to 0.082% of span for supply then). The CI run of `signoff run` gives every row
at every corner, and its table is in build/signoff/period_cap/spec/table.md.

## Sign-off

The project is signed off by `signoff`, a tool it needs on the machine (with ngspice 45, Icarus
Verilog 13, Yosys with read_slang and the IHP SG13G2 PDK under PDK_ROOT). `signoff run
signoff/period_cap.toml` simulates every bench at the corners of the specification and holds each
figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which is the one list of what is not met or
not built.

## Commands

On a fresh machine, from the project's root:

    make conversion    # one conversion at typical: prints t_ref, t_sen and the crossing times
    make test          # the project's tests (Icarus benches, measurement scripts, netlister)

`.ci/run` installs what it uses, builds from source, runs `make test`, runs `signoff run` on each
configuration in signoff/ and prints signoff/pending. `make trim` repeats the trim search at tt and
27 C and writes benches/trim.inc. `make review-r1`, `review-r4`, `review-r5` and `tdc-fine` are the
review runs that stay outside CI.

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
