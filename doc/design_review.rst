.. ------------------------------------------------------------------------------
.. design_review.rst   review findings of the kurbel-tx plan
.. ------------------------------------------------------------------------------

======================
kurbel-tx design review
======================

1 Findings
==========

The plan was reviewed before design work by reading the specification, the
plan and the locked limits, and each finding was worked through a concrete
failing case. The table below keeps each finding with its severity, the fix
taken into the design and the test or run that covers it. A run named as
coming later does not exist yet and its row stays open in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Corner scaling also scaled Rref, the termination and the channel, so at
       ss the loop matched eight units to 240 Ω and settled at 60 Ω while
       reporting success.
     - Blocks the specification
     - rscale and cscale act only inside the IP netlists (leg resistors,
       loopback route, wire loads). Rref, pads, termination and channel keep
       their values at every corner.
     - The channel model has no corner parameter, and the lane bench places
       pads and termination with fixed values. The output impedance row at
       every corner comes with the calibration loop (later).
   * - R2
     - The four 2:1 outputs change together after a ck2g edge, but the pre,
       main and post copies of a lane were sampled a UI apart. One bit in four
       took the wrong post tap at 40 ps of divider delay.
     - Blocks the specification
     - An alignment rank on ck270, then a pre, main, post shift chain in each
       lane, one UI from flop to flop. Lane 2 takes its pre bit on the same
       edge as the alignment rank, which rotates its bit by one period.
     - tx_ser84 bench (setup and hold of the alignment rank and the chain at
       ss with doubled wire load and at ff), and the lane PRBS rows.
   * - R3
     - The divider reset came from the logic, whose only clock is the
       divider's output, so after reset no ck2g edge ever arrived.
     - Blocks the specification
     - The divider reset is asserted by rst_n and released by a two-flop
       synchroniser on ck0 inside tx_ser84.
     - The lane deck releases rst_n and runs from it. The logic-bench case of
       a cold reset through the divider model and the Icarus reset test come
       with the logic (later).
   * - R4
     - tx_lbdes could not capture the four staggered sampler outputs on ck2g,
       because at ss and ff their common window overlapped by about 3 ps.
     - Blocks the specification
     - Samplers 0 and 1 are re-latched on the delayed cks270, all four are
       taken on the next delayed cks90, and eight bits are held for 8 UI
       before ck2g takes them.
     - Loopback block bench (re-latch setup and hold at ss with doubled wire
       load and at ff), and the loopback PRBS rows.
   * - R5
     - The sampler clock replica left out the 100 um route, so the untracked
       delay (19 ps at tt, up to 44 ps at ss) put the sample near the bit edge.
     - Blocks the specification
     - The replica holds the same four RC sections and repeaters as the data
       route. Sampler clocks and replica run only while lb_en is high.
     - Loopback bench prints the sampling offset from the bit centre.
   * - R6
     - The ss card needs about 1.35 of nominal pull-up conductance, and the
       trim ended at 1.31, so calibration hit its end and failed.
     - Blocks the specification
     - Base leg 0.65 with six binary trim legs of 1.5%, spanning 0.65 to 1.60.
       A code end without a crossing ends calibration in a failed state.
     - Driver bench prints the 50 Ω code at each corner. The failed-state
       cases of the logic bench come with the logic (later).
   * - R7
     - De-emphasis was undefined in time, one code met both the range and the
       step row, and its wire-load row checked nothing.
     - Costs margin
     - De-emphasis is taken from settled runs of at least 8 UI. Half-unit post
       steps give 14.8 dB with steps of at most 1.34 dB. The wire-load row was
       dropped because the eye rows carry the transient margin.
     - Driver bench prints settled transition and repeated levels for post 0
       to 31. The range and step rows are printed by the model bench (later).
   * - R8
     - With groups in equal-weight pairs, 66 ordinary tap settings could not
       be built, so the margin scan would label cells never driven.
     - Costs margin
     - Groups of 8, 6, 4, 4, 2, 2, 2, 2, 1, 1, ½ and ½ units, idle as equal
       high and low sets. The map flags settings whose main weight is negative
       or not above post.
     - The code map's enumeration in the driver bench. The logic-bench check
       of the map against an independent sum comes with the logic (later).
   * - R9
     - Counting every gate, the lane deck held about 3,500 instances and cost
       about 5 CPU seconds a bit, which would approach the CI time limit.
     - Costs margin
     - Static series enables on the trim legs, one gate bus per group, a
       budget of 3,000 instances, a 24-bit preamble and short fault benches.
     - The lane bench prints its instance count and CPU seconds a bit.
   * - R10
     - A worst-case eye from the pulse response and a 127-bit PRBS7 eye
       differ by 30 to 70% on this channel, so the agreement row would fail
       on method alone.
     - Blocks the specification
     - One function measures the inner opening over the best 0.40 UI window
       of the folded 127-bit eye, on the model and on transistors alike.
     - Unit tests of the eye function. The agreement row comes with the model
       (later).

2 Cases from the second review
==============================

Two further cases were found by reading the plan. Both held for the plan as
written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The loopback word divider had no fixed phase to ck2g. If lb_en opens
       the sampler clocks one 4 GHz cycle later, the 500 ps word window moves
       by 250 ps and the ck2g edge lands on the word change.
     - Blocks the specification
     - tx_lbdes samples ck2g on the delayed cks270 and loads the word on the
       next delayed cks90 only after ck2g was sampled high, so the word
       changes at a fixed point relative to ck2g whenever loopback starts.
       In the loopback block bench (schematic) the delayed cks90 came within
       38 ps of a ck2g edge at ss with doubled wire load, while the delayed
       cks270 stayed at least 61 ps clear.
     - The project's own rows loopback_start_bits and loopback_start_errors
       run the loopback path twice, with lb_en starts one 4 GHz cycle apart,
       at every corner (bench lbstart, pre-driver stand-in).
   * - C2
     - An eight-unit replica of a 50 Ω pad is 50 x 33/8 = 206.25 Ω, so an
       Rref of 200 Ω centres the pad on 48.5 Ω. With the 10 mV comparator
       offset that its row allows, one code of overshoot and the switch
       nonlinearity, the pad falls to about 44.4 Ω.
     - Blocks the specification
     - Rref is 206.25 Ω. Output impedance is also checked with codes found at
       the worst comparator offset left after trim.
     - Comes with tx_zrep, tx_sacmp and the calibration loop (later). The
       rule is held in the pending entry of tx_zrep.
