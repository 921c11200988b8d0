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

Stage 1 is drawn, and every chain bench simulates its extracted netlist. Stages 2 to 4 and the
edge buffers are schematics with estimated wire loads. "CI" is the whole
`signoff run signoff/timeamp.toml` in a clean clone of this tree, run by `make test`. The
mismatch rows take 30 fixed-seed samples at tt.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| total gain over ±5 ps | 50 to 200 | 150.7 (118.8 at tt, 101.0 at ff_cold) | ss_hot | CI, sweep | met |
| deviation from the best-fit line | ≤ 5 % | 1.20 % | ff_cold | CI, sweep | met |
| input-referred offset after trim | ≤ 3 ps | 2.58 ps | tt, sample 7 of 30 | CI, mismatch | met |
| RMS offset after over before trim | ≤ 0.9 (mean margin ≥ 0) | margin 25586 ps² | tt, 30 samples | CI, mismatch | met |
| polarity test matches β sign | ≥ 95 % (margin ≥ 0) | 0.012 (83 of 87) | tt, 30 samples | CI, mismatch | met |
| added jitter, .noise estimate | ≤ 1.5 ps | 0.111 ps (0.063 at tt, 0.041 at ff_cold) | ss_hot | CI, noise | met |
| power at 100 MHz | ≤ 1 mW | 0.951 mW | tt | CI, power | met |
| gain after the sequencer's trim (d_cosim) | 50 to 200 | 168.7 (130.3 at tt, 105.4 at ff_cold) | ss_hot | CI, trim | met |
| trim at every corner: eligible stages misread, twist lines off the rule (project row) | 0 | 0 | samples 1 to 3 at each corner | CI, trim | met |
| runts at the stage-1 input, test mode at eight phases (project row) | 0 | 0 | every corner | CI, runt | met |
| gain at ss, 1.7 V, −20 °C (project row) | 50 to 200 | 64.6 | | CI, sweep | met |
| gain at ff, 1.7 V, 100 °C (project row) | 50 to 200 | 164.2 | | CI, sweep | met |
| stage-1 gain α1, drawn stage (stage-1 configuration) | 2.8 to 3.55 | 3.040 (3.107 at tt, 3.217 at ss_hot) | ff_cold | CI, stage1 | met |
| model gain against transistors, six blocks from their own benches | ≤ 5 % | 1.20 % (1.02 at ss_hot, 0.99 at ff_cold) | tt | CI, model | met |
| sequencer bench around the model, failures | 0 | 0 | | CI, logic (Icarus) | met |
| sequencer outputs unknown after reset | 0 | 0 | | CI, logic (Icarus) | met |
| routed sequencer setup and hold slack | ≥ 0 | 1.374 ns, 0.123 ns | slow and fast, 5 % derate | CI, flow | met |
| routed sequencer violations | 0 | 0 | | CI, flow | met |
| offset before trim (stretch) | ≤ 3 ps | 3.90 ps | tt, sample 15 | CI, mismatch | missed |
| arbiter offset σ at each stage output (stretch, the plan's budget) | ≤ 0.3 ps | 3.22 ps (1.14, 2.36, 3.22 and 2.93 ps for stages 1 to 4) | stage 3, tt, 30 samples | CI, arbiter | missed |
| jitter at tt (stretch) | ≤ 0.7 ps | 0.063 ps | tt | CI, noise | met |
| deviation over ±10 ps (stretch) | ≤ 5 % | 5.99 % | ff_cold | CI, sweep_wide | missed |

Every row of `signoff run signoff/timeamp.toml` is met, its three planted faults (arbiter4_swapped,
stage3_delay_lengths and vote_early) are caught, and the stage-1 configuration ends with SIGNOFF
PASS. signoff/pending holds no row of a sign-off run. It lists what is not met outside the rows:
the 100 MHz rate at the slow corners, the gain at 100 MHz, which is lower than the 40 MHz gain of
the sweep (73.5 against 118.8 at tt, power bench in CI), the model at the slow, cold crossing, the CI
time, and the macro's side of the periodic re-twist mode, which goes beyond the specification.
The sequencer's part of that mode, its bench (make -s retwist-bench), its row retwist_safety and
its planted fault retwist_apply_early came after the CI run above.

CPU time of each run, in minutes of one thread, from the file times of the last clean-clone CI
run, in which every run shared the machine with seven others (identical runs took about half as
long in earlier CI runs and alone):

| Bench | Minutes a run | Runs in CI |
|---|---|---|
| sweep | 5.8 | 5 (three corners, two crossing rows), and 3 for the fault stage3_delay_lengths |
| sweep_wide | 5.0 | 3 |
| power | 5.7 | 1 |
| mismatch | 2.5 | 30 |
| arbiter | 0.5 | 30 |
| trim | 4.1 | 21 (3 for the gain rows, 9 for the trim row, 9 for its fault arbiter4_swapped) |
| runt | 2.2 | 3 |
| noise | 4.8 (6.5 at ff_cold) | 3 |
| model: six block benches and the chain reference | 7.7 | 3 |
| logic (Icarus) and its fault vote_early | under 0.5 | 1 each |
| flow (OpenROAD) | 2.0 | 1 |
| stage1 (stage-1 configuration) with DRC, LVS, extraction and the fault latch_feedback | about 3 | 3 stage runs |

The last clean-clone `.ci/run`, with an empty HOME, exited 0 in 49.1 min of wall time (261
CPU-min) on 8 cores, and the one before it, whose stage-3 fault lost an edge (see the design
notes), took 49.1 min (270 CPU-min). That is far above the 30 min that CI aims at, and it is
listed in signoff/pending. The rows of `signoff run signoff/timeamp.toml` took 29.7 min and its
faults 17.9 min after them, because signoff runs a fault's samples one corner at a time. Two
earlier clean-clone runs of a tree without the model bench and the stage-3 fault took 33.9 and
33.0 min (212 and 209 CPU-min), when identical runs took about half as long as now.

## Use

From a fresh clone:

    make typical      # the chain's gain, fit error and power at tt, on transistors
    make test         # builds the co-simulation library and stage 1, runs every test and the sign-off

`make corners` repeats the sweep and power benches at every corner, `make mismatch SEED=7`
runs 30 samples of the mismatch and arbiter benches, `make mismatch-corners` runs four samples
of the mismatch bench at ss_hot and ff_cold, `make mtbf` characterises the synchroniser flops,
and `make trim` runs the production trim
by the sequencer on the transistor chain at tt. `make period` runs the power bench over periods
of 4 to 10 ns at every corner, `make crossings` runs the sweep, power, trim and model benches at
the crossings of the supply and temperature ranges and at passive corners opposite to the
transistors, `make schematic` runs the sweep, power and noise benches with every block as a
schematic, and `make logic` runs the sequencer's benches and takes it through the flow.
`make layout` draws stage 1 in Magic (build/layout/ta_stage1.gds), and `make layout-picture` redraws doc/ta_stage1.png from it with
KLayout.
`make plots` redraws doc/transfer.png and doc/offsets.png and rewrites the rule-miss list
doc/rule_misses.rst from the sign-off folder build/signoff/timeamp (another with
`SIGNOFF_OUT=folder`), in a venv of its own with matplotlib.

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice,
Icarus Verilog, Verilator, Yosys and Magic (KLayout's Python module for the picture).
`signoff run signoff/timeamp.toml` runs every bench at the corners of the specification and
holds each figure to its row, and `signoff run signoff/ta_stage1.toml` judges the drawn stage 1
on its own (DRC, LVS, extraction and its stage gain). `make test` runs both. The last line of
each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending, which `make test` prints before the run.

After a deck has run, its bench's post reads the waveforms in the run folder (SIGNOFF_DIR) at
the corner's supply (SIGNOFF_VDD) and prints the figures as `name = value` lines. Every bench
has its own post module, run as `python3 -m tameas.posts.sweep` and so on, and
`python3 -m tameas.posts NAME` runs the same post by bench name. To look into a run that a
post rejects, `python3 -m tameas.posts check FILE [VDD]` lists the rising-edge times of every
pulse in a waveform file and the dT at each boundary of the chain.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits |
| layout/ | the Magic script that draws stage 1, its picture script and the extracted-capacitance report |
| rtl/ | the sequencer and its d_cosim wrapper |
| bench/ | ngspice testbenches, one deck a bench |
| tameas/ | measurement code that turns the benches' waveforms into figures, with the post of each bench in tameas/posts/ |
| tb/ | Icarus testbenches of the sequencer |
| tests/ | unit tests of the measurement code, cases, the co-simulation deck and planted faults |
| signoff/ | the sign-off configurations, the specification's limits and the pending list |
| doc/ | datasheet, design review and design notes |
