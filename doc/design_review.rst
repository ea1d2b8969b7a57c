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
taken into the design and the test or run that covers it.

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
       pads and termination with fixed values. The model bench prints Rref
       and the termination, and the output impedance row holds at every
       corner with the codes that the logic's calibration found.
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
     - The lane deck releases rst_n and runs from it. The logic bench's cold
       bring-up case runs the reset through the divider model, and the
       Icarus reset test checks every output after reset.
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
     - Driver bench prints the 50 Ω code at each corner. The logic bench has
       the cases Rref open, Rref shorted, comparator stuck and trim end,
       each ending in its failed state within its time-out.
   * - R7
     - De-emphasis was undefined in time, one code met both the range and the
       step row, and its wire-load row checked nothing.
     - Costs margin
     - De-emphasis is taken from settled runs of at least 8 UI. Half-unit post
       steps give 14.8 dB with steps of at most 1.34 dB. The wire-load row was
       dropped because the eye rows carry the transient margin.
     - Driver bench prints settled transition and repeated levels for post 0
       to 31. The model bench prints the range and step rows at the logic's
       codes at every corner.
   * - R8
     - With groups in equal-weight pairs, 66 ordinary tap settings could not
       be built, so the margin scan would label cells never driven.
     - Costs margin
     - Groups of 8, 6, 4, 4, 2, 2, 2, 2, 1, 1, ½ and ½ units, idle as equal
       high and low sets. The map flags settings whose main weight is negative
       or not above post.
     - The code map's enumeration and ``tests/test_codemap.py``, the
       logic bench's check of the map against an independent sum, and
       ``make margin-scan``, which fails where the logic and the code map
       disagree on a cell.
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
     - Unit tests of the eye function, and the eye_agreement row at every
       corner.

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
     - The bench Rref is 206.25 Ω at every corner. The zcomp bench
       calibrates again with the worst trimmed offset (own rows
       output_impedance_at_offset_min and _max).

3 Review of the first lane
==========================

