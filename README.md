# radtwist-timeamp

radtwist-timeamp is a hard macro for on-chip jitter BIST beside an ADPLL on SKY130. It
amplifies the time difference between two rising edges by about 100 over a ±5 ps input, with
four cascaded Lee–Abidi time-amplifier stages. Each stage input has a transmission-gate
crossbar that can swap the two edge lines (the twist) and a test short that drives both lines
from one edge; each stage output has a balanced SR-latch arbiter. At production test a
SystemVerilog sequencer shorts every stage, reads the sign of each stage's offset from its
arbiter and sets the twists so that the stage offsets alternate in sign.

```
 in_a ─50Ω─┐ ┌──────────┐   ┌──── ta_stage1 ─────┐        ┌──── ta_stage4 ─────┐  ┌───────────┐
           ├─┤ta_edge_in├─a─┤ switch ─ core ──────┼─a─ … ──┤ switch ─ core ──────┼──┤ta_edge_out├─ out_a, out_b
 in_b ─50Ω─┘ └────┬─────┘ b─┤ (twist, short)      ├─b─ … ──┤ (twist, short)      │  └───────────┘
                  │         │ arbiter ─ a_first1  │        │ arbiter ─ a_first4  │
                  │         └─────────┬───────────┘        └─────────┬───────────┘
                  └──── test_mode, test_edge, twist1..4, arb_en ◀── ta_sequencer (sky130_fd_sc_hd)
```

The design, its blocks and its figures are described in the datasheet (doc/datasheet.rst).
Design failures met while building are in doc/design_notes.rst, and the review of the plan is
in doc/design_review.rst.

## Results

RESULTS_TABLE

## Use

From a fresh clone:

    make typical      # the chain's gain, fit error and power at tt, on transistors
    make test         # builds the sequencer's co-simulation library, runs every test and the sign-off

`make corners` repeats the sweep and power benches at every corner, `make mismatch SEED=7`
runs 30 mismatch samples, and `make trim` runs the production trim by the sequencer on the
transistor chain at tt.

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice,
Icarus Verilog, Verilator and Yosys. `signoff run signoff/timeamp.toml` runs every bench at
the corners of the specification and holds each figure to its row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which `make test` prints before the run.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits |
| rtl/ | the sequencer and its d_cosim wrapper |
| bench/ | ngspice testbenches, one deck a bench |
| tameas/ | measurement code that turns the benches' waveforms into figures |
| tb/ | Icarus testbenches of the sequencer |
| tests/ | unit tests of the measurement code, cases, the co-simulation deck and planted faults |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | datasheet, design review and design notes |
