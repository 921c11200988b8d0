Periodic re-twist: plan
=======================

The production trim sets the twists once. The stage offsets drift with temperature, supply and
ageing, and a twist pattern chosen at test may no longer make their signs alternate later. The
re-twist mode repeats the polarity test while the macro is in use and moves the twists to the
rule's answer for the offsets of the moment. It must never cost the user a pulse that it did not
announce, a runt, or an output of the wrong sign.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Pin or register
     - Direction
     - Function
   * - retwist_en
     - sequencer input
     - enables the periodic re-twist; low keeps the production behaviour exactly
   * - interval[15:0]
     - sequencer input, static
     - clock cycles times 1024 between the end of one re-twist and the request of the next
   * - quiet[7:0]
     - sequencer input, static
     - clock cycles that both chain inputs must have been low before test mode is entered
   * - inputs_low
     - macro output, to the sequencer
     - high while in_a and in_b are both low, buffered from the NOR that the input buffer
       already forms for its enable latch, passed through a two-flop synchroniser
   * - retwist_busy
     - sequencer output
     - high from the entry into test mode until the twists are applied
   * - retwist_count[7:0]
     - sequencer output
     - re-twists completed since reset, wrapping

Operation
---------

1. After the production trim (trim_done high) and with retwist_en high, a counter runs for
   interval × 1024 cycles.
2. When it expires, the sequencer waits until inputs_low has been high for quiet cycles in a row.
   quiet must cover the chain's latency and reset (about 15 ns at ss_hot, 2 cycles at 100 MHz),
   so that no pulse is still travelling through stages 2 to 4.
3. It then runs the same procedure as the production trim: test_mode and arb_en, nine test
   edges, the vote and the twist rule, 67 cycles. The input buffer's enable latch blocks pulses
   that arrive in this time, so retwist_busy tells the user that those pulses are not measured.
4. The new twists are held in a shadow register. They are applied, and test mode is left, only
   when inputs_low has again been high for quiet cycles, so that no crossbar switches under an
   edge. Every pattern the rule gives keeps the product of signs at +1, so the gain stays
   positive before, during and after the change.
5. retwist_busy falls, retwist_count increments and the interval counter restarts.

A reset, or retwist_en going low, stops the mode between steps and leaves the twists applied last.
A trim_start during a re-twist is ignored until the re-twist ends, as a trim_start during a trim
is today.

Verification
------------

- A self-checking bench around the real-number model with each stage's β drifting over time
  (slow ramps and steps through zero), pulses arriving at random, and a check after every
  re-twist that the twists equal the rule applied to the model's β at the time of the vote, that
  no twist changed while an input was high, that no pulse was blocked outside retwist_busy, and
  that no output pulse came out with the wrong sign.
- A project row at tt on that bench: rule mismatches, twist changes under an edge and unannounced
  lost pulses, at most 0.
- The flow with the enlarged sequencer, slack at the slow and fast corners.
- A planted logic fault: the shadow twists applied as soon as the vote ends, without waiting for
  inputs_low.
- On transistors, the runt bench extended to apply a twist change at eight phases of running
  inputs, with the sequencer deciding when it lands.
