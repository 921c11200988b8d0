Periodic re-twist
=================

The production trim sets the twists once, and the stage offsets then drift with temperature,
supply and ageing. In the re-twist mode the sequencer repeats the polarity test while the macro
is in use and moves the twists to the rule's answer for the offsets of the moment. The mode
goes beyond the specification. It never blocks or cuts a pulse that starts while retwist_busy
is low, never changes a twist or test mode while an edge is in a stage, and keeps the product
of the twist signs at +1. The sequencer clock is 100 MHz, and every time below is in its cycles.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - retwist_en
     - input, synchronous
     - enables the mode; low, or interval at 0, keeps the production behaviour
   * - interval[15:0]
     - input, synchronous
     - units of 1024 cycles from the fall of retwist_busy to the start of the next quiet wait;
       0 turns the mode off
   * - quiet[7:0]
     - input, synchronous
     - cycles with both inputs low and no input edge before an entry; below 4 counts as 4
   * - retwist_hold
     - input, synchronous
     - no entry starts while high, and an entry not yet in test mode is abandoned
   * - inputs_low
     - input, asynchronous
     - high while in_a and in_b are both low, from the NOR of the input buffer's enable latch
       through ta_chain's buffer
   * - changed_clear
     - input, synchronous
     - clears twist_changed
   * - retwist_busy
     - output
     - pulses that start while it is high can be blocked or cut
   * - twist_changed
     - output
     - set when a re-twist or a return moves any twist, held until changed_clear or reset
   * - retwist_count[7:0]
     - output
     - completed re-twists since reset, wrapping
   * - twist[3:0]
     - output
     - the twists applied to the crossbars, which also serve as their readback

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Set by
     - Holds
   * - trim_twist
     - the production trim
     - the production twists, restored when the mode is turned off
   * - held_polarity
     - the production trim, a completed re-twist, a return
     - the stage signs that the applied twists follow
   * - last_polarity, last_undecided
     - the same
     - the previous vote, for the two-vote rule
   * - shadow_polarity, shadow_twist
     - the end of a re-twist's vote
     - the new signs and twists until the apply cycle

polarity and undecided keep the production trim's reading. A re-twist does not write them.

Operation
---------

The mode runs only after a production trim (trim_done high). The interval timer counts while
retwist_busy is low, and when it expires the sequencer clears the edge flag and waits for
max(quiet, 4) cycles in a row in which inputs_low is high and no input edge is flagged. Any
activity clears the flag and restarts the count.

retwist_busy then rises, and the drain count follows: 4 cycles (40 ns) in which an input edge or
a low inputs_low sample aborts the entry. Busy then falls and the quiet wait starts again. The
drain count covers the chain's worst latency, about 15 ns at ss_hot, and the two cycles by
which the edge flag reaches the state machine. After the drain count test mode and arb_en
rise, and the nine-edge procedure of the production trim runs unchanged.

The vote gives a sign and an undecided bit for each stage. A stage's held sign moves only when
this vote and the previous one are both decided and agree. The new twists follow the production
rule on the held signs, twist_k = ~(s_k−1 ^ s_k) for k = 2 to 4 and twist_1 = twist_2 ^ twist_3
^ twist_4. Every pattern it gives crosses an even number of stages, so the product of the twist
signs, and with it the sign of the gain, stays +1.

At the end of the vote the new signs and twists go to the shadow registers. They are applied
four cycles after the ninth test edge has fallen, while test mode still holds the crossbars off,
and test mode is left in the next cycle. retwist_count then increments, and twist_changed is set
if any twist moved. Busy falls one cycle after the first sample, taken at least a cycle after
test mode ended, that finds inputs_low high or an input edge flagged. Either means that both
inputs have been low since test mode ended, so the input buffer's enable has reopened. The
interval timer then restarts.

.. list-table::
   :header-rows: 1

   * - Interval
     - Cycles
   * - interval timer
     - interval × 1024
   * - quiet wait
     - at least max(quiet, 4)
   * - retwist_busy high before test mode
     - 4
   * - test mode
     - 66, as in the production trim
   * - retwist_busy high after test mode, inputs low
     - 4
   * - retwist_busy in a re-twist, inputs low at its end
     - 74
   * - retwist_busy in a return to the production twists
     - 10

Input activity
--------------

inputs_low passes a two-flop synchroniser. Because a pulse can fall between two samples of
that level, every falling edge of inputs_low also sets edge_flag, a flop clocked by inputs_low
and cleared by the state machine, which is read through a second two-flop synchroniser. The flag
is ignored for the two cycles in which its synchroniser still shows the value from before a
clear. An edge during the one cycle of a clear is not flagged. This is harmless, because the
quiet count and the drain count that follow the clear last longer than that pulse can stay in
the chain. Inputs at 100 MHz locked to the clock therefore hold off an entry whatever their
phase, and they cannot hold busy high after test mode.