The first lane was reviewed by reading its netlists, benches and logs, by one
clean-clone sign-off run, by folding the far-end waveforms of that run into
eyes and by an independent ABCD calculation of the channel. The findings below
held for the first lane, and each is now covered by the test or run named
beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The bench inverters drove the mux window gates directly, so the clock
       charge was outside the energy figure and the data path was later than
       the sampler clocks. The loopback sampling instant was 0.21 UI early at
       tt against 0.2 UI.
     - Blocks the sampling budget
     - tx_ckbuf buffers every phase on the IP supply, and the cks chains copy
       the ck chains and their load. The sampler replica's pre-driver node is
       loaded like the main stage, and the sampler's aperture offset is added
       to the sampling offset.
     - The own row loopback_sample_offset at every corner in the loopback bench, which adds the aperture from ``benches/aperture.py``, and the energy row with tx_ckbuf in the deck.
   * - R12
     - With drv_en low the idle sets were 17.5 and 15.5 units, so both pads sat
       at 0.53 VDD and the driver drew a static current that no figure showed.
     - Costs margin
     - Idle sets of 16.5 and 16.5 units (groups 0, 2, 4, 6 and 10 high) in
       tx_predrv, the code map and the logic.
     - ``tests/test_codemap.py`` over all 988 settings, the logic bench's code-map cases, and the idle levels and current printed by the driver bench and the model bench (idle_diff_mv, idle_current_ma).
   * - R13
     - The lossy channel sections were a 41 to 43 Ω line from 1 to 8 GHz.
     - Costs realism
     - Series arms scaled up and shunt arms down for 50 Ω ± 5% at the same
       loss.
     - The image-impedance test in ``tests/test_channel.py`` beside the loss and pulse-against-FFT tests, and the channel_loss row.
   * - R14
     - Each loopback start took its own best alignment, so a one-bit slip of
       the word between starts passed.
     - Blocks the start rows
     - Both starts are compared at one fixed ck2g edge and a change of
       alignment counts as a failure.
     - The own row loopback_start_slips with the start rows of the lbstart bench, and its tests on synthetic captures with a planted slip.
   * - R15
     - The lane's log markers were case-sensitive and missed a dropped element
       line, 'fatal' and 'undefined parameter'.
     - Blocks honesty
     - One ngspice runner and log check for every bench.
     - ``benches/spicerun.py`` and ``tests/test_spicerun.py`` on canned logs.
   * - R16
     - The glue that turns waveforms into figures had no test.
     - Costs confidence
     - Tests on synthetic files with a known latency, eye, current and a
       planted error.
     - ``tests/test_lane_analysis.py`` and ``tests/test_lane.py`` on synthetic waveforms written by ``tests/cases/lane_synthetic.py``.
   * - R17
     - The loopback-path bench took vdd from its own table and ran two ngspice
       at once.
     - Costs confidence
     - It reads the corner from its environment, fails when it is unset, and
       runs one ngspice at a time.
     - ``tests/test_lbpath.py``, and the lbstart bench reading every SIGNOFF value.
   * - R18
     - The driver bench measured padp only pulling up and padn only pulling
       down.
     - Costs confidence
     - Each pad is measured both ways.
     - ``tests/test_driver.py`` with swapped pads and states in both orders, and the four Zout values of the output_impedance row.
   * - R19
     - tx_lbdes took rst_n with no synchroniser in its clock domain.
     - Costs margin
     - rst_n is released through two flops on the delayed sampler clock.
     - The loopback rows at every corner and the reset release in the loopback start bench.
   * - R20
     - tx_top's nets carried no wire load, and a merged m instance carried one
       net's load for m nets.
     - Costs margin
     - Every local net of tx_top carries its wire load, and a merged instance
       carries the load of each net it stands for.
     - The lane and loopback rows, which run tx_top with its wire loads, and ss with doubled wire load.
   * - R21
     - The last CI run used about 195 CPU minutes before the model, zcomp,
       logic, reset, flow and faults.
     - Blocks CI on a 2-core machine
     - Shorter decks, the loopback start at a 2.5 ps step, no model step in
       the loopback decks, a CPU budget for each bench, phase and lane
       sources without breakpoints in the loopback start deck, deck tails
       cut to what the analysis needs, and one model binary built by make
       before the benches (design notes, section 12).
     - ``benches/cputime.py``, whose CPU total ``make check`` prints, and the CPU figures of every bench. The budgets still missed are in the pending list.
   * - R22
     - A loopback start can send a runt sampler clock.
     - Costs margin
     - The checker ignores the first two words after lb_en rises, and tx_lbdes
       keeps no divider that a runt could flip.
     - The logic's checker, which ignores its first two 32-bit words after lb_en rises (logic bench), and the loopback start rows, which leave out three ck2g words.
   * - R23
     - If the two calibration steps put the replica node on different
       comparator inputs, a residual offset moves the pull-up and pull-down
       apart (44.3 Ω at ss with 10 mV).
     - Costs margin
     - Both steps put the replica node on inp. Zout is the large-signal
       resistance at VDD/2, with the slope beside it.
     - The zcomp bench, which calibrates again with the worst trimmed offset added both ways (own rows output_impedance_at_offset_min and _max), and the output_impedance row with four values at VDD/2 and their slopes.
   * - C3
     - The lane decks fed the IP from an ideal source, so they showed no
       supply bounce and could not show what driver-off loopback saves. A
       package inductance of 40 pH a rail against a 200 pF decap resonates
       near 1.26 GHz, and a supply ramped through it rang up to 0.89 V at ff.
     - Costs margin
     - The lane and loopback decks feed the IP through 40 pH a rail with
       0.3 Ω across it and a 200 pF decap with 0.5 Ω of ESR, which keeps the
       impedance under 0.41 Ω at tt. The IP supply starts settled and only
       the bench supply is ramped.
     - The supply bounce that the lane and loopback benches print at every
       corner, with the driver on and off in loopback (design notes, sections 2.10 and 2.11).

4 Review of the logic, model, corners and doubled wire load
===========================================================

