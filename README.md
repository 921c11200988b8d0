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
| total gain over ±5 ps | 50 to 200 | 151.1 (114.1 at tt, 94.8 at ff_cold) | ss_hot | CI, sweep | met |
| deviation from the best-fit line | ≤ 5 % | 1.12 % | ff_cold | CI, sweep | met |
| input-referred offset after trim | ≤ 3 ps | 2.93 ps | tt, sample 26 of 30 | CI, mismatch | met |
| offset after trim, rms over the 30 samples (project row, so that the row above holds with margin) | ≤ 0.8 ps (0.64 ps² mean square) | 1.34 ps (1.81 ps²) | tt, 30 samples | CI, mismatch | missed |
| RMS offset after over before trim | ≤ 0.9 (mean margin ≥ 0) | margin 7102 ps² | tt, 30 samples | CI, mismatch | met |
| polarity test matches β sign | ≥ 95 % (margin ≥ 0) | 0.137 (82 of 82 eligible stages) | tt, 30 samples | CI, mismatch | met |
| added jitter, .noise estimate | ≤ 1.5 ps | 0.107 ps (0.054 at tt, 0.034 at ff_cold) | ss_hot | CI, noise | met |
| power at 100 MHz | ≤ 1 mW | 0.993 mW, every edge of fourteen | tt | CI, power | met |
| gain after the sequencer's trim (d_cosim) | 50 to 200 | 169.1 (123.1 at tt, 97.9 at ff_cold) | ss_hot | CI, trim | met |
| model gain against transistors, six blocks from their own benches | ≤ 5 % | 0.62 % (0.37 at tt, 0.13 at ff_cold) | ss_hot | CI, model | met |
| trim at every corner: eligible stages misread, twist lines off the rule, stages whose sign is not (−1)^twist (project rows, every corner and tt alone) | 0 | 0 | samples 1 to 3 at each corner | CI, trim | met |
| power bench edges missing or out of order (project row) | 0 | 0 | tt | CI, power | met |
| inputs_low misses (project row) | 0 | 0 | every corner | CI, quiet | met |
| runts at the stage-1 input, test mode at eight phases (project row) | 0 | 0 | every corner | CI, runt | met |
| mean square of each stage's test-mode output difference less β (project rows) | 4.41, 7.84, 16.81, 112.36 ps² | 2.15, 1.23, 11.2, 6.86 ps² | tt, 30 samples | CI, mismatch | met |
| gain at ss, 1.7 V, −20 °C (project row) | 50 to 200 | 62.2 | | CI, sweep | met |
| gain at ff, 1.7 V, 100 °C (project row) | 50 to 200 | 168.7 | | CI, sweep | met |
| stage-1 gain α1, drawn stage (stage-1 configuration) | 2.8 to 3.55 | 3.162 (3.239 at tt, 3.361 at ss_hot) | ff_cold | CI, stage1 | met |
| sequencer bench around the model, failures | 0 | 0 | | CI, logic (Icarus) | met |
| sequencer outputs unknown after reset | 0 | 0 | | CI, logic (Icarus) | met |
| re-twist bench around the model, failures (project row, beyond the specification) | 0 | 0 of 68587 checks | | CI, retwist (Icarus) | met |
| routed sequencer setup and hold slack | ≥ 0 | 0.982 ns, 0.156 ns | slow and fast, 5 % derate | CI, flow | met |
| routed sequencer violations | 0 | 0 | | CI, flow | met |
| offset before trim (stretch) | ≤ 3 ps | 3.58 ps | tt, sample 1 | CI, mismatch | missed |
| arbiter offset σ at each stage output (stretch, the plan's budget) | ≤ 0.3 ps | 1.72 ps (1.14, 1.57, 1.72 and 1.45 ps for stages 1 to 4) | stage 3, tt, 30 samples | CI, arbiter | missed |
| jitter at tt (stretch) | ≤ 0.7 ps | 0.054 ps | tt | CI, noise | met |
| deviation over ±10 ps in 2 ps steps (stretch) | ≤ 5 % | 5.98 % | ff_cold | CI, sweep_wide | missed |

Every row of `signoff run signoff/timeamp.toml` but the project row offset_after_trim_rms is
met and its four planted faults (stage3_delay_lengths, arbiter4_swapped, vote_early and
retwist_apply_early) are caught (clean-clone CI run of commit c477d3c, stage 1 extracted,
stages 2 to 4 schematic; the polarity row read 82 of 82 eligible stages right).
signoff/ta_stage1.toml ends with SIGNOFF PASS. signoff/timeamp.toml ends with SIGNOFF OPEN,
because offset_after_trim_rms, added after that run on the same circuit, is missed: the
offset after trim has a spread at which a run of 30 samples can pass 3 ps by the draw (another
draw, `signoff sim signoff/timeamp.toml mismatch --samples 30 --seed 31 --corner tt` outside CI
on commit 41b6988, gives 3.87 ps at sample 310012 and 1.79 ps² mean square), and three attempts
on stages 2 and 3 left it missed (Design notes, Spread of the offset after trim). The offset after trim figures come from the clean-clone CI run of commit 0c5f0bf,
whose circuit is that of c477d3c. The
datasheet's tables outside this one still name the runs of commit 657371b, the circuit before
the buffered outputs of stages 2 to 4, until they are brought up to date. The sweep, sweep_wide and power benches apply ΔT in
an order that changes sign and size from each pulse to the next. The ta_edge_in inverter that
drives inputs_low was added before this run, and since ngspice draws mismatch device by device,
the 30 samples are not the same draws as in earlier runs. signoff/pending holds that row. It
also lists what is not met outside the rows: the 100 MHz rate at the slow corners,
the gain at 100 MHz (69.2 against 114.1 at tt, with a memory of 1.34 % of full scale between
pulses of equal ΔT after races of opposite sign, power bench in CI), the late release of a
pulse after test mode, the finer runt bench, the parts of the periodic re-twist that are not
built, and the CI time over its aim of 200 CPU-min.

Minutes of each run from the file times of the last clean-clone CI run, in which every run
shared the 8 cores with up to seven others:

| Bench | Minutes a run | Runs in CI |
|---|---|---|
| sweep | 2.3 | 5 (three corners, two crossing rows), and 1 for the fault stage3_delay_lengths |
| sweep_wide | 3.0 | 3 |
| power | 4.4 | 1 |
| mismatch | 0.9 | 30 |
| arbiter | 0.4 | 30 |
| trim | 2.9 | 12 (3 for the gain rows, 9 for the trim rows), and 3 for the fault arbiter4_swapped |
| runt | 1.5 | 3 |
| quiet | 1.1 | 3 |
| noise | 2.5 | 3 |
| model: six block benches and the chain reference | 6.8 | 3 |
| logic and retwist (Icarus) and their faults vote_early and retwist_apply_early | under 0.5 | 1 each |
| flow (OpenROAD) | 4.3 | 1 |
| stage1 (stage-1 configuration) with DRC, LVS, extraction and the fault latch_feedback | about 3 | 3 stage runs |

The last clean-clone `.ci/run` (commit 657371b, with a copy of shared/ beside it and an empty
HOME) exited 0 in 24.3 min of wall time on 8 cores and 147.3 CPU-min (user and system time of
the whole run, from /usr/bin/time). The rows of `signoff run signoff/timeamp.toml` took 17.8 min
and its faults 5.5 min after them. Every transient but the noise bench's runs on ngspice's KLU
solver, and each circuit fault reruns a row of one corner. The commits after that run merge the
synchroniser MTBF bench (``make mtbf``, outside CI, with a unit test) and change documents. A
whole `signoff run signoff/timeamp.toml` of the same commit pinned to two cores
(`taskset -c 0,1`), with nothing else running on those cores, ended SIGNOFF PASS in 78.0 min of
wall time and 148.8 CPU-min, the faults 9.2 min of it.

The table and the paragraph above are of commit 657371b. The clean-clone `.ci/run` of commit
c477d3c (the buffered outputs of stages 2 to 4), with an empty HOME, exited 0 in 35.6 min of wall
time and 217.6 CPU-min on one 8-core host, and in 100.9 min and 665.6 CPU-min on a slower 8-core
host, where a sweep run at tt took 7.4 CPU-min (three runs of `signoff sim` side by side)
against 3.7 min a run by the file times of the first host's CI run. Both are over the aim of 200
CPU-min for a 2-core machine. On the slower host the trim bench at tt, run side by side on the
two commits, took 11.7 % more CPU time on c477d3c than on abee19b (66.4 against 59.5 CPU-min for
four runs), and a largest time step of 100 or 250 ps in the sweep in place of 20 ps moved the gain
at tt by 0.7 and 1.1 %, so it was not taken. Bringing CI back under 200 CPU-min is open.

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