An input edge in the last two cycles of the drain count reaches the state machine only after
test mode has risen, and its pulse is cut. Such a pulse starts while busy is high. A source
that starts no pulse after the first clock edge at which it sees retwist_busy high never has a
pulse cut or blocked.

Hold, aborts and reset
----------------------

retwist_hold high stops every entry, re-twist or return, that has not yet reached test mode. A
re-twist already in test mode completes. Raised while busy is low, hold therefore keeps every
twist until it falls.

.. list-table::
   :header-rows: 1

   * - Event
     - Before test mode
     - In test mode
   * - retwist_en falls, or interval goes to 0
     - the entry ends and busy falls
     - the test edge under way falls, the test edges stay low for at least five cycles as in the
       production trim, the old twists are kept and the ordered exit follows
   * - trim_start rises
     - the entry ends with busy kept high
     - as above, busy kept high
   * - rst_n falls
     - every output goes low at once
     - every output goes low at once

A trim requested during a re-twist runs as soon as the sequencer is idle again, and busy stays
high from the re-twist to the end of the trim. With the mode turned off and the applied twists
different from trim_twist, the sequencer returns to the production twists by a visit of its
own: the quiet wait, the drain count, test mode for two cycles with trim_twist applied in the
first, and the ordered exit. A return also sets held_polarity and the previous vote back to the
production reading. It is abandoned if the mode is turned on again before the apply cycle.

rst_n is the power-on reset and acts at once, as in the production sequencer, so it clears
every twist and drops test mode without the ordered exit. A production trim raises busy
together with test mode on the request, and pulses in flight at that moment are cut. The user
therefore keeps the inputs low when requesting a trim with busy low.

Verification
------------

The re-twist bench (tb/ta_retwist_tb.sv, ``make -s retwist-bench``) runs the sequencer in
Icarus around the real-number model with a latency of 3.75 ns a stage (15 ns through the
chain), arbiter offsets of 0.2, −0.3, 0.5 and −0.4 ps and arbiter noise of 0.3 ps rms. Each
stage's β ramps and steps between random targets of up to 1.5 times its budget (1.6, 5, 16 and
50 ps at the stage output), many of them through zero. Pulses of 5 and 12.5 ns arrive at random,
in bursts at 100 and 40 MHz, and as 100 MHz trains locked to the clock at both phases. A second
random source ignores busy. The bench turns the mode off at twelve points of a re-twist,
requests a trim at twelve, holds, clears the changed flag, returns to the production twists and resets
during a re-twist. Every seed is fixed. The bench prints retwist_failures and retwist_checks,
and the project row retwist_safety requires 0 failures.

After every visit to test mode the bench checks the twists against the two-vote rule applied
to the arbiter reads. Where two votes in a row read a stage beyond its arbiter's resolution,
offset and five sigma of its noise, it also checks them against the sign of the model's β. The
model counts every change of a twist or of test mode while a pulse or a test edge is in the
stage that it controls. The bench fails any such change, except those of the reset, and any
blocked or cut pulse that started with busy low or came from a source that obeys busy. Every
pulse that passes must see a positive gain, match the cascade and, where its ΔT exceeds the
chain's input-referred offset, keep its sign. Every cycle, busy low must mean that test mode is
off and the model's input enable open.

The planted fault retwist_apply_early writes the new twists at the end of the vote, as the
ninth test edge falls, and the bench must fail with it.

On the macro's side, ta_edge_in drives its own output quiet from the NOR of its enable latch
through one minimum inverter, which adds under 1 fF to the latch's open_b node. ta_chain passes
it through a sky130_fd_sc_hd__buf_2 on vddd to the pin inputs_low, as it does the arbiter
outputs. The quiet bench drives the chain inputs through 50 Ω with pulses on both lines, on
each line alone, overlapping, and 0.5 ns wide. At every corner inputs_low falls once after the
first input rises and rises once after the last input falls, within 0.43 ns and 0.63 ns at
ss_hot (``signoff sim`` of the quiet bench, stage 1 extracted), and the project row
quiet_output holds its misses at 0 in CI. Its load and power are part of the chain's, so the
power bench counts them.

Not built: the polarity test on transistors with both crossbar states and running inputs, the
runt bench with a request input and a fine phase sweep at the slow and fast crossings, and a
placement rule for the synchronisers. At the flow's slow corner (ss, 1.60 V, 100 °C) the
inputs_low synchroniser has an MTBF of 1.7 × 10²⁷ years at 200 M transitions/s, and the whole
sequencer one of 4.1 × 10¹⁹ years, set by the edge flag's synchroniser (datasheet, Synchroniser
MTBF). The flow's constraints time inputs_low like the arbiter lines.