The landed design was reviewed by reading its netlists, logic, model and
benches, by one clean-clone sign-off run, by a threshold bench of tx_sacmp at
ss with doubled wire load, by folding the far-end waveforms into eyes, by a
lane run on a held-out channel and by a trial of the README's commands on a
fresh clone. The table below gives each finding with its fix. R26, R27 and
R28 were mended after the logic's flow and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The sequencer never drove zsel 3, so both replica copies drew 1.7 mA
       each in every mode (0.149 pJ/bit), and tx_top held neither tx_zrep nor
       tx_sacmp, so the lane energy left them out.
     - Misstates energy
     - The logic parks the replica (zsel 3) outside the trim, pull-up and
       pull-down steps, and a time-out aborts a decision in flight. The model
       takes zsel 3 as parked. tx_top holds both blocks on their own supply
       pin, and every lane and loopback deck carries them parked with Rref at
       the zq pin.
     - The logic bench cases replica_park, step_timeout and pulldown_end and
       the park checks in every failure case; the lane energy row at tt with
       the replica current (replica_ua) printed beside it, and the loopback
       supply current (design notes, section 14). The planted fault
       fault_logic leaves the replica unparked after a pull-down end, and the
       pulldown_end case fails on it (design notes, section 20.3).
   * - R25
     - The error rate was taken about 100 sigma out on one pulse with 0.3 ps
       of jitter and 0.5 mV of noise, with none of the transmitter's own
       jitter (log10 of -2765 at tt).
     - Makes a figure untrue
     - A statistical eye of the model's far end with the ISI of the chosen
       taps, the duty-cycle distortion at the worse of 47% and 53% phase duty
       and the window skew measured on transistors at the same corner as
       dual-Dirac terms, 0.3 ps rms random jitter and 1 mV rms of noise. It
       prints height and width at 1e-12 and 1e-15.
     - ``tests/test_stateye.py`` on pulses with a closed-form answer,
       ``tests/test_jitter.py``, and the own rows stat_eye_height and
       stat_eye_width at every corner and at ss with doubled wire load
       (design notes, section 15).
   * - R26
     - The comparator trim was treated as linear, so documents, the pending
       list and the model gave ranges that the transistors do not have, and
       no row held trim failures.
     - Makes figures untrue
     - zcomp measures the threshold at all 64 trim codes at each corner, and
       the model and zcal benches measure the same table, which the model's
       comparator takes in place of one step. Each die's code is the one
       the logic's trim reaches on the table shifted by the die's own
       threshold, confirmed by one run. Two dies at 4 sigma, one each way,
       join the 16 seeds. Measuring the table showed that the review's
       threshold bench precharged for 250 ps and held inn on vref, which
       halved the range. Every comparator deck now runs at a 1.4 ns period
       with its inputs split about vref (design notes, section 25).
     - The own rows comparator_trim_failures at every corner and at ss with
       doubled wire load, the table figures printed by zcomp, and
       ``tests/test_zcomp.py``. The steps of 3.4 to 4.9 mV stay in the
       pending list against about 2 mV.
   * - R27
     - The mux's pull-up and pull-down paths were framed by different clock
       edges, so a 3% phase duty error became up to 22.4 ps of duty-cycle
       distortion at ss with doubled wire load.
     - Costs margin
     - Both paths of window Wk are framed by the ck(k) and ck(k+1) rises,
       the pull-down by NOR(ckc(k), ck(k+1)) and the pull-up by NAND(ck(k),
       ckc(k+1)), where tx_ckbuf gives each phase a delay-matched complement.
       The device that closes a window is larger than the stack that opens
       the next, so windows break before they make at ff. The cks chains,
       their dummy load and the sampler clock replica copy the new circuit.
       The loopback tap, the tx_lbdes clocks and the fast decks' step were
       mended where the new windows exposed them (design notes, section 24).
     - The own rows serial_duty_distortion_47 and serial_duty_distortion_53
       on the ``ser84duty`` bench at ss with doubled wire load, and the
       statistical eye rows at every corner, which now take the distortion
       of the new windows.
   * - R28
     - The calibration loop was never closed on transistors, so the kickback
       of the real calibration steps never reached the offset or Zout figures.
     - Leaves a figure unproven
     - The ``zloop`` bench runs tx_zrep and tx_sacmp on transistors with
       the 4-sigma die in its worse direction, while tx_logic runs inside
       the transient through ngspice's d_cosim, so every trim, pull-up and
       pull-down decision is the logic's own at its own clocking. The pads
       are then measured both ways at the codes it ends on (design notes,
       section 26).
     - The own rows closed_calibration_zout at tt and
       closed_calibration_zout_wl2x at ss with doubled wire load, and
       ``tests/test_zloop.py``.
   * - R29
     - The whole run printed 164.8 to 223.0 CPU minutes, which a two-core CI
       machine with 120 minutes cannot hold with the flow and faults added.
     - Blocks landing
     - The CPU was first traced by block and by time point (design notes,
       section 12.6). Then a 16-bit preamble, deck tails from the measured
       latency, both loopback starts in one run with an earlier first start,
       shorter block decks behind the model, the short ``zcal`` bench for the
       model-row fault, and a CPU figure for every bench and corner printed by
       ``make check``. Bench sources on a common grid of corners were tried
       and not kept, because they stopped the fast lane deck (design notes, section 12.2).
     - The CPU table that ``make check`` prints, tested by
       ``tests/test_cputime.py``, and one clean-clone run pinned to two cores
       (README, section 2): 84.6 minutes and 161.9 CPU minutes, against about
       180 with the flow and the four faults, which that run did not have.
       Three faults have since joined the run (design notes, section 20), and
       the flow bench took 30.0 CPU minutes on its own (section 21). What is
       still over budget, and the room left for the flow, is in the pending
       list.
   * - R30
     - A 2.5 ns stripline stopped the model step and then the lane analysis,
       because the step span and deck tails were fixed for the project's
       channel.
     - Costs use
     - The channel latency is measured from its step response in every run,
       and the model's step span and the deck tails follow it.
     - ``tests/test_channel.py``, ``tests/test_modelparams.py`` and
       ``tests/test_lane_analysis.py`` with the held-out stripline of
       ``tests/cases``, and lane and model runs on it at tt (design notes,
       section 18).
   * - R31
     - A new user's first hour: no set-up, a race on the model build, a
       silent lane for 17 minutes, a slow wake and an unclear missing kit.
     - Costs use
     - Make creates the Python environment, builds take turns on a lock in
       private folders, decks print progress, ``make wake`` runs the model
       alone, and a missing kit is named in one line.
     - ``tests/test_setup.py``, ``tests/test_kit.py`` (the made-up kit root
       nokit at every entry point), ``tests/test_simrun.py``, the progress
       tests of ``tests/test_spicerun.py`` and the concurrent builds of
       ``tests/test_model.py`` (design notes, section 16).
   * - R32
     - Model and transistors were only compared at pre 0. At pre 3 on a
       held-out stripline they differed by 25.3%.
     - Blocks the agreement row on other channels
     - Each group's bus delay follows the units on its input stage, each
       select has its own edges and driver delay, and each pad bus is timed
       from the mux output that feeds it.
     - The own rows eye_agreement_precursor and precursor_prbs7_bits at tt
       (design notes, section 17).

