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

Every figure in this table comes from the schematic, with its estimated wire loads, taken
before stage 1 was drawn. "CI" is the whole `signoff run signoff/timeamp.toml` in a clean
clone, run by `make test`; the mismatch rows take 30 fixed-seed samples at tt. Stage 1 is now
drawn and every chain bench simulates its extracted netlist, which lowers the gain: 63.7 at tt,
75.4 at ss_hot and 35.8 at the slow, cold crossing (sweep bench, outside CI). The drawn stage
and its figures are in the datasheet (Stage 1 layout).
Every figure comes from the schematic (no block is drawn yet). "CI" is the whole
`signoff run signoff/timeamp.toml` in a clean clone, run by `make test`; the mismatch rows take
30 fixed-seed samples at tt. "signoff sim" is one bench run on its own after that CI run, on the
circuits of this tree.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| total gain over ±5 ps | 50 to 200 | 96.8 (99.1 at tt, 113.6 at ss_hot) | ff_cold | CI, sweep | met |
| deviation from the best-fit line | ≤ 5 % | 1.78 % | ff_cold | CI, sweep | met |
| input-referred offset after trim | ≤ 3 ps | 3.93 ps | tt, sample 11 of 30 | CI, mismatch | missed, pending |
| RMS offset after over before trim | ≤ 0.9 (mean margin ≥ 0) | margin 10176 ps² | tt, 30 samples | CI, mismatch | met |
| polarity test matches β sign | ≥ 95 % (margin ≥ 0) | −0.062 (77 of 83) | tt, 30 samples | CI, mismatch | missed, pending |
| added jitter, .noise estimate | ≤ 1.5 ps | no value at ff_cold; 0.088 ps at ss_hot, 0.052 ps at tt | ss_hot | CI, noise | pending, ff_cold run void |
| power at 100 MHz | ≤ 1 mW | 0.665 mW | tt | CI, power | met |
| gain after the sequencer's trim (d_cosim) | 50 to 200 | 82.4 (87.5 at tt, 102.3 at ss_hot) | ff_cold | signoff sim, trim | met |
| trim at every corner: eligible stages misread, twist lines off the rule (project row) | 0 | 0 | samples 1 to 3 at each corner | signoff sim, trim | met |
| runts at the stage-1 input, test mode at eight phases (project row) | 0 | 2 | ss_hot | signoff sim, runt | missed, pending |
| model gain against transistors | ≤ 5 % | none | | | pending, model bench not built |
| sequencer bench around the model, failures | 0 | 0 | | CI, logic (Icarus) | met |
| sequencer outputs unknown after reset | 0 | 0 | | CI, logic (Icarus) | met |
| routed sequencer setup and hold slack | ≥ 0 | 1.374 ns, 0.123 ns | slow and fast, 5 % derate | CI, flow | met |
| routed sequencer violations | 0 | 0 | | CI, flow | met |
| gain at ss, 1.7 V, −20 °C (project row) | 50 to 200 | 51.5 | | CI, sweep | met |
| gain at ff, 1.7 V, 100 °C (project row) | 50 to 200 | 99.7 | | CI, sweep | met |
| offset before trim (stretch) | ≤ 3 ps | 5.09 ps | tt, 30 samples | CI, mismatch | missed |
| arbiter offset σ at each stage output (stretch, the plan's budget) | ≤ 0.3 ps | 18.2 ps (1.20, 1.60, 12.4 and 18.2 ps for stages 1 to 4) | stage 4, tt, 30 samples | signoff sim, arbiter | missed |
| jitter at tt (stretch) | ≤ 0.7 ps | 0.052 ps | tt | CI, noise | met |
| deviation over ±10 ps (stretch) | ≤ 5 % | 9.13 % | ff_cold | CI, sweep_wide | missed |

The last line of `signoff run` is SIGNOFF OPEN while the rows above marked pending stand in
signoff/pending, together with the parts not built yet (the model bench, two planted circuit
faults, and the benches listed there). The stage-1 gain and the gain at the slow, cold crossing
with the stage extracted stand there too.

CPU time on one thread (from this machine): the sweep 2.5 min and the noise bench about 3 min
on the schematic. A whole CI run took 23 min of wall time and 141 CPU-min on 8 cores, before
the benches in the table below changed. The extracted stage 1 makes the chain benches slower:
the sweep's three runs at tt took 794 CPU-s against 555 CPU-s on the schematic, timed back to
back on this machine, and the noise bench 216 CPU-s. The stage-1 configuration
(`signoff run signoff/ta_stage1.toml`) takes DRC, LVS, three stage-bench runs of about 25 CPU-s
and its layout fault.

| Bench | CPU-min a run | Runs in CI |
|---|---|---|
| mismatch | 1.9 (4.3 while it held the arbiter staircases) | 30 |
| arbiter | 0.45 | 30 |
| trim | 2.3 | 21: 3 for the gain rows, 9 for the trim row, 9 for its fault |
| runt | 1.3 to 1.4 | 3 |

The mismatch and arbiter figures are from `signoff sim` at tt with stage 1 extracted (samples 1
to 3 of the mismatch bench before and after the staircases left it, 30 samples of the arbiter
bench). A whole run with these benches has not been timed.

## Use

From a fresh clone:

    make typical      # the chain's gain, fit error and power at tt, on transistors
    make test         # builds the co-simulation library and stage 1, runs every test and the sign-off

`make corners` repeats the sweep and power benches at every corner, `make mismatch SEED=7`
runs 30 samples of the mismatch and arbiter benches, and `make trim` runs the production trim
by the sequencer on the transistor chain at tt. `make layout` draws stage 1 in Magic
(build/layout/ta_stage1.gds), and `make layout-picture` redraws doc/ta_stage1.png from it with
KLayout.

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice,
Icarus Verilog, Verilator, Yosys and Magic (KLayout's Python module for the picture).
`signoff run signoff/timeamp.toml` runs every bench at the corners of the specification and
holds each figure to its row, and `signoff run signoff/ta_stage1.toml` judges the drawn stage 1
on its own (DRC, LVS, extraction and its stage gain). `make test` runs both. The last line of
each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which `make test` prints before the run.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits |
| layout/ | the Magic script that draws stage 1, its picture script and the extracted-capacitance report |
| rtl/ | the sequencer and its d_cosim wrapper |
| bench/ | ngspice testbenches, one deck a bench |
| tameas/ | measurement code that turns the benches' waveforms into figures |
| tb/ | Icarus testbenches of the sequencer |
| tests/ | unit tests of the measurement code, cases, the co-simulation deck and planted faults |
| signoff/ | the sign-off configurations, the specification's limits and the pending list |
| doc/ | datasheet, design review and design notes |
