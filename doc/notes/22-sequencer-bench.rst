.. 22-sequencer-bench.rst   the sequencer's self-checking bench and reset test

The sequencer's self-checking bench and reset test
==================================================

benches/sequencer_tb.sv runs the sequencer RTL in Icarus with two copies of
the real-number model, one with fast-mode and one with slow-mode
parameters. Both copies see every edge, and a read is compared with the copy
of its own speed. The 80 MHz clock stops low, so it always restarts with a
whole tick. A reference in the bench predicts each tick of each burst from
the tick table of the access timing, and the outputs are compared with it
at mid-tick. The invariants are checked apart from that reference. Each
failure prints its time, its burst, slot and position, and what was seen.

A read burst opens with a lead-in of three positions: sin opens in the
first, sout closes in the second, and the second and third are reset with
sout closed, in which the output precharges the bit line. Sixteen slots
follow, with sout closed throughout and the cell joined in positions 0 to
4, then a tail of one position in which sout opens. sin closes as the
sequencer returns to idle. A write burst is its sixteen slots alone.

The bench runs these cases in one simulation of 96 us:

- a fast line of alternating full-scale levels written and read,
- a slow line written, with a write request and then a read request raised
  inside the write, the read held, so that it starts one idle tick after
  the write ends,
- a fast read of that line with a write and a read request inside it,
- write and read raised together in idle, so that the write runs first,
- the clock stopped for 2 us between bursts, with a read raised while it is
  stopped, and for 1.5 us between a slow write and a slow read,
- reset in a fast write before fb opens, in a slow write while fb is open,
  in a slow read with the cell joined, in a fast read's lead-in, in a slow
  read's lead-in with sout closed and in a fast read's tail, most of them
  followed by a whole read,
- speed moved inside a fast write, which must keep its own speed,
- a fast read with a slow read held through it,
- a fast write with a slow read held through it,
- a reset shorter than a tick inside a fast write, with a slow read held
  through it.

The checks are listed in the following table. A position is one tick in
fast mode and four in slow mode.

.. list-table::
   :header-rows: 1

   * - Check
     - When
     - Rule
   * - tick table
     - every tick
     - fb, sin, sout, sel, busy and valid equal the reference
   * - edges
     - every output change
     - outputs move only on a clock edge or as reset is asserted, and are
       never unknown after reset
   * - invariant 1
     - every settled state
     - fb is never closed while sout and a cell are closed
   * - invariant 2
     - every settled state, every tick, every close of sin or sout
     - at most one cell is selected, sin and sout are never closed together,
       they never switch in the same tick, and each closes at least one
       position after the other opened
   * - invariant 3
     - every tick
     - a write releases its cell only with fb open, a read joins its cell
       only with fb open, and fb closes only once the cell is released
   * - invariant 4
     - every join, every valid
     - at least two positions of reset with sout closed before every join,
       the first of a burst included, and valid only with the cell joined
       and after four positions of settling
   * - invariant 5
     - every settled state, every idle tick, each clock stop
     - with busy low, every cell released, fb and sin closed, sout open and
       valid low
   * - read-back
     - end of each valid tick
     - the model's differential output within 1 mV of the level written,
       unless a reset came before fb opened on that cell

Precharge, settling and the gaps between sin and sout are timed rather
than counted in ticks, so a stopped clock cannot hide a short run.
Asserting reset opens sout and closes sin in one step, so the checks that
they switch apart leave out an assertion, and so does the check of a
write's release.
Note that in the row the output switch opens two delay units after its
sout pin falls, while the input switch follows sin at once, so a reset
asserted during a read closes the input switch before the output switch
opens. sout is now closed in every position of a read but the first and
the tail, so nearly any reset in a read gives that overlap. The bench
cannot see it, because the row's drivers set it.
The model takes LOOP_GAIN 1000, OFFSET_V 5 mV and PEDESTAL_V 0.3 mV, round
values of the kind the block benches give, which leave 0.7 mV of the 1 mV
tolerance at the largest level. The model resets its output at once when fb
closes, so a short precharge shows in the tick table and invariant 4, not
in the value read.

benches/run_logic.py builds the bench through make and runs it. It prints
failures with the counts of checks made (checks, table_checks,
invariant_checks, readbacks), and exits non-zero when the bench did not
finish, a count is zero or a figure is unreadable. Signoff names the figure
sequencer.failures.

Reset test
----------

benches/reset_tb.sv holds two sequencers with rst_n undriven and no clock
edge, and counts the output bits that are unknown, which must be all 42.
rst_n then falls from unknown, with one clock stopped and the other
running. Every output bit of both is checked as reset is asserted, at each
tick of reset, at every output change and at each tick of 80 idle ticks
after release with requests low (40 fast, 40 slow). The figure
reset.unknown_outputs counts the bits found unknown or floating at least
once. run_logic.py fails the run if not every bit was unknown before reset,
or if nothing was checked.

A slow read after a fast write
------------------------------

Cause: the first sequencer gave a read a lead-in of one position of its
own speed. A fast write ends with one tick of reset, and a read held
through it starts after one idle tick, so a slow read that followed a fast
write joined its first cell after 6 ticks (75 ns) of reset, where slow mode
needs two positions (100 ns). The bench reported this as its one failure.

Fix: a longer lead-in for that case first, and now the precharged lead-in,
which gives every read two positions of its own speed in reset with sout
closed, whatever burst came before. The case stays in the bench.

Planted fault
-------------

tests/faults/read_reset_one_tick.patch ends the read's lead-in one
position early, so every read burst holds sout closed in reset for one
position before its first join. The bench then reports 4848 failures:
4184 in the tick table, 18 of invariant 4 (one for each read burst that
reaches its first join) and all 646 read-backs, which are sampled one
position after the patched sequencer's valid, with the output back at the
offset. On the tree it reports none, with 61836 checks and 646
read-backs.

Figures: signoff sim signoff/spuram.toml sequencer and reset at tt, and
python3 benches/run_logic.py sequencer on a copy of the tree with the
patch applied.