5 Review of the flow, margin map, faults and datasheet work
===========================================================

The work on the logic's flow, the margin map, the faults and the datasheet
was reviewed by reading the flow's runs and the benches' analysis code, by a
pinned two-core clean-clone run and by a trial of the README's commands on a
fresh clone. The table below gives the findings mended so far. R33, R34,
R35, R37 and R38 of the same review are mended by later work and are added
here with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - The flow met its six rows outside the sign-off run but took 1,797 CPU
       s, and with its fault it would have taken a two-core run that already
       needed 92.1 minutes close to CI's 120-minute stop. The lane deck
       evaluated the loopback samplers and tx_lbdes, which stand still while
       lb_en is low, the loopback deck evaluated the idle driver, and the
       loopback start deck ran at a 2.5 ps step.
     - Blocks a binding row
     - Each deck holds the blocks that its mode uses, and the figures of the
       blocks left out come from operating points or short runs in the
       deck's state (design notes, section 22). The loopback start deck runs
       at a 5 ps step at tt and ss, with a breakpoint before its stop time,
       and keeps 2.5 ps at ff (section 23). The code map of the logic is
       computed instead of looked up (section 9.7), and the flow reads its
       constraints back after the clock tree and stops there when one is
       missing, so the layout fault costs the flow up to the clock tree
       (section 21).
     - The six flow rows and fault_layout in the sign-off run, the test of
       the derived decks in ``tests/test_netlist.py``, and one clean-clone
       run pinned to two cores with its CPU by bench against the budget table
       (README, section 2). What stays over budget is in the pending list.
   * - R39
     - The loopback bench took the sampler with the largest clock offset and
       only then added the aperture, so offsets of +3, -7, +5 and -2 ps with
       an 11.73 ps aperture printed 0.076 UI where the worst sampler sits at
       0.268 UI. The mission energy window ran about 9 UI past the sent bits,
       and the compared-bit figures were the constant 127.
     - Makes a figure untrue
     - Each sampler's offset is its clock offset plus the aperture, and the
       worst is taken after that. The energy window lies in launch time over
       the sent bits, and every bit count is the count of bits compared.
     - ``tests/test_lane.py`` and ``tests/test_lane_analysis.py`` with the
       offsets above (0.268 UI) and their mirror, a synthetic supply current
       in launch time, and short streams that lower the counts of the lane
       and loopback benches, with the same for the pre-cursor and loopback
       start benches in ``tests/test_precursor.py`` and
       ``tests/test_lbpath.py``.
