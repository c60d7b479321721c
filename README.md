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

tdc_core is now simulated from its extracted layout in every bench that holds it. A clean-clone
`.ci/run` of commit 2e9adc4 was started on 2026-12-25 and stopped before it finished: its tdc runs
ran past signoff's 30-minute limit on a machine shared with other runs, and its whole runs started
the loop from the operating point, because the loop capacitor's schematic name does not exist in
the extracted netlist. Both were then corrected (the tdc bench may take 60 minutes, and every bench
names the capacitor as in the extracted netlist). The figures below name their run: "CI" is that
clean-clone run, "scratch" a single `signoff sim` run of the final benches on the extracted core,
and "schematic" a run with the schematic of tdc_core. Rows that are missed or not built stand in
signoff/pending with their reasons.

| Row | Limit | Figure | Run |
|---|---|---|---|
| whole_typical | 2 LSB | 0.60 LSB (tt, 2.0 pF), loop started from the operating point; 0.61 LSB with the loop started at the fast end (codes 621 and 716, ratio 1.153) | CI; `make conversion` on a fresh clone of 3934cd8 |
| whole_corners | 2 LSB | 0.33 (ss_hot), 1.13 (ss_cold), **2.22 (ff_cold)** with the loop started from the operating point; 0.76 (ff_cold) with the loop started at the fast end as now | CI; scratch |
| whole_mismatch (8 samples) | 2 LSB | 0.49 to 1.73 in samples 1 to 5, **3.08 in sample 8**, 6 and 7 not finished, all with the loop started from the operating point; not rerun | CI |
| conversion_time (4.0 pF) | 1200 ns | 1040 ns (ss_cold), 1044 ns (ss_hot) | CI |
| inl | 0.2% of span | 0.025 to 0.034% over the four corners | CI |
| supply | 0.1% of span | 0.0042 (tt) to 0.041% (ss_cold) | CI |
| power | 300 uW | **339.3 uW (analog 207.9, control 131.5), tt, missed** | CI |
| lsb | 425 to 575 ps | 497 (tt), 491 (ss_cold) on the schematic; 518.5 to 522 ps at tt extracted, with the loop at the fast end; **not locked at ss_cold and ss_hot extracted (6.9 and 6.5 ns for eight stages), missed** | schematic; trim search; scratch |
| dnl | 0.5 LSB | 0.126 (tt), 0.221 (ss_cold) on the schematic; **no figure at the slow corners extracted, missed** | schematic |
| dnl_mismatch (8 samples) | 0.5 LSB | not measured in this change | |
| tspc_setup_skew (own row) | 30 ps | 11.8 (tt), 17.0 (ss_hot), 14.8 (ss_cold), 3.3 (ff_cold) | CI, schematic of tspc_ff |
| dll_lock, dll_dither, dll_phase_error (own rows) | 200 cycles, 5 ps, 40 ps | schematic from the fast end: lock in 65 to 110 cycles, dither 8.1 ps (tt) and 12.1 ps (ff_cold), error -0.7 ps (tt) and +53 ps (ss_cold); **extracted: at the fast end of its range at tt (4.15 ns for eight stages) and no lock at ss_cold and ss_hot (6.9 and 6.5 ns)** | schematic; scratch |
| tdc_core DRC and LVS | clean, match | pass | `signoff run signoff/tdc_core.toml` in the working tree |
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
