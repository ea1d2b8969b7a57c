# kurbel-tx design notes

Each note records a design or bench failure that was met, with its cause and the fix taken. Figures come from the schematic unless a note says otherwise.

## 1 Device loading

### 1.1 No junction capacitance without junction geometry

The ASAP7 model cards set no junction parameters, and BSIM-CMG takes its junction areas and perimeters from the instance. A device written with only `l` and `nfin` therefore has overlap capacitance and no junction capacitance. An AC run at typical on an inverter of 3 fins measured 0.11 fF at the output with `l` and `nfin` alone, and 0.30 fF with `asej`, `adej`, `psej` and `pdej` given. The gate capacitance of a 3-fin nmos was 0.10 fF. Fringe capacitance is in the cards as `cgso` and `cgdo` (0.16 nF/m). Every device in the IP and in the kit stand-ins now carries a source and drain of one fin pitch by 27 nm per fin (7.29e-16 m² and 54 nm of perimeter per fin), which gives an inverter a self-loading of about three times its overlap capacitance.

### 1.2 The m multiplier on a subcircuit instance is lost

ngspice applies `m` on an X line to its own device models but not to OSDI devices, so a driver group written as one subcircuit instance with `m=8` carried the current of one unit. Groups now scale with `m` on each device, resistor and capacitor.

## 2 Lane deck

### 2.1 Kit cells need renaming

The kit's extracted netlist names devices with M and gives them a width, while ngspice hands OSDI models only to instances whose names start with N, and the BSIM-CMG card rejects `w`. The bench now takes the kit's schematic (CDL) view, renames each device to N, drops `w` and adds the junction geometry of note 1.1, so a stand-in flop is simulated like the IP's own devices. The extracted view would also have added about 1,000 parasitic nodes to the deck.

### 2.2 The operating point of the lane does not converge

The first lane deck spent six minutes in gmin and source stepping and then aborted with every node at NaN, because the deck holds several hundred cross-coupled latches and flip-flops with no preferred state. The deck now starts the transient from zero (`uic`) with both supplies ramped over 80 ps, and the reset is held until the clock phases have run for several cycles.

### 2.3 Simulation cost

A chain of 500 inverters (1,000 BSIM-CMG devices) took 20.8 s of device evaluation for 2,274 Newton iterations at typical, which is about 9 us per device and iteration. KLU cut the first lane deck's time by a third against the default sparse solver, and `reltol`, `abstol`, `vntol` and `bypass` changed the iteration count by less than 10%. Device count is therefore the cost of the lane deck.

### 2.4 Kit cells connected by position

The kit's CDL view orders an inverter's pins `A VDD VSS Y`, while its extracted view orders them `VSS VDD A Y`. A bench that wired kit cells by position after the switch held lb_en stuck high without any error. Kit cells are now placed only through `kitcells.instance`, which connects them by pin name and fails on a missing or extra pin.

### 2.5 Time step of the lane deck

The first typical lane deck, run with a maximum time step of 1 ps, took 9.9 CPU seconds a simulated bit on a loaded machine. The same deck with a maximum step of 2.5 ps, run beside it, gave a far-end eye of 105.4 mV against 105.6 mV, an energy of 0.3371 pJ/bit against 0.3368 pJ/bit, the same alignment and no errors in either run, at 5.2 CPU seconds a bit. The lane and loopback decks use 2.5 ps, and the slow and fast corners were compared the same way before the change (section 2.6).

### 2.6 Time step at the slow and fast corners

The slow and fast lane decks were run with both limits as well. At ss the 2.5 ps limit gave a far-end eye of 80.5 mV against 80.9 mV and an energy of 0.2670 pJ/bit against 0.2668 pJ/bit, and at ff 129.0 mV against 129.4 mV and 0.4431 pJ/bit against 0.4422 pJ/bit. Neither limit gave an error or an aborted run, and the alignment was the same.

### 2.7 Five picosecond step

The lane decks were run at tt, ss and ff with the logic's codes at a maximum step of 2.5 ps and of 5 ps, each in its own run folder at the same time. The far eyes were 105.6 and 104.9 mV at tt, 99.8 and 98.3 mV at ss, and 107.8 and 109.6 mV at ff, the energies within 0.6%, with no error in either, and the deck cost fell from 4.69, 4.56 and 4.83 to 3.59, 3.52 and 4.01 CPU s a UI. The loopback decks at 5 ps gave sampling offsets of 0.029 UI at tt and 0.088 UI at ss with doubled wire load, against 0.023 and 0.084 UI at 2.5 ps, with no error. Both decks now use 5 ps. The loopback start bench keeps 2.5 ps.

### 2.8 Deck length

The lane deck first ran 218 UI. It now starts the data 0.85 ns after the first phase edge instead of 1.5 ns and stops a fixed tail after the last compared bit, 30 UI for the lane (latency 20 to 21 UI) and 48 UI for the loopback (latency 27 UI and the word capture on ck2g), so the decks run 199 and 217 UI.

### 2.9 An operating point warning read as a failure

The loopback start bench failed at ff on "Dynamic gmin stepping failed", which ngspice prints before it falls back to source stepping and then to the transient operating point, which succeeded. The log check now passes the three stepping warnings and still fails on the operating point's own failure and on any other line with "failed".

### 2.10 Supply network

The lane and loopback decks feed the IP through a supply network, the same at every corner. Each rail has 40 pH for the slice's two bumps and the package vias and plane, with 0.3 Ω across it for the loss of the plane pair and the ESR of the package capacitors, and a decap of 200 pF with 0.5 Ω of ESR sits between the inner rails and scales with cscale and rscale. The impedance seen by the IP peaks at 0.41 Ω near 1.08 GHz at tt and stays between 0.26 and 0.35 Ω at 0.5, 2 and 4 GHz. The pads, the termination, vref, the channel and the bench's kit cells stay on the bench's own supply and ground. The energy is averaged over 16 whole ck2g words, and the charge that the decap gained over that window was -0.04% to -0.06% of the charge drawn in the last sign-off run, so the energy figure is unchanged by the network. The loopback start bench still feeds the IP from an ideal supply.

The supply bounce is the peak-to-peak of v(vdd) - v(vss) across the IP's inner rails from the launch of the first compared bit to the capture of the last. The table below gives it from the last sign-off run (schematic, 127 PRBS7 bits), and the loopback with the driver on from a single run of the loopback bench at tt.

| Mode | tt | ss | ss, wire load 2x | ff |
|---|---|---|---|---|
| Mission (lane) | 4.46 mV | 3.40 mV | 3.30 mV | 5.18 mV |
| Near-end loopback, driver off | 1.38 mV | 0.95 mV | 0.85 mV | 1.62 mV |
| Near-end loopback, driver on | 5.91 mV | | | |

The driver's switching current is most of the bounce, so loopback with the driver off cuts it to about a third.

### 2.11 Ramped IP supply through the package

With the IP supply ramped over 80 ps through the package, it overshot to 0.77 V at tt and 0.89 V at ff in the first 0.5 ns, and both fast decks stopped on a singular matrix (the loopback at 247.5 ps in tx_sst with the decap ESR as the only damping, the lane at 374 ps at a bench flop with 0.3 Ω across each inductance). The IP supply now stands at VDD from the start and the decap starts charged, while the bench supply keeps its ramp, so the network starts settled. With 25 mΩ of bump and plane resistance in series with each rail as well, the fast loopback deck then stopped at 2.32 ns on a singular matrix and a time step too small at the node between that resistance and the inductance. Without it (it drops 0.3 mV at 12 mA) the fast lane and loopback decks ran through with 0 errors and the figures of the decks without the network (single runs, schematic). A network with the series resistance and no parallel damping ran through as well, but the inner rails rang together by 70 mV against the bench ground, the fast lane eye fell to 105.7 mV and the decks took 15% more CPU, so it was not taken.

## 3 Serializer and mux

### 3.1 Mux clock to output

A quarter-rate mux with three-high tristate stacks onto one shared node took 62 ps from clock to output at ss with doubled wire load. Each window is now decoded once (a NOR2 and a NAND2 from the buffered phases) and drives a two-high SLVT tristate of 4 nmos and 8 pmos fins onto a shared node with an output inverter, which gives 19.6 ps at tt and 29.0 ps at ss with doubled wire load (`benches/ser84.py`, schematic). Of the slow rising edge, about 16 ps is the 4-fin nmos stack pulling the shared node down.

Three changes were tried against the 20 ps budget at ss with doubled wire load, each on a mux-only deck that also times the pre-driver's first stage (schematic). A 6-fin nmos stack gave 28.3 ps and no gain at the pre-driver stage, because it loaded the node and the NOR2 as much as it helped. Dropping the output inverter gave 22.0 ps at the mux output but only 0.6 ps up to the pre-driver stage, which then saw the slow shared node. Both together with an 8-fin window NAND2 pull-down gave 19.4 ps (13.1 ps at tt, 10.2 ps at ff on `benches/ser84.py`) and 5.1 ps less up to the pre-driver stage. That mux was not kept. With the tristates driving the pre-driver input, its rising output comes from the 8-fin pmos stack and its falling output from the 6-fin nmos stack, and on the loopback deck at ss with doubled wire load the single-UI low pulses on the route fell to 17.1 ps against 43.0 ps, with 8 errors in 127 bits, although the sampler replica had been changed to copy the new mux (it then copies the falling-output path through a NOR2 on cksb(k+2), so that ckf still falls at the sampling instant). The fast loopback deck stopped on a time step too small in four runs with the matching dummy load in tx_ckbuf, and a stand-in of the new output stage raised the pre-driver skew at tt from 1.22 to 2.59 ps (loopback and driver benches, schematic). The mux keeps its output inverter, and its clock to output stays listed against the budget.

### 3.2 Cursor chain setup at ss

RVT flops of 2 fins had a chain setup margin of -7.7 ps at ss with doubled wire load, because setup and clock-to-output together took about 56 ps of the 62.5 ps UI. The forward path of the flop is now LVT with 3 and 4 fins, which gives 17.1 ps of margin.

### 3.3 Alignment rank and ck2g edge

With a weak ck2g driver, ck2g had a 29 ps edge and the alignment setup margin was -1.2 ps at ss. An LVT driver chain of 6 and 20 fins gives a 15 ps edge and 55 ps of margin.

### 3.4 Lane 2 hold

The pre flop of lane 2 samples on the same ck270 edge that launches the alignment flop's new value. Two 1-fin inverters in front of it give 19.9 ps of hold margin at ff.

### 3.5 Clock duty cycle

The mux uses both edges of each phase. A window opens on the ck(k) rise for one output edge and on the ck(k+2) fall for the other, and the output inverter makes the rising output the one that follows the falling phase edge. At ss with doubled wire load, bench phases of 47% and 53% (46.4% and 52.4% at the mux input, after the bench's kit inverter and tx_ckbuf) moved the rising outputs from 27.3 to 28.2 ps after the window start to 19.6 to 20.5 ps and to 36.2 to 36.7 ps, while the falling outputs stayed at 25.5 to 26.1 ps. The duty-cycle distortion, the longest minus the shortest mean width of the single-UI bits grouped by window and level, was 12.9 and 22.4 ps against 5.0 ps at 50%. With the eight measured window delays in place of the mux parameters, the model's far-end eye at the lane's codes lost 0.01 mV at 47% and 3.1 mV at 53% against 99.5 mV, with no error (`make wireload2x`, `benches/ser84.py --duty`, schematic delays, model eye). At 53% the distortion passes the 15 ps that a 3% phase error alone would give, because the rising output then also comes 36.7 ps after its window start, past the 20 ps budget.

This was the mux before its windows were framed by rising edges. Section 24 gives the present mux, whose distortion at ss with doubled wire load is 2.10 ps at 47% and 2.13 ps at 53% phase duty.

## 4 Pre-driver and driver

### 4.1 Impedance sweep read high

The first impedance sweep read 94 Ω at code 0 where the settled value is 77 Ω, because 2-fin zcode inverters had not charged the enable gates of all 24 group sets. The zcode inverters are now 8 fins and the sweep waits 140 ps before it measures.

### 4.2 Pre-driver first cut at 80 ps

The 4-fin first stage drove twelve select trees directly and took 80 ps from mux output to gate bus. A fan-out buffer and a re-staged chain bring it to 46 ps at tt (`benches/driver.py`, schematic), which still misses the 35 ps budget.

### 4.3 Small groups slow and skewed

The fixed wire load of 0.15 fF dominates the gate buses of the small groups, so their edges lagged. Groups of two units and less are sized as 2.5, 2 and 1.5 units in the pre-driver.

### 4.4 Comment after a device

A `*` comment at the end of a device line is a parse error in ngspice. Comments sit on their own lines or follow `$`.

### 4.5 Electrical idle off centre

With drv_en low the even groups idled high (17.5 units) and the odd groups low (15.5 units), so both pads sat at 0.53 VDD. Group 8 now idles low with a NOR2 enable and a pmos holder copied from group 9. At tt both pads sit at 0.3516 V, 4 µV apart, with 7.0 mA drawn by the idle sets (`benches/driver.py`, schematic).

### 4.6 Code sweeps of the driver

A `.dc` sweep of the impedance code through pre-driver and driver fell back to gmin stepping and took 4 to 20 s a point, and a sweep of tx_sst alone aborted at code 47. With the pad held at VDD/2 the current of each trim leg does not depend on the others, so the bench turns the bits on one at a time in a transient and sums the leg currents. Code 25 read 49.81 Ω both from the sum and measured directly. A table stepped in Gray order read up to 1.5% low on codes reached by clearing a bit, because the inner node of a leg that turns off drains through its resistor for hundreds of picoseconds.

### 4.7 Settled levels and time step

DC-like transients with a 10 ps step limit aborted with a time step too small on the quiet cursor nodes, under both trap and gear. A 2.5 ps limit runs through. A settle check written in volts (0.5 mV) let a current drift by 0.5 mA, so at ss the pull-up slope of padp read 57.7 Ω against 52.5 Ω for padn. Currents now use a 1 µA floor and longer holds.

### 4.8 Skew from the enable gates

The NOR2 enables of groups 5, 7, 8, 9 and 11 gave their buses rise and fall times that differed by up to 2.7 ps at tt and 4.1 ps at ss. The resized gates bring the worst padp to padn skew to 1.22, 1.72 and 1.08 ps at tt, ss and ff (`benches/driver.py`, schematic).

### 4.9 Driver written from one unit

tx_sst was written out flat, 24 groups of 52 elements. It is now one unit subcircuit (a base leg and six trim legs with their enables) placed once a group with the unit count as a parameter, because ngspice loses m on a subcircuit instance (section 1.2). The count is applied as m on each device and resistor and as m times 0.15 fF on each wire-load capacitor, and a half unit selects half the fins (one at least) and its own resistor. ngspice's expanded listing of the old and new files gave the same 1,268 elements with the same nodes, sizes, junction geometry, values and m at three scale settings, and the driver bench at tt gave the same figures to six digits. The driver bench's instance count now expands subcircuits, because a count of lines gave 96.

### 4.10 Pre-driver written from group cells

tx_predrv is now an input-stage cell, two group cells (a NAND2 enable with the idle-high holder and a NOR2 enable with the idle-low holder) and a slice cell that holds a group's select complements for both pads, with sizes passed as parameters. Both forms expand to the same 669 elements with the same nodes, models and fins. The junction areas are now computed from the fin count (section 1.1) and differ from the three-figure values of the flat netlist by at most 0.32%. The driver bench gave 45.31 ps with 1.22 ps of skew at tt and 60.58 ps with 1.72 ps at ss for both forms (`benches/driver.py`, schematic).

### 4.11 Zout linearity

The large-signal Zout of each pad, pulling up and down at the calibrated codes with the pad forced to VDD/4, VDD/2 and 3VDD/4, moves from its VDD/2 value by at most 1.80% at tt, 2.83% at ss, 2.83% at ss with doubled wire load and 1.60% at ff, against 3% (`benches/driver.py`, schematic). The pull-up is highest at VDD/4 and the pull-down at 3VDD/4. A first cut held each forced point for 80 ps and read the VDD/2 value 0.12% off, because the inner nodes of the disabled trim legs recharge through their resistors after a 175 mV step. The forced points are now held for 400 ps.

### 4.12 Driver holds at ss with doubled wire load

The driver runs that the model bench and the driver bench share failed their settle checks at ss with doubled wire load. The pad current moved 0.021% over the 10 ps before the window of an 80 ps forced hold, padn's current moved 1.69 µA in the last 10 ps of a 250 ps turn against a bound of 1.37 µA, a repeated-bit level moved 0.6 mV in the last 20 ps of a 150 ps data hold, and the fall level of the edge run still moved 0.5 mV in 10 ps three UI after the edge. The holds were set at wl 1. They are now 150 ps for a forced step, 350 ps for a turn, 250 ps for a data change and six UI after the falling edge. With the first three the model bench met every row at ss with doubled wire load (Zout 49.58 Ω, de-emphasis 14.63 dB and 1.320 dB, model far eye 99.46 mV, schematic and model).

### 4.13 Pre-driver delay against a bare inverter chain

Each pad's gate buses hold about 1,900 gate fins against 8 fins at the mux output, so four inverting stages at about FO4 are needed. The kit's FO4 with junction geometry and wire load is 7.2 ps at tt and 9.4 ps at ss. A bare four-inverter chain without select or enable logic, driving tx_sst, took 26.3 ps at tt and 34.0 ps at ss (driver bench edge run, schematic), which leaves about 1 ps at ss for the tap select and drv_en gating against the 35 ps budget. The pre-driver takes 45.3, 60.6 and 66.6 ps at tt, ss and ss with doubled wire load, with skews of 1.22, 1.72 and 1.96 ps. Three changes were tried on the bench's edge run with the pre-driver on its own supply (schematic). Folding drv_en into the selects gave 43.7 ps at tt and 58.5 ps at ss. Re-staging that design with smaller trees gave 42.8 and 57.4 ps. A five-inversion path from the complementary input gave 41.7 and 56.5 ps. Each raised the skew at ss to between 2.9 and 3.7 ps, past the 2 ps budget, so none was kept. Every device is already SLVT.

### 4.14 Pre-driver supply power

With every cursor switching at half the bit rate, the pre-driver draws 1.08 mW at tt (0.269 pJ for a pair of edges), against 0.5 mW in the energy budget. The gate buses alone take about 0.33 mW, and the select trees, enable gates and input stages take the rest (driver bench edge deck with the pre-driver on its own supply, schematic). The lane's energy of 0.342 pJ/bit at tt includes it.

### 4.15 Instances of the driver

tx_sst holds 1,268 instances, 1,152 of them in the trim legs, where the two static enables and their nodes take half of every leg, and tx_predrv holds 669 (486 devices and 183 wire loads, half of them in the select trees). No element can be merged without changing the circuit, because no two parallel devices share all their nets. Sharing the enables of a pad and bit across its twelve groups would bring tx_sst to 740. That trial gave the same Zout and linearity at tt and ss, but moved the de-emphasis range by 0.08 dB at tt and 0.16 dB at ss and the idle current by 1.9% and 3.4%, and the post sweep failed its settle check at ff, so it was not taken (`benches/driver.py`, schematic, trial netlist). Even with it the driver and pre-driver would hold 1,409 against 1,200.

## 5 Loopback path

### 5.1 Single-UI pulses lost on the route

At ss with doubled wire load, single-UI pulses collapsed on an RVT route. The enable gate and repeaters of tx_lbbuf are SLVT.

### 5.2 Re-latch too slow

With RVT flops (clock to output about 60 ps) the re-latched bit reached the word flops after the next delayed cks90 at ss with doubled wire load. The flops and muxes of tx_lbdes are SLVT.

### 5.3 Replica clock late

The sampler clock arrived 17 ps late at tt while it entered its replica of the mux through the data device. The replica now copies the mux's window gate, and the route enable gate was returned to 8 nmos and 6 pmos fins to remove 13 ps of duty-cycle distortion.

### 5.4 ck2g sampled on the wrong phase

The word toggle was first retimed from ck2g on the delayed cks90, which came within 38 ps of a ck2g edge at ss with doubled wire load, because the replica delay is about 137 ps at tt and 174 ps at ss and ck2g rises 56 to 80 ps after ck0. It is now retimed on the delayed cks270.

## 6 Channel bench

### 6.1 A malformed element is dropped quietly

ngspice discards a resistor line without a value with only a warning, and the run still exits 0 with plausible numbers. The channel bench treats "ignored" and "not a valid" in the log as failures, and a test plants such a line.

### 6.2 A two-point sweep returns one point

`.ac lin 2 f1 f2` returned a single frequency. `s21()` checks that the frequencies it gets back are the ones it asked for, and sweeps a two-point request one point at a time.

### 6.3 Delay from a coarse phase sweep

The phase delay read wrong from a sweep in 1 GHz steps because the phase moved by more than half a cycle between points. The bench sweeps in 0.1 GHz steps, about 0.05 cycle a step at the 500 ps delay.

## 7 Clock distribution and loopback sampling

### 7.1 Sampler aperture

The first lane timed the loopback sampling instant on the falling ckf of each sampler, but the pmos StrongARM decides 11.7 ps after that edge at tt, 15.2 ps at ss, 18.7 ps at ss with doubled wire load and 8.7 ps at ff (`benches/aperture.py`, schematic). Once tx_ckbuf matched the phases, the real decision came 0.24 UI late at tt. The replica route of tx_lbsamp now holds 0.7 of the data route's R and C in each section, which leads ckf by about the aperture at every corner, and the loopback bench adds the aperture measured at its own corner to the clock offset.

### 7.2 Replica pre-driver load

The replica's first stage first carried twelve 2-fin select gates, lighter than the main stage's fan-out buffer. A copy of the buffer alone made the replica 1.2 and 1.8 ps slower than the real tap at tt, because its output switched twice as fast as main_d and fed back more Miller charge. The copy's output now carries the buffer's diffusion and gate load too, and the two paths agree within 0.5 ps at tt.

### 7.3 Sampler memory in the aperture sweep

Alternating data edges at nearby offsets moved the measured step by about 3 ps at ss with doubled wire load, because the sampler keeps a trace of its previous, nearly metastable decision. Every measured edge now follows a quiet cycle.

### 7.4 Third word after a loopback start

With lb_en 118 ps before a ck2g edge at tt, the third ck2g word after lb_en lost one bit in the loopback start bench, because its first bit entered its mux window 27 ps after lb_en while the route enable needs 152 to 215 ps to open. The logic's checker ignores its first two 32-bit words after lb_en rises, so the bench now leaves out three ck2g words, which is still stricter than the logic. At tt the bench then gave 0 errors and no slip in either start.

## 8 Calibration blocks

### 8.1 First decision after start-up

The first comparator decision after a start from zero read 16.2 mV against 19.5 mV at trim code 24 (tt), because the precharge had not completed. Every comparator deck starts with a warm-up decision.

### 8.2 Hysteresis of the output latch

A NAND SR latch directly on the StrongARM outputs loaded them by its held state and gave about 2 mV of hysteresis. The outputs are buffered before a NOR latch.

### 8.3 Trim at the slow corner

A trim of MOS capacitors with source and drain on the trim lines jumped 21 mV between codes 31 and 32, because the line driver sat in series with the channel charge, and later switched cells with transmission gates collapsed the range to ±9 mV at ss. The trim now moves binary-weighted cells of 0.05 fF with pmos switches from one side to the other, and RVT latch nmos with 5 fF of fixed load give a step of 2.0 to 2.7 mV and a range past ±60 mV at every corner.

### 8.4 Separate decks per trim step

A fresh deck for each step of the trim search left up to 6.3 mV of residual offset at ss, because of start-up and decision memory. One continuous transient now takes each sample through the whole sequence, pausing after each decision so its control script sets the next code.

### 8.5 Replica code 0 unsettled

After a change of zsel, the pull-up code drives 928 gate fins through the decode, so code 0 of the pull-down sweep read 445 Ω against 319 Ω at tt. Each sweep holds its first code three times before it measures.

### 8.6 Trim search direction

The trim search was first written to keep a bit on a majority of 0 while a higher code also pulled the output toward 0, so the search ran to the end of the range (9 of 24 logic cases ended in status 1). The logic now takes one decision at trim 0 and one at trim 63, which must differ, and keeps a bit while its majority equals the answer at trim 0. The zcomp bench replays its decisions through the same rule.

## 9 Logic and model

### 9.1 Package functions expanded at every call

Verilator expands a function where it is called, and the parameter reader carries its file parser, so a testbench that read parameters in every case made 2.6 MB of C++ and took 43 CPU seconds to build. The testbench reads parameters once and is compiled as one unit.

### 9.2 Reset without an edge in Icarus

Declaring rst_n with the value 0 gives no negedge event, so the clk_word flops, whose clock is stopped in reset, were never reset and 68 of 90 outputs read unknown. The testbench starts rst_n unknown and asserts it 1 ps later. The design did not change. A missing reset of the TAPS pre field left no unknown output, because nothing read it, so the test now reads every register once after reset.

### 9.3 TAPS write lost

A TAPS write made before the word-clock reset was released never landed, so the model's final eye ran at pre 0 and post 0 while the search had chosen pre 1 and post 19. The testbench now waits four word clocks, reads TAPS back and stops on a mismatch.

### 9.4 Delayed assignments in Verilator

`always @(a) b <= #30.5 a;` with changes 10 ps apart gave only the first edge. The model's delay lines work in whole ticks, and data edges carry their crossing time as a real number.

### 9.5 Edge shape of the driver model

A raised-cosine edge built from the 20 to 80% time made the model's eye 18% taller than the transistor lane's at ss. The model now uses the whole measured pad edge as a table, slow tail included, and per-window mux delays and per-group bus delays.

### 9.6 Sampler clock to output at ss with doubled wire load

The first sign-off run stopped the lane bench at ss with doubled wire load in its model step, because the parameter run looked for the sampler's q within one UI of its firing edge and q came 75.8 ps after it. The search window and the model's range check are now two UI, and the model step at that corner then ran through (model far eye 99.3 mV, loopback on the model without error).

### 9.7 Computed code map

tx_codemap was a case table of the 719 valid settings, written by a generator from `benches/codemap.py`. Synthesised alone it made 1,295 generic cells in Yosys, against 4,167 for the whole of tx_logic, and the flow's detailed routing costs about a quarter of a CPU second an instance (design review, R36). The table is now replaced by the rule it was built from. The search in `benches/codemap.py` never backs up on any of the 988 settings that can be built (`tests/test_codemap.py` enumerates them), so the map is one pass over the groups. Groups 0 to 7 take the idle sets, pre[2:1] and post[4:2] in steps of 4 half-units, and pre[0] and post[1:0] go to groups 8 to 10.

The counts below come from Yosys 0.69 on the RTL, one run each before and after the change, with `read_slang` on every file in `rtl/` and `synth -top tx_logic; stat` (and the same on tx_codemap alone with `--top tx_codemap`).

| Module | Before (generic cells) | After (generic cells) |
|---|---|---|
| tx_codemap alone | 1,295 | 108 |
| tx_logic | 4,167 | 2,905 |

The codemap_equivalence case of the logic bench compares all 1,024 settings with `benches/codemap.py` and found them equal (719 valid), so the selects of every valid setting are unchanged. The flow has not been rerun on the smaller logic, so its instance count and CPU time are not yet known.

## 10 Channel

### 10.1 Channel sections were a 42 Ω line

The dielectric branches added 270 fF beside the 100 fF of each half arm, so the image impedance of a section was 40.5 to 43.3 Ω from 1 to 8 GHz. The series arms are now 1.19 times and the shunt arms 1/1.19 times their old values, which keeps each section's loss and delay and gives 48.2 to 51.5 Ω with 13.97 dB at 8 GHz (`benches/channel.py`, schematic).

### 10.2 Singular matrix with a shorted section

Driving a section from an AC voltage source with the far end shorted put an inductor straight across the source, and ngspice stopped on a singular matrix. The image-impedance run drives each port from a 1 A AC current source with a 1 TΩ leg to ground.

## 11 Crossed corners

### 11.1 Crossed-corner netlist lacked cells

The zcomp bench failed at three crossings with "does not define tx_predrv", because the crossed-corner runner gave it only tx_zrep and tx_sacmp. The runner now takes each bench's cells from the sign-off configuration for the same command, and the reruns passed.

### 11.2 First runs at ss and -40 °C

The first aperture runs did not bracket the decision step that the coarse sweep found, the first driver run at ss and -40 °C failed its settling check (0.84 mV over 10 ps against 0.66 mV), and the first zcomp run there stopped on a singular matrix in the trim cells. Each bench was revised, and the reruns at all four crossings passed (`doc/corners.md`, section 3).

## 12 Simulation cost

### 12.1 Breakpoints of the bench sources

The whole `.ci/run` used 209.3 CPU minutes against the 200 of the architecture, section 6. ngspice's statistics (`rusage all`) on the first 1.5 ns of the typical loopback start deck showed 857 timepoints where its 2.5 ps limit needs 600, and 92% of the CPU in the device load. ngspice sets a breakpoint at every corner of a PULSE or PWL source and restarts its step at a tenth of the last one after each, and the eight 4 GHz phase sources put a corner every 7.8 ps. In the loopback start deck the phases and the four lanes are now behavioural sources without corners (`benches/sources.py`): a tanh of a sine with the 10 to 90% edge of the old linear edge, held at its first level until its first edge, and ngspice's `pwl()` of time. The typical loopback start bench (schematic) then took 601 CPU s against 817 s (single runs side by side), with the same latency of 17 bits for both starts, no error, no slip and sampling offsets within 0.0001 UI. In the first sign-off run with them it took 620, 594 and 861 CPU s at tt, ss and ff against 866, 840 and 1,082 CPU s before.

### 12.2 Breakpoint-free lane decks failed at ff

The same sources in the lane and loopback decks (schematic, single runs at one corner each, against the last sign-off run) took the typical lane from 1016 to 748 CPU s (far eye 103.7 against 104.9 mV, 0 errors) and the typical loopback from 979 to 611 CPU s, and at ss with doubled wire load the lane ran with 0 errors and a 99.7 mV eye. At ff the first sign-off run with them stopped both decks: ngspice warned of a singular matrix at an internal node of a device in tx_ckbuf and gave up at 87.5 ps with a time step of 6e-24 s. Phases held until their first edge moved the stop to 482 ps. Eighteen trial runs of 0.7 to 3 ns of the fast lane deck followed (a smaller gmin, rshunt, integration by gear, the default sparse solver instead of KLU, an RC of 5 and 10 ps at the source nodes, no source resistor, tanh edges of 22 and 35 ps, and pulse phases with `pwl()` data): fifteen stopped the same way, with the singular matrix at a different node each time, and the three that ran through (0.7, 2.5 and 3 ns) were too short to show that they would not. The deck with PULSE and PWL sources ran the same 3 ns through. Without breakpoints the trapezoidal rule rang at the phase input node, ±0.1 mV from one step to the next, because no breakpoint restarted it with a backward-Euler step; what makes the fast deck fail was not found. The lane and loopback decks keep PULSE and PWL sources. Phases with 31 ps edges on a common grid of corners ran the 3 ns at ff for 15% less CPU than the old sources, too little for a change of the stimulus. When the CPU budget needed it, two grid forms were run through whole lane decks: phase edges of exactly 31.25 ps with every source corner on a 31.25 ps grid, and each phase edge as two 31.25 ps segments with a corner at its 50% crossing. Both ran at tt and ss with 0 errors, the far eye within 1.5 mV and 18.1 against 24.7 accepted time points a UI (510 against 635 CPU s at tt, 476 against 632 s at ss, side by side), and both stopped the fast lane deck on "timestep too small" with a singular matrix at vdd_ip_inner, at 3.92 and 7.60 ns. On a 31.25 ps grid the 5 ps steps cross the phase ramps and the switching of the kit inverters, which the old 10 ps edges kept between two corners, and at ff such a step left the deck at a point where every retry was singular (also with 50 Newton iterations a step). The decks keep the old sources.

### 12.3 Shorter tails and a smaller model build

In place of the breakpoint-free lane decks, the deck tails are cut to what the analysis needs (`benches/lane.py`): the lane slices floor(150.7 + tail - phase) bits and needs 151 + latency of them, so 26 UI serve a latency of up to 24 UI (20 to 21 UI measured), and the loopback needs 24 + latency + 127 bits in whole words after the data start, so 44 UI give at least 23 words, 184 bits, at any ck2g phase (needed: 178 at the measured 27 bits; the typical, slow and slow doubled-wire-load ck2g edges of the last run came 1.6 to 2.0 UI after the data start). The decks now run 195 and 213 UI. Verilator unrolls no loop of more than eight turns in the model build, which made 3.0 MB of C++ in 37 CPU s against 5.1 MB in 45 s in single builds, with the same figures on the test parameters; in the sign-off runs, with eight benches side by side, the build took 42 to 44 CPU s before and after, so the saving there is within the noise.

The clean-clone `.ci/run` with these changes passed in 32 minutes on 8 cores and printed 188.9 CPU minutes: the lane benches took 66.2 CPU minutes, the loopback 60.9, the loopback start 32.0 (579, 556 and 788 CPU s at tt, ss and ff), the model bench 12.4 and zcomp 14.2. Each of these is still over its own budget in the architecture, section 6, and stands in `signoff/pending`. The lane's far eyes (schematic) were 104.8, 98.2, 98.9 and 109.7 mV at tt, ss, ss with doubled wire load and ff, within 0.2 mV of the run before, with 0 errors, and the loopback figures were the same as before. A second clean-clone run, after the loopback start source lines were passed whole (the same deck text), printed 185.3 CPU minutes in 31 minutes with the same figures: lane 64.5, loopback 58.5, loopback start 34.0, model 12.3 and zcomp 12.9 CPU minutes; the spread between the two runs is that of eight benches side by side.

### 12.4 Cost of the lane deck

The first lane cost 4.9 to 5.6 CPU seconds a simulated UI at a 2.5 ps step (9.9 at 1 ps). In the last two sign-off runs the typical lane deck with the supply network took 3.45 and 4.15 CPU s a UI, 3.29 and 3.96 at ss, 2.76 and 3.43 at ss with doubled wire load and 3.96 and 4.61 at ff, over 195 UI, with eight benches side by side; a single typical run of the same deck with an earlier form of the network took 3.83 (schematic). What was tried is listed below, in the order of the runs.

| Change | Effect on the deck's CPU | Kept | Section |
|---|---|---|---|
| KLU in place of the default sparse solver | a third less | yes | 2.3 |
| reltol, abstol, vntol and bypass | less than 10% on the iteration count | no | 2.3 |
| 2.5 ps in place of 1 ps maximum step | about half | yes | 2.5 |
| 5 ps in place of 2.5 ps | 23% less, eyes within 1.7% | yes | 2.7 |
| shorter start and tails, 218 to 195 UI | 11% less | yes | 2.8, 12.3 |
| phase and bit sources without breakpoints | 26% less at tt, stopped at ff | no | 12.2 |
| phase edges on a common grid | 15% less at ff | no | 12.2 |
| 5 ps step in the loopback start deck | 38 and 43% less at tt and ss, stopped at ff | tt and ss | 23 |

Device evaluation is 92% of the CPU, at about 9 µs a device and Newton iteration, so one CPU second a bit would need a quarter of the devices or of the iterations. The driver and pre-driver hold 1,937 of the lane's 3,988 instances and no element of them merges without changing the circuit (section 4.15), so the lane cost stays in the pending list. The loopback start bench first stopped at a 5 ps step at tt and ff. It now runs at 5 ps at tt and ss and keeps 2.5 ps at ff (section 23).

### 12.5 One model binary

Every model and lane bench compiled the Verilator model for itself, 40 to 47 CPU s each, nine times in a sign-off run and once more in the unit tests. `make model-binary`, which the unit tests and the sign-off run depend on, builds it once and records the SHA-256 of the build command and of every source. A bench uses that binary only when the digest matches the sources it sees, and otherwise builds its own, as it does in a copy of the project. Two targets started together in one clone once raced on the same build folder (section 16.2), so a build now runs in a private folder under the lock `build/model.lock` and is renamed to `build/model/` plus the first 16 characters of the digest only when it passes. A second build of the same sources reuses it.

A clean-clone `.ci/run` with these changes passed in 34 minutes on 8 cores with SIGNOFF OPEN, 49 of 55 specification items passed and only the six flow rows open, all pending, and printed 197.6 CPU minutes. The lane benches took 63.6 CPU minutes, the loopback 63.2, the loopback start 32.4, the model bench 16.0 at four corners and zcomp 18.8 at four corners. The rows at ss with doubled wire load added a model and a zcomp run (3.5 and 4.5 CPU minutes), the supply network added about 8% to the loopback decks against the run before, and the shared binary saved about 6 CPU minutes. The next clean-clone run, after the benches' instance counters and time averages were merged, gave the same figures and the same verdict in 29 minutes and printed 164.8 CPU minutes (lane 53.0, loopback 52.4, loopback start 26.7, model 13.9, zcomp 15.8), so CPU figures on this machine spread by about a fifth from run to run, and the budget is judged by the higher one.

### 12.6 Where the lane deck's CPU goes

ngspice's statistics (`rusage all`) on the typical lane deck, after the calibration blocks joined tx_top (section 14.1), gave 24.7 accepted time points a UI over 195.2 UI with 4 rejected, 4.2 Newton iterations a point and 90.0% of the analysis time in the device load (5.1% factoring, 1.1% solving, 2.4% truncation error). The loopback deck gave 24.6 points a UI and 4.4 iterations a point. The deck holds 3,060 BSIM-CMG instances, and every instance is evaluated at every iteration, so the shares of device evaluations are the shares of the instances, given in the table below (about 10.5 µs of CPU an evaluation).

| Part of the lane deck | Transistors | Share |
|---|---|---|
| tx_sst | 636 | 20.8% |
| tx_ser84 | 504 | 16.5% |
| tx_predrv | 486 | 15.9% |
| tx_lbdes | 390 | 12.7% |
| Kit flops, 8 launch and 8 loopback capture | 384 | 12.5% |
| tx_lbsamp, four | 256 | 8.4% |
| tx_mux41, three | 228 | 7.5% |
| tx_ckbuf | 128 | 4.2% |
| Kit inverters of the phases, data and reset | 34 | 1.1% |
| tx_lbbuf | 14 | 0.5% |

The loopback blocks stand idle in the lane deck and take 21.6% of its evaluations, and tx_sst stands idle in the loopback deck and takes 20.8%. Both decks held the whole slice when this was measured, and both blocks have since been left out of the deck that does not use them (section 22). The same decks took up to 50% more CPU with other jobs on the machine (the loopback start deck 422 against 631 CPU s), so CPU figures are only compared between runs side by side.

### 12.7 Both loopback starts in one run

The loopback start bench ran one deck for each lb_en start. It now runs both in one deck: lb_en rises, the first start's words are compared, lb_en falls for at least one ck2g cycle and rises again one 4 GHz cycle later against ck2g, and both starts are compared at the first start's latency, so a change of alignment is a slip. This saved only 4.7% of the time points, because each start still needs its own eleven words and the gap costs 0.55 ns. The first rise was then moved one ck2g cycle earlier, just after rst_n, with the phases starting at 100 ps, and the deck runs 192 UI. At tt the bench took 416.8 CPU s against 451.2 s side by side, with latency 17 for both starts, 0 errors and 0 slips, and 506.7 and 596.2 CPU s at ss and ff (schematic, single runs). Its first run crashed in the settle figure, because the first word after the earlier rise reached 8 bits before the stream's first bit. The settle figure now judges only bits of the stream.

### 12.8 Shorter block decks behind the model

The driver edge and select decks start 150 ps after time zero and hold each level 2 UI before its edge (16 bits and 38 UI against 24 and 47), the replica current sweep measures codes 0, 1, 2, 4, 8, 16, 32 and 63 and builds the 64-code table leg by leg (code 63 must match the sum of the legs within 0.1%), and the driver conductance deck goes straight to gmin stepping at each code, because Newton from zero fails at every code. The model step took 105.8 against 138.3 CPU s at tt and 115.1 against 162.1 s at ff, side by side. Bus delays moved by at most 0.11 ps, edge tables by 0.25% of swing and the replica tables by 0.05%, and the model's codes, taps, wake, Zout and de-emphasis stayed the same (far eye 107.005 against 106.953 mV at tt, model). One deck for the all-main and the select runs was tried and took 110.0 CPU s against 101.0 s for the two, because the four samplers that load the loopback buffer in the all-main part stay in the circuit for the select part, and the select switch moved the pre and post edge tables by up to 2.4% of swing, so it was not taken. The clock deck keeps its eight periods, because seven moved the mux window delays by 0.35 ps and fewer left a window with no rising edge on the PRBS stretch.

### 12.9 Sign-off run pinned to two cores

A clean-clone `.ci/run` pinned to two cores with `taskset -c 0,1` and an empty HOME, after the cuts of sections 12.6 to 12.8 and the precursor and zcal benches, ended in 84.6 minutes and printed 161.9 CPU minutes (commit 87caddc). The lane bench took 43.0 CPU minutes against its 48, and the loopback (46.4 against 42), loopback start (30.8 against 18), model (15.8 against 12) and zcomp (17.1 against 12) benches stayed over theirs. With the flow (12) and the four faults (24) the run would need about 198 CPU minutes against 180, so the pending list keeps the room that is missing. An earlier pinned run of the same benches, stopped by a restart of the machine after its first lanes, took 1,141 and 1,084 CPU s for the lanes at tt and ss against 540 and 527 in the finished run, with the same figures, so CPU figures on this machine spread by up to a factor of two between runs, and a slow CI machine would need up to twice the wall time.

### 12.10 Sign-off run pinned to two cores with the flow and the faults

A clean-clone `.ci/run` of commit 3205b42, pinned to two cores with `taskset -c 0,1`, with a copy of the shared documents beside it, an empty HOME and CI=true, ended SIGNOFF PASS in 71.9 minutes (4,311 s) and printed 138.4 CPU minutes. It was the first whole run with the lean decks (section 22), the loopback start deck at a 5 ps step at tt and ss (section 23), the logic's flow and all four faults (sections 20 and 21). The lane bench took 36.4 CPU minutes (553, 531, 506 and 594 s at tt, ss, ss with doubled wire load and ff), the loopback 35.5 (523, 504, 503 and 600 s), the loopback start 15.9 (236, 221 and 497 s), the model 10.5, zcomp 11.1, the flow 17.0 and the four faults 4.4, of which the flow's run to its read-back took 119 s. The lane, loopback start and zcomp benches stay over their budgets in the architecture, section 6, and stand in `signoff/pending`. Against the pinned run of 87caddc the zcomp bench, whose deck and code did not change, took 35% less CPU with the same figures, which is the spread of this machine between runs rather than a saving, so part of the lane's and loopback's drop may be that spread too.

### 12.11 Same sources, over the run budget

A clean-clone `.ci/run` of commit 7d614f7, pinned to two cores with `taskset -c 0,1`, with a copy of the shared documents beside it, an empty HOME and CI=true, ended SIGNOFF PASS, 71 of 71 rows and 4 of 4 faults, in 98.5 minutes and 186.2 CPU minutes, over the 90 minutes and about 172 CPU minutes of the architecture, section 6. Its circuits, benches and logic are those of fd2c705, whose pinned run took 63.9 minutes and 120.3 CPU minutes, and a datasheet written from its run folder with `benches/datasheet.py --no-plots` differs from the one of fd2c705 only in the run folder and run note, so every figure repeated. Every bench took 1.4 to 1.8 times the CPU of that run: the lane 41.4 against 27.9 CPU minutes, the loopback 35.1 against 24.5, zcomp 16.2 against 9.2 and the flow 22.1 against 12.1. The same work took longer throughout, which points to the speed of the machine on the day, the spread of section 12.9, rather than to the design; the machine's load was not logged, so this is not proved. No fix was made; the total stands in `signoff/pending` under budget_cpu_total, because the run holds its 90 minutes only on a machine as fast as that of fd2c705's run.

## 13 Slow corner with doubled wire load

### 13.1 Rows and margin table

Every margin with a row at ss has its own row at ss with doubled wire load: output impedance, de-emphasis range and step, model far eye and wake, comparator offset and the impedance at the worst trimmed offset, loopback sampling offset, the model's agreement and the bit counts. The tx_lbdes re-latch setup and hold (at least 10 ps) and the word setup and hold on ck2g (at least 50 and 10 ps, the setup from 200 of 250 ps) have rows at every corner as well. These rows make the sign-off run the model and zcomp benches at ss with doubled wire load too, 3.0 to 3.5 and 3.6 to 4.5 CPU minutes in the last two runs. The loopback start rows stay at the three corners, and `make wireload2x` runs them at ss with doubled wire load.

`make wireload2x` ran every bench at ss with doubled wire load side by side in copies of the project and printed one margin table (schematic, and model where a row says so). Every specification row was met. Three architecture budgets were missed, each in the pending list: the mux clock to output (28.98 ps against 20 ps), the pre-driver delay (66.49 ps against 35 ps) and the duty-cycle distortion at 53% phase duty (22.37 ps against 15 ps). The smallest margins were the Zout linearity (2.83% against 3%), the pre-driver skew (1.92 ps against 2 ps) and the de-emphasis step (1.32 dB against 1.5 dB).

### 13.2 Wire load on nets driven by bench stand-ins

The block decks behind the model's parameters gave the nets that a bench stand-in drives (clock phases, lanes, mux outputs and lb_tap) no wire load, so a parameter run at wl 2 did not double them. Each of those nets now carries 0.15 fF times wl and cscale. In the next sign-off run, which also had the pre-driver's new junction areas (section 4.10), the model's fast-corner search chose post 21 in place of 20, and the fast lane's far eye was 112.8 mV against 109.7 mV (schematic).

### 13.3 Comparator trim step at ss with doubled wire load

The comparator trim step is 2.67 mV at tt, 2.02 mV at ss and 2.68 mV at ff, but 1.00 mV at ss with doubled wire load, where the zcomp bench and the model's parameter run agree. At that step the six-bit trim covers about ±32 mV against the ±60 mV of the plan. Every one of the 16 seeds still trimmed to 2.1 mV or less within codes 17 to 42 (zcomp, schematic), and the step stays in the pending list.

## 14 Calibration blocks in the slice

### 14.1 Replica never parked

The sequencer left zsel at 2 after reset, after every step, in idle and after a failure, so both replica copies drew current in every mode (1.70 and 1.71 mA at the typical codes, 0.149 pJ/bit), and the model asserted that zsel 3 never occurs. The replica is now parked with zsel 3 in every state outside the trim, pull-up and pull-down steps, the model takes zsel 3 as the parked state with no current, and tx_top holds tx_zrep and tx_sacmp on their own supply pin, which the lane and loopback decks tie to the inner IP rail through a 0 V sense source. In the typical lane (schematic, 127 PRBS7 bits, 0 errors) the parked blocks drew 1.11 µA on average and the energy was 0.3415 pJ/bit against 0.341 without them. The deck holds 4,312 instances against 3,988.

### 14.2 Comparator clocked on parked inputs after a time-out

A step time-out with a comparator decision in flight would have raised cmp_clk after the sequencer had parked the replica, so the comparator decided on inputs held at 0 V. The logic bench case for a step time-out failed this way. A time-out now aborts the decision in flight, as a start already did.

### 14.3 Short calibration bench

The circuit fault that must move a model row needs a bench of at most one CPU minute a corner. `benches/zcal.py` (bench `zcal`) measures tx_zrep and tx_sacmp on transistors at the corner, and the driver's conductance tables, and runs the logic's calibration on the model, which prints the model driver's Zout of each pad both ways at the codes found. The model's lane parameters that calibration does not read are fixed stand-ins written into its parameter file. At tt it found codes 25 and 24 and 49.46 to 49.81 Ω in 24 to 41 CPU s (schematic replica, model calibration), and 49.13 to 49.71 Ω at the other corners. A trial on a scratch copy with one trim leg of the zq replica at twice its resistance moved the codes to 32 and 32 and Zout to 44.42 to 45.08 Ω at tt.

## 15 Error-rate estimate

### 15.1 Single-pulse estimate

The error rate was taken at the best phase of one far-end pulse with 0.3 ps rms random jitter and 0.5 mV rms of noise, about 100 sigma into the Gaussian tails (log10 of -2765 at tt), and it carried none of the transmitter's own jitter. It is now a statistical eye of the model's far end (`benches/stateye.py`). Every ISI pattern of the pulse response is summed at each phase and threshold, the sampling instant is moved by the measured duty-cycle distortion and window skew as dual-Dirac terms convolved with 0.3 ps rms of random jitter, and 1 mV rms of receiver-referred noise is added. The jitter comes from a transistor deck of tx_ckbuf and the three tx_mux41 at 47% and 53% phase duty (`benches/jitter.py`), which only the model bench runs, at 19 to 27 CPU s a corner.

### 15.2 Distortion in each mux output alone

The main output rises late where mainb falls on time, and the other way round, so their difference shows only 0.72 ps of duty-cycle distortion at tt and 1.04 ps at ss with doubled wire load, against 11.5 and 13.6 ps on each output. The statistical eye takes the worse single output, which is pessimistic but matches the model, whose pads are both timed from one mux output. On the difference the eye at ss with doubled wire load would be 119.8 mV and 0.759 UI at 1e-12 against 101.0 mV and 0.564 UI.

### 15.3 Two measures of duty-cycle distortion

The serializer bench's `dcd_ps` is the spread of single-bit widths, which counts an offset between rising and falling edges twice (22.98 ps of width spread against 11.2 ps of edge offset at tt and 53% duty on the jitter deck). The statistical eye takes the edge offset as its dual-Dirac term. With the 22.4 ps width spread of the serializer bench entered as the edge offset instead, the eye at ss with doubled wire load is still 79.6 mV and 0.413 UI at 1e-12.

### 15.4 Depth of the random-jitter tail

Far below 1e-12 the estimate is set by random jitter 20 to 40 sigma out, and cutting the jitter distribution at 3, 6 or 12 ps gave log10 rates of -550.6, -475.2 and -446.9 on one pulse. The distribution is followed to one UI, and the printed rate is an estimate under the assumed jitter and noise only.

### 15.5 Jitter deck

The tx_predrv input stage alone loads the mux outputs like the whole pre-driver, within 0.003 ps on every jitter term at ss with doubled wire load, for 33 CPU s against 76. A 5 ps step stopped the fast deck on a singular matrix, so the deck keeps 2.5 ps, and the phases start at their steady levels, which saved 11 CPU s at ff with the distortion within 0.05 ps. Four periods of PRBS7 give most edge kinds once, so the window skew moves by up to about 0.6 ps with the pattern.

## 16 Use

### 16.1 First hour on a fresh clone

A fresh clone with an empty HOME showed that `make lane` set up nothing, that two targets in one clone raced on the model build and one of them failed with a pointer to a log the other had overwritten, that the lane printed nothing for 17 minutes, that `make wake` ran the transistor driver benches for 4.7 minutes, and that an empty PDK_ROOT ended in "ngspice exited with 1". Make now creates `build/venv` from `requirements.txt` under a lock, every signoff run of a target has its own folder, long transients print the simulated time every 5% (lines that start with `#` and hold no `=`, so sign-off reads no figure from them), `make wake` runs `benches/wake.py` with the block runs and the logic on the model alone (150 CPU s at tt), and `benches/kitcells.py` names a missing or wrong kit in one line at every bench's entry point.

### 16.2 Model build race

Two builds of the model binary into one folder at the same time left one of them failing on files the other was writing. Builds now take turns on a lock and rename a private folder into place (section 12.5).

## 17 Model at a pre-cursor setting

### 17.1 Pre-driver delay depends on the select

The model took every group's bus delay from a run with all 33 units on main (45 ps at tt). Each cursor's input stage in tx_predrv drives the pass trees of every group that selects it and the parked side of some others, so a group's delay grows with the units on its input stage. On transistors at tt a pre group of 2 units took 36 ps, a main group of the same size 43 to 44 ps and a post group 41 ps. A select deck at pre 3 and post 13 units (`driver_selects` in `benches/modelparams.py`) now toggles pre, post, main and drv_en each alone. Two load slopes for each pad side and direction are fitted against the all-main run (0.12 to 0.16 ps a half-unit fully on an input stage, 0.05 to 0.08 ps parked, at most 0.9 ps of residual at tt), and each select has its own pad edge tables and driver delay.

### 17.2 Complement-fed pad buses

padp's buses are fed by mainb, pre and post, and padn's by main, preb and postb, while the model timed every bus from the true mux output. The complement-fed buses were off by the mux's rise and fall difference (2 to 3 ps at tt). The mux model now gives an outb crossing with its own delay, and the block decks time each bus from the net that feeds it.

### 17.3 Agreement at pre 3 on the held-out stripline

On a held-out 2.5 ns stripline of 13.98 dB at 8 GHz (`tests/cases/channel_stripline.sp`, a connector 1.67 ns along, mostly dielectric loss) the transistor lane at tt with pre 3 and post 13 gave 53.8 mV (schematic, 127 PRBS7 bits, 0 errors). The old model gave 68.8 mV (27.9%) and the mended one 64.1 mV (19.1%). About half of what is left comes from the 16-bit preamble: on this channel the first compared bits still carry the state before the data through the long tail and the connector's reflection, and a short deck that reaches steady state gave 61.7 mV on transistors against 61.2 mV on the model. The project's own channel is not affected. The rest, 2 to 3 mV rms at bit centres, matches the mux window delays of the clock deck, which differ from the tx_ser84 slice by up to 2 ps.

### 17.4 Pre-cursor bench

The FIR search chooses pre 0 on the project's channel, so model and transistors are compared at pre 3 and post 18 (9 units) on a short deck (`benches/precursor.py`) of tx_predrv, tx_sst, pads, channel and termination, fed by kit-cell stand-ins for the six mux outputs, against the model fed by the crossings of the same stand-ins. At tt (schematic and model, 127 PRBS7 bits) the far eyes were 95.68 and 94.30 mV, 1.44% apart, against 2.5% with the model before sections 17.1 and 17.2.

### 17.5 Driver delay paired with the previous bit at ss

After the select mend the FIR search on the model chose pre 1 and post 18 at ss, where the transistor lane then gave 80.2 mV against the model's 101.8 mV (26.9%, schematic, 127 PRBS7 bits, 0 errors), while pre 0 and post 22 gave 98.7 mV on transistors. The mux outputs of the ss lane crossed within 1.3 ps of the clock deck's window delays in every window, and the lane data reached each mux 79 to 84 ps before its window, so the mux timing was not the cause. The driver edge deck ends with a single-UI bit, and at ss the delay from the mux output to the pad (about 62 ps) and through tx_lbbuf (102 ps) passes a UI, so pairing each edge with the first later edge of either direction took the previous bit's edge. This gave a driver delay of -11.4 ps against 3.6 ps and a tx_lbbuf delay of 84.7 against 102.0 ps at ss. Since each select has its own driver delay, the main groups then switched 15 ps early against the pre and post groups. Each edge is now paired only with the edge it causes. The search chooses pre 0 and post 22 at ss again, with 98.7 mV on transistors against 101.5 mV on the model (2.88%), and 99.1 against 100.2 mV at ss with doubled wire load (1.09%). tt and ff, whose delays stay under a UI, are unchanged. The pre-cursor bench at ss moved from 2.42% to 0.95% at pre 3 and post 18 (88.1 and 87.2 mV).

## 18 Channel length

### 18.1 Fixed step span and tails

The model kept 3 ns of the channel's step response and the lane deck a 26 UI tail, both fixed for the project's channel, so a 2.5 ns stripline stopped the model step ("channel step still moves by 478.6 mV in its last nanosecond") and then the lane analysis ("alignment -54 leaves no 127 bits after the preamble"). `benches/channel.py` now measures the latency from the step response, doubling the span until the step settles (544.8 ps on the project's channel, 2538.9 ps on the stripline). The model keeps the latency plus 2.5 ns of step and the lane deck a tail of the latency in UI plus 15.5 UI, rounded up. The loopback path has no channel, and its tail serves a latency of up to 33 bits (27 measured). `LANE_CHANNEL` runs the benches on another channel file, which sign-off never does.

### 18.2 Energy window on a long channel

The energy window is placed in far-end time, so on a long channel it covers launches past the sent bits. The project's channel is not affected.

## 19 Margin scan

### 19.1 Scan runs

`make margin-scan` (`benches/marginscan.py`) measures the blocks at the corner, runs the logic on the model through bring-up, calibration and the FIR search, and then steps every swing and post at one pre with the logic's calibrated codes. Each cell is the far-end eye over 0.40 UI of 127 PRBS7 bits, measured by the function the FIR search uses, against 40 mV. A setting whose main weight is not above post is refused by the logic and printed as not applied, and the scan fails if the logic and the code map disagree on any cell. The bathtub is read from the statistical eye of the pulse response at the chosen taps, with the jitter deck's terms at the same corner, at the threshold where the rate is lowest.

The run at ss with doubled wire load was made twice, first on the state just before commit 17db8ad and then on that commit, with the same map and figures, and the run at tt on the earlier state. That state differed from the commit only in the plot labels and in input checks that the runs passed. They ran one at a time, with other benches running beside them. Every figure comes from the model, and the bathtub figures are estimates under the assumed 0.3 ps rms of random jitter and 1 mV rms of noise. `doc/margin_map.png` and `doc/bathtub.png` come from the second run at ss with doubled wire load, and the figures of both corners are listed below.

| Figure | tt | ss, wire load 2x |
|---|---|---|
| Scan pre | 0 | 0 |
| Cells passing, failing, not applied | 47, 56, 25 | 46, 57, 25 |
| Passing posts at swing 0, 1, 2 and 3 (half units) | 12-29, 12-24, 11-21, 9-13 | 13-29, 13-25, 11-21, 9-13 |
| Taps chosen by the FIR search (pre, post, swing) | 0, 21, 0 | 0, 22, 0 |
| Far eye at the chosen taps, final run, and its margin over 40 mV (mV) | 107.0, 67.0 | 100.2, 60.2 |
| Far eye of the chosen cell in the scan, and its margin (mV) | 112.2, 72.2 | 104.3, 64.3 |
| Bathtub opening at 1e-12 and 1e-15 (UI) | 0.598, 0.583 | 0.567, 0.551 |
| Bathtub floor (log10) | -549 | -467 |
| CPU of `make margin-scan` (s) | 173.7 | 183.3 and 218.6 |

Every row passes over one contiguous span of post. Below the span the post cursor leaves too much of the channel's loss, and above it the driver over-equalizes. A run at tt with `PRE=3` on the earlier state gave 30 passing cells, 62 failing and 36 not applied, with no passing cell at swing 3.

The chosen cell of the scan reads 4 to 5 mV above the final run's far eye at the same taps. The two eyes are taken from different records of the model, each after its own settling time, and the cause of the difference was not examined.

## 20 Planted faults

Each fault is a patch under `tests/faults/` that the sign-off run applies to a copy of the project, and each is aimed at a short bench, because a fault reruns its row at every corner of that row. The figures below come from `signoff sim` runs of the bench on a scratch copy with the patch applied and on the clean tree, one corner at a time with its doubled-wire-load run beside it. CPU seconds are the bench's own figure for one corner.

### 20.1 Replica trim leg of the wrong weight

The patch of fault_circuit_model gives the trim5 leg of the pull-up copy at the zq pin in tx_zrep the half-unit resistor of tx_sst (4723 Ω a unit in place of 2362 Ω), so that leg carries about half its weight. Every code that sets bit 5 then reads weak on the replica, and the pull-up search runs past the code the driver needs. The row model_calibration_zout catches it at ss, where the calibration needs codes above 32. The typical and fast corners calibrate below code 32 and are not moved.

The table below gives the zcal bench's figures (replica and comparator on the schematic, calibration and Zout on the model).

| Corner | Codes, clean | Zout, clean | Codes, fault | Zout, fault |
|---|---|---|---|---|
| tt | 25 / 24 | 49.46 to 49.81 Ω | 25 / 24 | 49.46 to 49.81 Ω |
| ss | 47 / 41 | 49.13 to 49.61 Ω | 59 / 54 | 43.04 to 43.34 Ω |
| ss, wl 2 | 46 / 41 | 49.61 to 49.71 Ω | 58 / 54 | 43.04 to 43.79 Ω |
| ff | 10 / 10 | 49.28 to 49.60 Ω | 10 / 10 | 49.28 to 49.60 Ω |

With the shared model binary the bench took 23.8 CPU s at ss clean (20.2 at ss with doubled wire load), and 25.5, 23.0 and 27.2 CPU s at tt, ss and ff with the fault. The first runs, in a tree without the binary, built the model first, which added 37 to 48 CPU s a corner.

### 20.2 Pre-driver skew bench and the oversized loopback tap

The timing budget matches the padp and padn gate buses within 2 ps. The bench `driver` runs `benches/driver.py --edges`, which is the code table and the edge run of the full driver bench and nothing else, so its figures are those of the full bench at the same codes. At tt the full bench and the short one both gave 1.22013 ps of skew at codes 25 / 23, in 85.8 and 37.2 CPU s. The own rows predriver_skew (tt, ss and ff) and predriver_skew_wl2x (ss with doubled wire load) hold the skew at 2 ps.

The patch of fault_circuit draws the data pmos and nmos of the loopback tap NAND2 in tx_predrv at 20 fins in place of 2. The tap sits on main_i, inside the input stage that feeds only the padn buses, and nothing on mainb_i matches the added gate fins, so every padn bus lags its padp bus. The table below gives the skew (schematic) and the bench's CPU.

| Corner | Skew, clean | CPU s, clean | Skew, fault | CPU s, fault |
|---|---|---|---|---|
| tt | 1.22 ps | 37.2 | 5.53 ps | 38.0 |
| ss | 1.72 ps | 44.2 | 7.46 ps | 40.5 |
| ss, wl 2 | 1.92 ps | 44.3 | 7.55 ps | 40.8 |
| ff | 1.08 ps | 42.0 | 4.49 ps | 37.6 |

The clean design meets the row at ss with doubled wire load by only 0.08 ps. Other slips were tried first at tt and were not taken, because they moved the skew too little: padn group 11 of tx_sst drawn as a full unit gave 2.20 ps, padn group 1 drawn with 8 units 2.38 ps, the padn bus pmos of the idle-high groups drawn at the nmos size 1.77 ps, and padn group 0 drawn with 6 units 1.22 ps.

### 20.3 Replica left unparked after a pull-down end

The patch of fault_logic drops the park from the branch of tx_seq that ends the pull-down step at code 63 without a crossing. The sequencer still fails with status 4, but zsel stays at 1 and the replica keeps drawing current. The logic bench's pulldown_end case fails on its park check ("zsel 01 after the failed step"), so logic_bench_failures reads 1 against 0 on the clean tree, with 27 cases in both. The bench took 39.1 CPU s clean and 36.9 CPU s with the fault, of which the Verilator build of the testbench took 24.5 and 22.6 s.

## 21 The logic's flow

The logic is placed and routed by the kit's stock OpenROAD-flow-scripts flow on ASAP7, which `flow/flow.sh` runs with the design configuration `flow/config.mk` into a folder that its caller names. The constraints are `flow/tx_logic.sdc`, and the hooks `flow/pre_cts.tcl` and `flow/post_cts.tcl` prepare the clock tree and finish it, reading the constraints back from the timer before any routing (`flow/readback.tcl`). The bench `benches/flow.py` runs the flow, judges the routed design at each corner with `flow/slack.tcl`, and is the bench `flow` of the sign-off configuration, with the layout fault `fault_layout`. `make flow` runs it into `build/flow` and `make layout-png` draws `doc/layout.png` from its GDS. The constraints, the exceptions and their reasons are listed in the logic's README, section 8.

### 21.1 Settings

The settings that differ from the platform's are listed below.

| Setting | Value | Reason |
|---|---|---|
| CORNER | WC | synthesis maps at the slow corner, because the platform's default is the fast one |
| CORNERS | slow, fast (WC and BC NLDM Liberty, with the SLVT register views) | every step after synthesis times and repairs both corners |
| Derate | 0.95 early, 1.05 late, on cells and on nets | in the SDC, so every step and the bench read it |
| HOLD_SLACK_MARGIN | 10 ps | hold is repaired with margin at both corners |
| ADDER_MAP_FILE | none | see 21.2 |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.45 | at 40% and 0.60 the first detailed-routing pass of the earlier flow left 886 violations |
| Routing layers | M2 to M5, clocks M4 and M5 | M6 carries only the power grid |
| Power grid (`flow/pdn.tcl`) | M1 rails, M5 and M6 stripes, no M2 rails | the stock grid doubles the rails on M2, which takes a routing track in every row |
| DONT_USE_CELLS | the platform's list and every SLVT cell | SLVT stays on the 16 serial registers, set by an override because the platform sets the list after the design |
| FILL_CELLS | RVT and SLVT fillers | the filler placer needs SLVT fillers beside SLVT cells |
| SKIP_CTS_REPAIR_TIMING | 1 | `post_cts.tcl` repairs after its own changes |
| Detailed routing | the flow's defaults | reusing the pin access of global routing (`-no_pin_access`) took 554.9 CPU s against 556.1 s without it, so it was not kept |

### 21.2 Design failures

Each failure below was met in a run of `flow/flow.sh` on this machine, and the fix is in the committed flow.

The kit's full-adder map builds ripple-carry adders, so the checker's error counter (a 32-bit saturating sum of the mismatch count) took about 2.9 ns at the slow corner against the 2 ns word clock, with a worst slack of -877 ps after floorplanning. Without the map, Yosys's own lookahead adders left the worst register-to-register path of clk_word 360 ps inside the period at the same step.

With half the word period given to the outside at each end of the APB, the read path from paddr to prdata, which is combinational, missed by 393 ps at the slow corner. A quarter of the word period at each end leaves it half the period.

The tree builder crashed (signal 11 in its buffer characterisation) on the generated clock clk_word, which sits on the gate behind the divider register. `pre_cts.tcl` now deletes the generated clocks, builds the trees on the two root nets by name, and `post_cts.tcl` reads the constraints again once the tree is built. The port buffer that placement puts on clk_word made the tree builder skip the whole word net as already buffered (CTS-0105), so the port is put back onto the root net before the tree is built.

Timed on the nearest edges, the word crossings missed by 246 ps of setup (clk_word into the serializer registers) and 321 ps of hold (rx_word into rx_word_q) at the slow corner, because the word tree comes about 440 ps after the clk2g tree. The word crosses at the clk2g edge after phase 3, half a word clock from every clk_word edge, so both get a multicycle exception (the logic's README, section 8).

In a session with both corners the flow's repair mixes the corners' latencies of a generated clock. With the word port delays counted from clk_word at the divider, it saw hold misses of up to 287 ps at the word ports, which one corner alone does not show, inserted 958 hold buffers and stopped at its buffer limit (RSZ-0060). clk_word now leaves the logic from a leaf of its tree, and the word port delays count from a register on that leaf. The flow's repair still reports some such misses (141 ps at pslverr before the repair after the tree in the final run) and inserts 203 hold buffers there, while each corner alone meets hold.

Behind the clk2g tree (162 ps at the slow corner), d8 left the logic 273 ps after the ck2g edge against 200 ps. The d8 launch registers are made SLVT after the tree and take clk2g through one buffer at the pin.

Marking the swapped registers as not to be touched stopped hold buffering in front of them (RSZ-3009). The mark is gone, and the SLVT cells stay on these registers because every other step may not use SLVT.

The loopback window failed while ck2g was modelled by a BUFx2 at the pin: with 16 registers on the pin the clock edge took 130 ps and hold missed by 22 ps at the slow corner, and with the 16 registers behind one BUFx12f the routed design missed by 1.3 ps of setup and 9.9 ps of hold at the slow corner, because the repair could only add whole buffers of about 25 ps into a window of about 20 ps. ck2g is driven by the 20-fin LVT inverter of tx_ser84, which is sized for these 16 registers, so the pin now has a BUFx6f as its driving cell. The capture registers take clk2g straight from the pin and the launch registers through one BUFx4f there, which keeps the pin's edge sharp: with all 16 registers on the pin the slow corner's lb hold after the tree was -0.9 ps, and with the launch registers on their buffer +6.5 ps. lb is timed from an edge at the pin and no driving cell, because the window is stated at the pin.

The filler placer stopped on the SLVT registers (DPL-0050, no fillers for SLVT), so the SLVT fillers are listed beside the RVT ones.

The flow's own `make lvs` stops as installed, because the ASAP7 platform sets no CDL_FILE. The layout is not compared with its netlist, and no check depends on that comparison.

### 21.3 Results

The figures below come from the routed layout of `make flow` on this tree (with the computed code map), one thread, each corner timed alone on the parasitics that the flow extracted. A second flow run went on beside it for most of its time, so its CPU may be up to a third higher than alone.

| Figure | Value | Limit |
|---|---|---|
| Route violations, detailed router's report | 0 | at most 0 |
| Setup and hold slack, slow corner | +0.0132 and +0.0098 ns | at least 0 |
| Setup and hold slack, fast corner | +0.0288 and +0.0093 ns | at least 0 |
| Derate read from the routed design | 5% | at least 5% |
| Instances, fillers excluded | 4,380 | |
| CPU of the flow, and of detailed routing | 1,046 and 756 s | 30 CPU minutes for the flow |

`signoff sim signoff/kurbel_tx.toml flow --corner tt` gave the same six figures and judged the six rows met, in 985 CPU s of flow (727 in detailed routing), and the clean copy of the fault run below gave them in 992 CPU s (709), each beside another flow run for part of its time. Detailed routing took about 0.17 CPU s an instance. The first pass left 816 violations and later passes reached 0. The earlier version of this flow, on the table code map, had 4,724 instances and took 1,797 CPU s, 1,188 of them in detailed routing.

The layout fault `fault_layout` leaves the net derates out of the SDC. A scratch copy of the project, whose configuration held only the flow bench and this fault, was run with `signoff run --only faults`. In the patched copy the read-back after the clock tree found no derate on nets and stopped the flow, and the bench printed the read-back with a derate of 0% and exited 0, in 147 CPU s (131 s of flow). signoff then ran the clean copy's row, a whole flow, and judged the fault caught by flow_derate (0% against at least 5%). A bench that exits non-zero gives no value at all, which signoff counted as no catch in an earlier trial with a stand-in bench. The bench therefore exits 0 when the read-back stops the flow, and the rows of routing and slack are left without a figure, so they fail.

## 22 Lean decks

The lane and loopback decks each hold the blocks of the path that their mode uses, each loaded by its next stage, and an idle block only where one of their figures needs it. `circuits/tx_top.sp` stays the one parent of the leaf blocks. `netlist.derived` writes a copy of it into the run folder without the instances that the deck's list in `benches/lane.py` (LEFT_OUT) names, with the reason for each as a comment, and a name that tx_top does not place fails. The bench elements that a deck leaves out are listed beside them (BENCH_LEFT_OUT). A figure of a block left out comes from a short deck of that block alone, with the block's lines taken from tx_top as it places them. The decks are listed in the table below.

| Deck | Left out | Why | Figures of the blocks left out |
|---|---|---|---|
| lane | tx_lbsamp x4, tx_lbdes, the eight kit flops that capture lb | they stand still while lb_en is low | their current in the lane's state, added to the energy (lb_leak_ua, lb_leak_pj_bit) |
| loopback, driver off | tx_sst, pads, channel, far-end termination | they hold DC while drv_en is low | pad levels and the static current of electrical idle from an operating point; that current flows through a resistor across the inner rails in the deck |
| loopback, driver on (`make loopback DRIVER=on`) | nothing | the driver switches | |

tx_lbbuf stays in the lane deck as the load of the tap. The counts below come from the decks of the runs in section 22.8 (transistors are the BSIM-CMG instances of tx_top and the kit cells, which every time point evaluates; instances count an element with m once, as the budget does).

| Deck | Transistors | tx_top instances | Simulated UI | Transistors x UI |
|---|---|---|---|---|
| lane, whole slice | 3,245 | 4,312 | 185.2 | 601,000 |
| lane, lean | 2,407 | 3,422 | 177.2 | 427,000 |
| loopback, whole slice | 3,245 | 4,312 | 196.2 | 637,000 |
| loopback, driver off, lean | 2,609 | 3,044 | 188.2 | 491,000 |

The two decks are not merged into one. A deck that carried the mission and then the loopback with the driver off would hold every block for both parts, about 25 UI of start and preamble, 152 UI of mission with its tail, 16 UI after drv_en falls and 163 UI of loopback with its tail, some 3,245 x 356 = 1,155,000 transistor UI against 918,000 for the two lean decks, and the loopback bench has no model step to share.

### 22.1 Blocks left out of the lane deck

The lane deck saves the route (lb_route) and the four sampler clocks at the output of tx_ckbuf, and the bench fails when one of them moves by more than 5% of VDD over the compared bits. In every run they stood within 2 mV of ground. ck2g loses the clock pins of the eight capture flops and the ck2g input of tx_lbdes, and the launch flops still load it. The lane's energy over the same window came out at 0.342995 pJ/bit in the lean deck and at 0.34298 pJ/bit in the whole-slice deck at tt (the first runs of section 22.7), so the blocks left out drew nothing that the energy resolves besides their leakage.

Their current in the lane's state was first taken from two operating points (ck2g low and high) of exactly those blocks, with the route and the sampler clocks at the levels the lane deck held, rst_n released and a nodeset that keeps tx_lbdes cleared. Newton from zero met a singular matrix in the idle samplers, and at tt the second operating point failed every stepping method after the first had converged. A shunt of 1 TΩ at every node made both converge at tt (1.1704 µA), but at ff and -40 °C every stepping method failed, for the samplers, for tx_lbdes and for one kit flop alone. The current now comes from a 3.1 ns transient from zero of the same blocks with the lane's reset and a running ck2g, as the mean over the last two ck2g cycles, which must agree within 5% or 0.1 µA (4.6e-6 pJ/bit), and tx_lbdes must still be cleared. The transient gave 1.179 µA at tt against 1.170 µA from the operating point, and 15.909 µA against 15.912 µA at ss with doubled wire load. It costs about 10 CPU s.

### 22.2 Idle driver of the loopback deck

Before the loopback deck runs, one operating point of tx_predrv and tx_sst, placed as tx_top places them, with drv_en low, lb_en high, the selects and codes of the loopback deck, the cursors at rest, and the pads, channel and termination of the lane deck, gives the pad levels, the gate-bus levels and the static current of electrical idle from a supply of tx_sst's own. The deck carries a resistor of VDD over that current across the inner rails, so the supply network sees the same static load, and the bench fails when a gate bus in the deck sits more than 5% of VDD from its operating point. The printed supply current is the deck's mean, the resistor's share included.

The whole-slice deck printed the pads at 0.342 V at tt as the mean from the first ck2g edge. In that deck the pads and the centre tap charged from zero, through 0.176 V at 1 ns and 0.304 V at 2 ns to 0.3516 V from 8 ns on, so the mean was low. The operating point gives 0.3516 V, the level the transient settles to, and the supply current falls from 9.21 to 9.11 mA for the same reason.

The first fast loopback deck without tx_sst stopped at 7.3 ps on a singular matrix at vdd_ip_inner, where the step had grown from 1 ps to 4.4 ps while every node of the slice charged from zero. Runs of the first 0.3 ns showed the cause to be numerical. A resistor of 105 Ω across the inner rails ran through the 0.3 ns, one of 78.3 Ω (the idle driver's at ff) stopped at 7.5 ps, 0.1 pF across the rails and integration by gear stopped as well, and a source with a corner every picosecond for the first 30 ps, which drives only its own resistor, ran through with no singular matrix at all. Every deck of the lane bench now has that source, and all eight corner runs of section 22.8 ran through with it.

### 22.3 Deck length

The first ck2g edge comes at 0.688 ns, 0.59 ns after the first phase edge, so the stream now starts one ck2g cycle earlier, 0.575 ns after time zero in place of 1.075 ns, with its first word on that edge. The decks run 177.2 UI (lane) and 188.2 UI (loopback) in place of 185.2 and 196.2: 9.2 UI of start-up, the 16-bit preamble, the 127 compared bits and the tails. The lane tail is the longest lane latency that the channel in use allows (22 UI on the project's channel) and 3 UI for the bit phase. The loopback tail holds 22 words for its 27-bit latency at the latest ck2g phase. A shorter preamble would put the first compared bits and the energy window into the common-mode settling of section 22.4, and an earlier reset release was not tried, because the fast decks have stopped on changes of the stimulus before (section 12.2).

### 22.4 Energy window in launch time

The energy window started at the far-end arrival of the first compared bit, so it ran about 21 UI past the launch of the last sent word (9 UI past its departure from the pads), while the serializer repeated its last word at half the PRBS toggle rate. It is now placed in launch time over sent bits: 16 whole words from the third word of the stream, and the stream runs on for the window (19 words in place of 18). In the whole-slice deck at tt the old window gave 0.3372 pJ/bit and the new one 0.3430 pJ/bit.

With the earlier data start the window was first placed at the launch of the first compared bit and read 0.3473 pJ/bit at tt. The per-word supply current showed why: the common-mode charge of the channel and the far-end centre tap, which start at zero, raised it by up to a third in the first words, as in the table below (mA, mean over each ck2g word of launch time, tt, schematic).

| Word of the stream | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 to 17 |
|---|---|---|---|---|---|---|---|---|
| Data start at 0.575 ns | 10.38 | 9.80 | 9.09 | 8.48 | 8.07 | 7.97 | 7.82 | 7.03 to 8.24 |
| Data start at 1.075 ns | 9.79 | 8.59 | 8.22 | 8.06 | 7.87 | 7.89 | 7.79 | 7.03 to 8.25 |

The window therefore starts at the third word, 2.075 ns after time zero as the old launch-time window of the whole-slice deck did, and the deck runs on for 12.5 UI of pipeline after it. The decap's charge over the window is -0.09% of the charge drawn at tt.

### 22.5 Sampling offset after the aperture

The loopback bench picked the sampler with the largest clock offset and added the aperture afterwards. It now prints each sampler's clock offset and sampling offset (clock offset plus aperture, clock_offset_ui_0 to 3 and sample_offset_ui_0 to 3) and takes the sampling offset of largest magnitude, with its sign, as sample_offset_ui. The table below gives them from the runs of section 22.8 (UI, schematic), with the figure that the old pick prints from the same clock offsets.

| Corner | Clock offsets, samplers 0 to 3 | Aperture | Sampling offsets, samplers 0 to 3 | sample_offset_ui | Old pick |
|---|---|---|---|---|---|
| tt | -0.1586, -0.1587, -0.1581, -0.1584 | 11.73 ps | 0.0291, 0.0289, 0.0296, 0.0292 | 0.0296 | 0.0289 |
| ss | -0.2371, -0.2256, -0.2249, -0.2278 | 15.36 ps | 0.0086, 0.0201, 0.0208, 0.0179 | 0.0208 | 0.0086 |
| ss, wl 2 | -0.2099, -0.1885, -0.1873, -0.1903 | 18.61 ps | 0.0879, 0.1093, 0.1105, 0.1075 | 0.1105 | 0.0879 |
| ff | -0.0842, -0.0846, -0.0886, -0.0843 | 8.71 ps | 0.0552, 0.0548, 0.0508, 0.0551 | 0.0552 | 0.0507 |

The old pick took the sampler whose clock offset is furthest from the centre, which at every corner is the one that the aperture brings nearest to it, so it printed the best sampler. Every sampler still samples within 0.2 UI of the bit centre, and the worst is 0.1105 UI at ss with doubled wire load, against 0.088 UI printed before.

### 22.6 Bits compared

lane.prbs_bits, loopback.prbs_bits and precursor.prbs_bits printed the constant 127, so their rows could fail only by a crash. Each is now the count of bits compared: the lane and loopback benches compare up to 127 bits after the preamble and count fewer when either stream ends early, and the pre-cursor bench compares up to 127 whole bits of its far-end window on both eyes and prints the smaller count. A far end one bit short of the longest latency that the tail serves now prints 126 in the unit tests, where the bench stopped on an error before.

### 22.7 CPU

Both pairs below ran side by side on this machine on 2026-12-21, the whole-slice decks from a copy of bc17a99, the state before this section, and the lean decks from this state, each pair beside other jobs, and are compared only with each other (schematic, tt). CPU is the bench's own, as `make check` prints it.

| Bench at tt | Whole slice | Lean | Change |
|---|---|---|---|
| lane, bench CPU s | 713.5 | 544.9 | -23.6% |
| lane, deck CPU s a UI | 3.22 | 2.38 | -26.2% |
| lane, deck CPU s | 596.5 | 421.0 | -29.4% |
| loopback, bench CPU s | 602.2 | 472.7 | -21.5% |
| loopback, deck CPU s a UI | 2.89 | 2.26 | -21.8% |
| loopback, deck CPU s | 566.6 | 424.8 | -25.0% |

The deck's CPU fell as its transistors times its UI did (-29% and -23%). The model step, which the lane bench runs before its deck, is unchanged. Scaled by these shares, the pinned 43.0 and 46.4 CPU minutes of 87caddc would become about 32.9 and 36.4 against the 32 and 36 of the architecture, section 6, which only a pinned run can confirm. The operating point of the idle driver and the transient of the blocks left out of the lane cost 10 to 32 CPU s a corner.

### 22.8 Runs

Each run below is a `signoff sim` of one bench at one corner in its own folder, with two other of these runs and other jobs beside it, so its CPU is not a budget figure. The figures before are those of the pinned run of 87caddc (README, section 2), whose sampling offsets are the old pick. Every figure is schematic, and the model's far eye comes from the model at the same corner. Every row that these runs printed was met.

| Lane | tt | ss | ss, wl 2 | ff |
|---|---|---|---|---|
| Errors in 127 bits, before and after | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Far eye, before and after (mV) | 105.2, 105.19 | 98.7, 98.65 | 99.1, 99.14 | 113.2, 113.01 |
| Model against schematic, before and after (%) | 1.7, 1.73 | 2.9, 2.90 | 1.1, 1.06 | 0.03, 0.10 |
| Energy, before (far-end window) and after (launch window) (pJ/bit) | 0.337, 0.3430 | 0.315, 0.3200 | 0.320, 0.3253 | 0.380, 0.3863 |
| Current of the blocks left out (µA) and its energy (pJ/bit) | 1.18, 5.2e-5 | 15.91, 6.6e-4 | 15.91, 6.6e-4 | 0.113, 5.2e-6 |
| tx_zrep and tx_sacmp, before and after (µA) | 1.11, 1.10 | 23.6, 23.62 | 23.2, 23.23 | -0.02, -0.018 |
| Supply bounce, before and after (mV) | 4.53, 4.60 | 3.50, 3.57 | 3.30, 3.32 | 5.19, 5.26 |
| Simulated UI, before and after | 185.2, 177.2 | 185.2, 177.2 | 185.2, 177.2 | 185.2, 177.2 |
| Bench CPU s | 493 | 582 | 546 | 597 |
| Deck CPU s a UI | 1.99 | 2.45 | 2.31 | 2.55 |

| Loopback, driver off | tt | ss | ss, wl 2 | ff |
|---|---|---|---|---|
| Errors in 127 bits, before and after | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Sampling offset, old pick before, worst after the aperture (UI) | 0.029, 0.0296 | 0.009, 0.0208 | 0.088, 0.1105 | 0.051, 0.0552 |
| Aperture, before and after (ps) | 11.7, 11.73 | 15.4, 15.36 | 18.6, 18.61 | 8.7, 8.71 |
| tx_lbdes re-latch setup / hold, after (ps) | 91.5 / 86.0 | 74.0 / 98.8 | 56.9 / 111.2 | 101.5 / 76.4 |
| Word to ck2g setup / hold, after (ps) | 322.8 / 173.5 | 286.0 / 209.8 | 270.5 / 222.0 | 345.0 / 152.0 |
| IP supply current, before and after (mA) | 9.21, 9.11 | 7.48, 7.35 | 7.63, 7.50 | 11.82, 11.75 |
| Static current of electrical idle, operating point (mA) | 7.00 | 5.26 | 5.26 | 9.38 |
| tx_zrep and tx_sacmp, before and after (µA) | 1.03, 1.04 | 20.8, 20.76 | 20.9, 20.88 | 0.06, 0.065 |
| Supply bounce, before and after (mV) | 1.36, 1.38 | 0.95, 0.95 | 0.85, 0.85 | 1.62, 1.63 |
| Both pads, before (deck mean) and after (operating point) (V) | 0.342, 0.3516 | 0.314, 0.3279 | 0.314, 0.3279 | 0.367, 0.3731 |
| Simulated UI, before and after | 196.2, 188.2 | 196.2, 188.2 | 196.2, 188.2 | 196.2, 188.2 |
| Bench CPU s | 484 | 508 | 521 | 562 |
| Deck CPU s a UI | 2.31 | 2.41 | 2.54 | 2.63 |

The re-latch and word margins are those of the pinned run to its 1 ps rounding, and at tt within 0.01 ps of the whole-slice deck of section 22.7. The lane's bounce window starts at the launch of the first compared bit, now 0.5 ns nearer time zero, which raised the bounce by 0.02 to 0.07 mV: at tt the lean deck gives 4.47 mV from 2.075 ns on, where the old window started. With the driver on (`make loopback DRIVER=on`, whole slice, tt) the loopback ran 188.2 UI with 0 errors, a sampling offset of 0.0303 UI and 5.97 mV of supply bounce, against 5.91 mV in the single run of section 2.10, in 630 CPU s. The pre-cursor bench at tt printed 127 bits compared, far eyes of 95.68 mV on transistors and 94.45 mV on the model and 1.28% agreement, as before.

## 23 Loopback start at a 5 ps step

The loopback start bench (`benches/lbpath.py`) ran at a 2.5 ps maximum step because a 5 ps step stopped it at tt and ff (section 12.4). Two causes were found. The typical stop was a last step of about 1e-22 s at the end of the run, which a breakpoint before the stop time now prevents. The fast stop comes from nets and latch loops that resolve within one 5 ps step at ff, and no change of the deck made the fast deck run through reliably at 5 ps. The bench therefore runs at 5 ps at tt and ss and keeps 2.5 ps at ff.

### 23.1 Last step of a run

The typical stop at 6.6 ns was reproduced at 5 ps with the bench of commit 68205a7, whose first deck ended at 6.6 ns. The last accepted time point lay 9.8e-23 s short of the stop time, because ngspice sums the steps with rounding, and ngspice then tried a step of that length. No Newton iteration converged on that step, and the run ended on "timestep too small" at vdd#branch. A 1 ps trial of the present deck at ff ended the same way, 5.2e-23 s short of 3.2 ns, at vss#branch. The deck now holds a source corner 2 ps before the stop time (`Vend`), so ngspice lands on a breakpoint there and ends with steps of 0.2 to 0.8 ps. The first deck of 68205a7 with that corner added ran to its end at tt.

### 23.2 Fast corner

At ff the present deck stopped at 2.618 ns at a 5 ps step. The stop falls in the first start, with lb_en high, while ck0 rose and the SR latch of sampler 2 switched, and not in the lb_en-low gap between the starts. ngspice cut the step from 5 ps to 6e-24 s and ended on "timestep too small" at node ck90, which is only the first unknown in its node order to fail the test. At the last retry every node voltage and device value was NaN (`show all`), the first NaN appeared at this step (`set ngdebug`), and 40 Newton iterations a step gave the same stop at the same time.

A 1 ps run of the fast deck to 3.2 ns with every node saved gives the edges below, from 10 to 90% of the supply. A 5 ps step spans each of these edges, and the deck's sources have no corners at which ngspice would shorten the step.

| Nets at ff | Edge |
|---|---|
| ckd0 and ckd2, sampler clock outputs that tx_lbdes does not use | 2.4 ps |
| ckd3, lbin, clkb of the kit capture flops | 3.2 to 4.2 ps |
| sampler clocks ckf, bench phases ck0 to cks270 | 3.9 to 4.7 ps |
| qn0 to qn7, SR latch outputs opb and omb | 4.5 to 4.7 ps |

The trials below were single runs of the whole deck at ff and a 5 ps step (schematic). Each stopped at another place. Where ngspice reported a singular matrix, it named the internal drain node of a gate-load device (drain, source and bulk on one rail) in tx_ckbuf or tx_lbsamp, or a flop of tx_lbdes, which is where the factorization first met the failed values and not where they arose.

| Trial at ff | Result |
|---|---|
| deck as it was | stopped at 2.618 ns |
| 40 Newton iterations a step (itl4) | stopped at 2.618 ns |
| damped trapezoidal integration (xmu 0.45) | stopped at 2.03 ns |
| Gear integration | stopped at 0.35 ns in tx_ckbuf |
| pulse and PWL sources, with breakpoints | stopped at 1.41 ns in tx_lbsamp |
| no 100 Ω resistor behind the bench sources | ran through at -40 °C, stopped at 1.95 ns at -39 °C |
| 1 fF on each bench phase net | stopped at 6.04 ns in tx_lbdes at -40 °C, at 0.56 ns at -39 °C |
| tt at 25 and 26 °C, ss at 125 and 126 °C | ran through |

tx_ckbuf with the eight bench phase stages alone stops in the same way at ff. It was run for 100 ns with the timing of every source shifted in eight steps from 0 to 2.59 ps, with the results below.

| Reduced deck at ff, 100 ns | Stopped | Time points of a whole run |
|---|---|---|
| 5 ps, as in the deck | 4 of 8 | 20,000 |
| 4 ps | 1 of 8 | 25,000 |
| 2.5 ps | 0 of 1 | 40,000 |
| 5 ps, trtol 1 | 8 of 8 | |
| 5 ps, Gear of order 2 | 7 of 8 | |
| 5 ps, cshunt 1e-18 F | 6 of 8 | |
| 5 ps, no 100 Ω resistor | 3 of 8 | |
| 5 ps, gate-load devices of tx_ckbuf as capacitors | 2 of 8 | |
| 5 ps, INVx1 bench drivers | 1 of 8 | |
| 5 ps, 1 fF on each bench phase net | 0 of 8 | 20,000 |
| 5 ps, pulse sources with 10 or 15 ps edges | 0 of 16 | 38,400 |

The step, not one node, sets the failure. The bench phases are the fastest nets of the reduced deck, and loading them made it run through, but the whole deck holds faster nets than the bench phases and still stopped with that load. Pulse sources put a corner every 7.8 ps, and ngspice restarts at a tenth of the step after each, as in the lane and loopback decks, but they need as many time points as 2.5 ps does. A 4 ps step still stopped one reduced run in eight. At ff the bench therefore keeps 2.5 ps, which ran through in every sign-off run.

### 23.3 Runs

Each corner below was run twice side by side, as the bench of bc17a99 at 2.5 ps and as the present bench through `signoff sim`, with other jobs on the machine (schematic, single runs). CPU is that of ngspice.

| Corner | Step | Errors | Slips | Latency of both starts | Sampler clock offset | Re-latch setup and hold | Word setup and hold | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 2.5 ps | 0 | 0 | 17 bits | -0.182 UI | 91.9 and 85.6 ps | 323.7 and 173.2 ps | 385.3 s |
| tt | 5 ps | 0 | 0 | 17 bits | -0.177 UI | 92.1 and 85.0 ps | 321.3 and 175.3 ps | 238.2 s |
| ss | 2.5 ps | 0 | 0 | 17 bits | -0.296 UI | 74.5 and 98.3 ps | 285.9 and 210.2 ps | 418.4 s |
| ss | 5 ps | 0 | 0 | 17 bits | -0.297 UI | 74.6 and 98.2 ps | 284.7 and 211.2 ps | 237.8 s |
| ss, wire load 2x | 2.5 ps | 0 | 0 | 18 bits | -0.287 UI | 57.0 and 110.5 ps | 272.0 and 222.4 ps | 392.6 s |
| ss, wire load 2x | 5 ps | 0 | 0 | 18 bits | -0.285 UI | 57.2 and 110.1 ps | 271.0 and 223.5 ps | 244.8 s |
| ff | 2.5 ps, bc17a99 | 0 | 0 | 17 bits | -0.102 UI | 101.6 and 77.0 ps | 346.5 and 151.0 ps | 479.9 s |
| ff | 2.5 ps | 0 | 0 | 17 bits | -0.102 UI | 101.6 and 77.0 ps | 346.5 and 151.0 ps | 491.1 s |

Every run compared 64 bits in each start. The 5 ps runs halve the time points (2,435 against 4,837 at tt) and take 38 to 43% less CPU, because each point costs about a fifth more. At tt, ss and ff the bench took 967 CPU s (16.1 CPU minutes) against 1,284 s beside it at 2.5 ps, still over the 14 CPU minutes of the architecture, section 6, and ff is half of it. The deck's length is set by its two starts of eleven words and the gap between them, and it holds no block that stands still in this mode without loading the path. The second start inside the loopback deck would cost about 96 UI more there, about 310 CPU s a corner at the 3.3 CPU s a UI of the last pinned loopback runs, or about 940 CPU s at the three corners against 967 here. That is no clear gain, so the second start stays in this deck.

### 23.4 Compared bits

`start_bits` was eight times the number of captured words, so a word outside the stream stopped the bench instead of lowering the count. Each start now compares only the bits of its words that lie in the sent stream, `lb_bits_1` and `lb_bits_2` are those counts, and `start_bits` is the smaller. The latency search takes the latency with the most matching bits, so a latency that pushes words out of the stream is not chosen for its fewer errors. A start that compares no bit stops the bench.

### 23.5 Clock offsets printed as sampling offsets

The bench printed each sampler's replica-timed clock offset as `sample_offset_ui`, without the sampler's aperture, so the pinned run of 3205b42 showed -0.297 UI at ss for a figure that no row reads, beside the loopback bench's sampling offset of 0.021 UI with the aperture added. The figures are now named `clock_offset_ui` and `clock_offset_ui_0` to `clock_offset_ui_3`, and the sampling offset with the aperture stays the loopback bench's.

## 24 Windows framed by rising edges

### 24.1 Window decode and complement phases

Window Wk of tx_mux41 now opens both of its paths on the ck(k) rise and closes them on the ck(k+1) rise. The pull-down path is gated by win = NOR(ckc(k), ck(k+1)) and the pull-up path by winb = NAND(ck(k), ckc(k+1)), where ckc(k) is the complement of the buffered phase, so a phase duty from 25% to 75% moves no window edge. Each tx_ckbuf chain gives the complement from the NAND2 through two inverters (5n/6p, then 10n/12p), and a transmission gate that is always on (2n/2p) stands in for the first of them in the true path before its 10n/12p driver. The cks chains are the same chains, their dummy window load copies the new decode, and the window NAND2 of the tx_lbsamp clock replica and its copy on the ck phases take the new NAND2 sizes.

One ckb(k) rise and one ckc(k) fall close Wk-1 and open Wk, so the single device that closes a window must beat the series stack that opens the next. The closing devices are 10 nmos fins in the NOR2 and 12 pmos fins in the NAND2, and the other parallel device of each gate only holds the closed level at 2 fins. The window break printed by the serializer bench is the time from the closing of one path of Wk-1 to the opening of the opposite path of Wk at VDD/2, because only a pull-up and a pull-down of adjacent windows can drive the shared node against each other.

### 24.2 Complement late, then a slow true edge

The first chain took the complement through two inverters after the NAND2 (3n/3p, then 10n/12p) and drove the true phase with one 5n/6p inverter. On the jitter deck run by hand with the decode nodes probed (`benches/jitter.py`, schematic, 50% duty), ckc fell 3.5 ps after the ckb rise at tt, the rising outputs came 22.6 to 23.3 ps after their window start against 17.4 to 17.8 ps for the falling ones, and the edge offset was 6.8 ps at 47%, 50% and 53% alike. A 4n/4p true driver with a 3n/4p and 12n/14p complement brought ckc to 1.5, 1.4 and 1.3 ps ahead of ckb at tt, ss with doubled wire load and ff, but the ckb rise took 31.2 ps from 10 to 90% at tt against 15.5 ps for the old chain. The transmission gate keeps both drivers at 10n/12p. On the same deck ckc fell 1.5, 0.4 and 1.4 ps ahead of ckb at tt, ss with doubled wire load and ff, and the ckb rise took 18.3 and 26.6 ps at tt and at ss with doubled wire load against 15.5 and 21.9 ps before. The phase now leaves tx_ckbuf 32.1 ps after the bench phase at ss with doubled wire load against 22.1 ps (clock deck of `benches/modelparams.py`, schematic), and the cks chains moved with it.

### 24.3 Windows that made before they broke

With the old 4-fin parallel devices the pull-down of Wk opened 2.9 ps before the pull-up of Wk-1 closed at tt (3.4 ps in the old mux), because a single 4-fin device with 16 gate fins on winb lost to an 8-fin series stack with 8 on win. With the closing devices at 10 and 12 fins the breaks on the jitter deck at ff were 0.6 and 1.5 ps. The serializer bench (`benches/ser84.py`, schematic, 50% duty) gave the window breaks below.

| Corner | Least break | Largest break | Mux clock to output | Distortion |
|---|---|---|---|---|
| ss, wire load 2x | 1.72 ps | 3.52 ps | 26.71 ps | 2.10 ps |
| ff | 0.62 ps | 1.56 ps | 13.61 ps | 1.30 ps |

No window overlaps at ff, and the largest gap at ss with doubled wire load is 3.5 ps, in which the shared node holds its level.

### 24.4 Duty-cycle distortion

The serializer bench now places tx_ckbuf between the bench phases and tx_ser84 and the muxes, as tx_top does, and times the windows from the buffered phases at the mux inputs. Its duty runs (`benches/ser84.py --duties`, bench `ser84duty`) simulate the slice at 47% and 53% phase duty and print the longest less the shortest mean width of the single-UI bits of main, grouped by window and level. At ss with doubled wire load they gave the figures below (schematic, single runs by hand with other jobs beside).

| Phase duty | Distortion | Rising output after window start | Falling output after window start | Window breaks |
|---|---|---|---|---|
| 47% | 2.10 ps | 25.72 ps | 25.74 ps | 1.72 to 3.51 ps |
| 50% | 2.10 ps | 25.76 ps | 25.74 ps | 1.72 to 3.52 ps |
| 53% | 2.13 ps | 25.79 ps | 25.75 ps | 1.74 to 3.55 ps |

The old mux gave 12.9, 5.0 and 22.4 ps of distortion at these duties (section 3.5). Through `signoff sim` the bench printed the same figures in 303 CPU s with two other benches beside it. On the jitter deck at tt the edge offsets stayed within 0.1 ps of each other from 30% to 70% phase duty. At exactly 25% and 75% a phase edge falls on the next phase's rise, and at 75% the rising outputs came 2.7 ps and the falling ones 1.2 ps later.

### 24.5 Loopback route skew

The first loopback deck with the new mux, at ss with doubled wire load, had 3 errors in 127 bits, a sampling offset of 0.238 UI against 0.110 UI before, and 11.1 ps of re-latch setup against 57.0 ps. The path from main to lb_route took 140.1 ps for a falling edge and 132.4 ps for a rising one (deck cut to 4 ns with the path nodes probed, schematic), mostly in the tap NAND2, whose two 2-fin series nmos pulled lb_tap down in 17.6 ps where its 2-fin pmos pulled it up in 12.9 ps. The old mux's rising outputs came 3.8 ps after its falling ones and hid most of that skew, and the sampler's replica follows the falling path, so with the new mux the eye at the samplers closed from the late side. Three tap NAND2s were tried on the same deck.

| Tap NAND2 nmos, data and enable | Falling less rising path | Data nmos on main_i |
|---|---|---|
| 2 and 2 fins | +7.7 ps | 2 fins |
| 4 and 4 fins | -7.8 ps | 4 fins |
| 3 and 3 fins | -1.8 ps | 3 fins |
| 2 and 6 fins | +1.4 ps | 2 fins |

The enable nmos is now 6 fins and the data nmos stays at 2, so main_i, which also feeds the padn gate buses, sees no more load. The tx_lbsamp replica copies the new tap. The loopback deck then ran with 0 errors and a sampling offset of 0.107 UI at ss with doubled wire load.

### 24.6 Operating point of the idle driver

With the 6-fin enable nmos, the operating point of the idle driver in the loopback bench at ss with doubled wire load met singular matrices in true gmin stepping, which gave up, and source stepping then found the point. The log check read the singular-matrix lines as a failure. It now passes a singular-matrix line that lies inside a stepping attempt which ngspice reports failed, as it already passed the failure line itself, and still fails on one anywhere else.

The first whole sign-off run after these changes stopped the loopback bench at tt on the same operating point, where the first Newton iteration met a singular matrix and dynamic gmin stepping then found the point. The log check now also passes a singular-matrix line of that first Newton iteration, before the first stepping of the log and before any analysis has started, and `tests/test_spicerun.py` holds that log.

### 24.7 ck2g sampled at ff

The loopback start bench at ff then had 31 errors and a slip between its two starts. The buffered ckd3 of tx_lbdes, which samples ck2g, rose 9.4 ps after a ck2g edge, against 11.5 ps with the old mux and tap in the same bench, because the faster tap also speeds the sampler replica. Two changes were tried (`benches/lbpath.py` by hand, schematic). Four more inverters in the clock of the ck2g sampling flop alone gave 24 ps at ff, but at ss with doubled wire load the load select then reached the word flops 13.3 ps before ckd1 and the words stopped. Two rvt inverters there with 4-fin load select buffers left the load select 27.9 ps before ckd1 and still gave 16 errors at ss with doubled wire load in the loopback start deck and 10 in the loopback deck. Both ckd3 and ckd1 now pass two rvt inverters before their buffers, so the ck2g sample moves and the load select keeps its 125 ps. The buffered ckd3 then rose 19.8 ps after a ck2g edge at ff and 93.7 ps after one at ss with doubled wire load (136.8 ps before the next), the load select came 49.1 ps before ckd1 there. The loopback start deck then ran without error at tt, ss, ss with doubled wire load and ff, and the loopback deck at ss with doubled wire load and ff.

### 24.8 Fast decks at a 5 ps step

At ff and a 5 ps step the loopback deck stopped on a time step too small at 7.19 and 5.32 ns in two runs of slightly different designs and ran through in a third, and the lane deck stopped on a singular matrix at a gate-load device of the dummy window in tx_ckbuf. Run by hand, the stopped loopback deck ran through at a 2.5 ps step and stopped at 2.25 ns at 4 ps. The lane and loopback decks now take 2.5 ps at ff and keep 5 ps at tt and ss, as the loopback start deck and the jitter deck already did for the same reason. At 2.5 ps the fast lane and loopback benches took 438 and 444 CPU s, against 318 and 310 s for the lane at tt and the loopback at ss with doubled wire load at 5 ps (`signoff sim`, two other benches beside each).

### 24.9 Lane, loopback and loopback start

The runs below were made on the final circuits through `signoff sim`, one bench and corner at a time, with up to two other benches beside them (schematic). Lane runs at tt and at ss with doubled wire load before the changes of sections 24.5 and 24.7 gave the same errors and far eyes within 0.01 mV.

| Bench and corner | Errors | Far eye or sampling offset | Agreement | Re-latch setup and hold | CPU |
|---|---|---|---|---|---|
| lane, tt | 0 in 127 | 104.75 mV | 0.27% | | 318 s |
| lane, ss, wire load 2x | 0 in 127 | 98.33 mV | 0.44% | | 293 s |
| lane, ff, 2.5 ps step | 0 in 127 | 110.81 mV | 0.53% | | 438 s |
| loopback, ss, wire load 2x | 0 in 127 | 0.107 UI | | 85.2 and 78.3 ps | 310 s |
| loopback, ff, 2.5 ps step | 0 in 127 | 0.057 UI | | 111.9 and 67.0 ps | 444 s |
| loopback start, tt | 0 and 0 slips | clock -0.179 UI | | 106.8 and 71.0 ps | 148 s |
| loopback start, ss | 0 and 0 slips | clock -0.288 UI | | 97.3 and 77.1 ps | 150 s |
| loopback start, ff | 0 and 0 slips | clock -0.103 UI | | 112.0 and 66.4 ps | 322 s |

The lane's energy was 0.344 pJ/bit at tt, against 0.343 pJ/bit in the last pinned run. The word setup and hold to ck2g were 251.2 and 243.0 ps at ss with doubled wire load and 339.1 and 158.0 ps at ff on the loopback deck. Every start compared 64 bits, at a latency of 17 bits at tt and ff and 18 bits at ss, where it was 17 bits before (section 23.3). No row reads the latency, and both starts agree at every corner. The loopback start deck at ss with doubled wire load, which no row runs, also ran without error.

### 24.10 Statistical eye

The model bench gave the figures below (model, with the distortion and window skew of the jitter deck on transistors). The runs at ss with doubled wire load and at tt were made before and after the changes of sections 24.5 and 24.7, which do not enter the model's eye.

| Corner | Far eye | Eye height at 1e-12 | Eye width at 1e-12 | Distortion, worse of 47% and 53% | Window skew | CPU |
|---|---|---|---|---|---|---|
| tt | 105.03 mV | 124.8 mV | 0.751 UI | 1.65 ps | 0.82 ps | 99 s |
| ss, wire load 2x | 98.76 mV | 118.8 mV | 0.745 UI | 1.67 ps | 1.79 ps | 107 s |

With the old mux the same rows gave 115.0 mV and 0.598 UI at tt and 103.0 mV and 0.567 UI at ss with doubled wire load, from 11.5 and 13.6 ps of distortion.

### 24.11 Cost of phase skew

The model bench delays ck90 by `LANE_SKEW_PS` in its clock deck and its jitter deck (`make model SKEW=4`), and the window delays of W1 are then taken from the time ck90 should have risen, so the model's eye sees the skew. Three model runs at tt through `signoff sim` (model, schematic decks behind it, 88 to 100 CPU s each) gave the figures below.

| Run | Taps pre, post, swing | Far eye | Eye height at 1e-12 | Eye width at 1e-12 | Window skew |
|---|---|---|---|---|---|
| no skew | 0, 21, 0 (search) | 105.03 mV | 124.8 mV | 0.751 UI | 0.82 ps |
| ck90 4 ps late | 1, 21, 0 (search) | 101.77 mV | 127.4 mV | 0.659 UI | 4.70 ps |
| ck90 4 ps late | 0, 21, 0 (`LANE_TAPS`) | 101.32 mV | 126.7 mV | 0.689 UI | 4.70 ps |

At the same taps the skew cost 3.7 mV of far eye and 0.062 UI (3.9 ps) of statistical eye width, and the FIR search then moved to pre 1. The statistical eye height at its best phase rose by 1.9 mV, which these runs do not explain. The hand estimate of the architecture, section 6, puts the cost of 4 ps of skew at about 20 mV of far eye.

### 24.12 Budgets

The mux clock to output, from the buffered phase at the mux input, is 17.95 ps at tt, 26.71 ps at ss with doubled wire load and 13.61 ps at ff (`benches/ser84.py`, single runs by hand, schematic), against 20 ps and 29.0 ps at ss with doubled wire load before. The pre-driver delay did not move, at 45.31 ps at tt and 66.49 ps at ss with doubled wire load, with 1.22 and 1.92 ps of skew (`benches/driver.py --edges`, schematic). The complement chains add 72 instances to the lane and loopback decks and the delayed clocks of tx_lbdes 12 to the loopback deck, which now hold 3,494 and 3,128.

## 25 Comparator trim table

The zcomp bench measures the input-referred threshold of tx_sacmp without mismatch at every trim code at its corner, and the logic's trim is replayed on that table, shifted by each die's own threshold at code 32, to pick the code at which the die is then measured once. The model bench and the zcal bench measure the same table through the same function (`calib.trim_table`), and the model's comparator takes it as `cmp_threshold_v`, one threshold a code, in place of one step from codes 24 and 40. The model stops on a table that is not 64 values, leaves ±0.3 V, or does not move one way with the code.

### 25.1 Precharge of the bench clock

The threshold runs clocked the comparator every 700 ps, 450 ps high and 250 ps low, while the logic holds cmp_clk low for at least SETTLE word clocks between decisions. At ss with doubled wire load 250 ps left dp and dn short of the supply, most of all at code 0, where 63 cells hang on dp. With inn on vref the table then read +69.3 mV at code 0 and -53.2 mV at code 63, close to the figures of the design review (R26), against +161.9 and -101.0 mV with a 950 ps precharge. A 1,650 ps precharge agreed with 950 ps to 0.2 mV at every code tried, and 600 ps read code 0 2.2 mV low. Every comparator deck now runs at a 1.4 ns period, which raises the CPU time of a decision by about half.

### 25.2 Inputs split about vref

With inn held on vref and inp moved, each threshold was taken at a common mode that moved with it, half the threshold above vref. The shifted table then missed the trimmed threshold of the two 4-sigma dies by 3.6 and 3.5 mV at tt, and both were confirmed at codes beyond the one the logic would end on, where they read -1.78 and -3.47 mV. The logic trims with both inputs on vref, so every threshold run now splits its level evenly about vref. The typical table moved from +117.3 and -77.0 mV at the ends to +94.4 and -90.8 mV, and the prediction now meets the confirming run within 0.28 mV at every corner.

### 25.3 Guess between the anchors

Eight codes (0, 10, 21, 31, 32, 42, 53 and 63) are searched over ±192 mV in 11 steps, and every other code over ±0.75 mV in 3 steps around a cubic through the four anchors of its half, both to 0.19 mV. One polynomial through codes 0, 16, 32, 48 and 63 missed codes 29 to 31 at ff by up to 0.79 mV, because the step from code 31 to 32, where every bit flips, is 1.88 mV against 2.6 to 2.9 mV around it. The halves now meet there, and at every corner the guess lay within 0.22 mV of the measured table. A code that the guess misses is searched again over ±192 mV, which none of the final runs needed.

### 25.4 Deck size

A comparator costs more CPU time in a larger deck. At tt, ten decisions of comparators with mismatch took 0.168, 0.174, 0.198 and 0.234 CPU s a decision in decks of 2, 6, 12 and 18, with the same 2,820 time points. Threshold runs are split into decks of at most 6. A 10 ps step limit stopped on a singular matrix in the trim cells at tt, also with Gear integration and with rshunt at 1e9, so the runs stay at 5 ps, which agrees with 2.5 ps to 0.2 mV.

### 25.5 Zout at pull-up code 48

At ss with doubled wire load the worst trimmed offset took the pull-up to code 48, and the first hold of the Zout deck failed its settle check (0.0215% in the last 10 ps of 300 ps against 0.02%), because the enables of trim bits 4 and 5 charge slowly from zero. The first hold is now 400 ps, and Zout at codes 48 and 41 read 48.42 to 49.61 Ω.

### 25.6 Tail dies

Beside the 16 random seeds, every zcomp run trims a die with 4 sigma of combined offset (40.8 mV) on its input pair in each direction, and both count in trim_failures. The die with -40.8 mV on the input pair raises its threshold by about 40.8 mV, so its trim must reach -40.8 mV. That lies nearer its end of the table than +40.8 mV does at every corner, because the table reaches less far below zero than above it, so it is the worst direction. At ss with doubled wire load it trimmed at code 43 to +1.42 mV, 80.1 mV inside the -120.8 mV end, and the other die at code 20 to +2.41 mV, 85.2 mV inside the +125.9 mV end. The margin of 9 mV in the design review (R26) came from the bench clock of section 25.1.

### 25.7 Runs

Each run below is a `signoff sim` of zcomp at one corner in its own folder, with the code of commit 1e66816 and one other bench beside it (schematic). Codes are those of the 16 seeds, and the 4-sigma dies are listed apart.

| Figure | tt | ss | ss, wl 2 | ff |
|---|---|---|---|---|
| Threshold at codes 0, 16, 32, 48, 63 (mV) | 94.4, 45.0, 0.3, -44.7, -90.8 | 103.2, 48.9, 0.3, -48.6, -99.1 | 125.9, 58.2, 0.1, -58.1, -120.8 | 92.0, 43.9, 0.7, -43.3, -88.2 |
| Largest and smallest step (mV) | 3.39, 2.44 | 3.80, 2.81 | 4.87, 3.38 | 3.35, 1.88 |
| Worst trimmed offset of the seeds (mV) | 2.74 | 2.76 | 3.34 | 2.66 |
| Codes of the seeds | 24 to 36 | 24 to 36 | 25 to 35 | 24 to 36 |
| 4-sigma dies, +40.8 and -40.8 mV: codes, trimmed offset (mV) | 17, 1.34; 46, 1.84 | 18, 1.81; 45, 1.52 | 20, 2.41; 43, 1.42 | 17, 0.22; 47, 0.16 |
| Trim failures | 0 | 0 | 0 | 0 |
| Largest miss of the predicted offset (mV) | 0.28 | 0.09 | 0.28 | 0.09 |
| Zout at the worst offset, both ways (Ω) | 49.12 to 50.56 | 49.13 to 50.85 | 48.42 to 50.87 | 48.69 to 50.52 |
| CPU s, bench | 133 | 136 | 140 | 146 |

The largest step lies at an end of the table, between codes 0 and 1 at ss and ff and 62 and 63 at tt, and the smallest between codes 31 and 32 at every corner. The model bench at ss with doubled wire load measured the same table (+125.9 and -120.8 mV, largest step 4.87 mV), its logic trimmed at code 32 and calibrated at codes 46 and 41, and every row it printed was met (model and schematic). The zcal bench at ss measured +103.2 and -99.1 mV with a largest step of 3.79 mV and calibrated at codes 46 and 41 with trim 32, 49.61 to 49.71 Ω (schematic replica and comparator, model calibration). With the planted fault of section 20.1 applied to a copy, the zcal bench at ss calibrated at codes 58 and 54 and printed 43.04 to 43.79 Ω, so model_calibration_zout still fails on it.

### 25.8 CPU

The CPU figures below, in CPU seconds, come from runs of the bench made side by side with the bench of e52aa81, with other jobs on the machine, and are compared only with each other (schematic).

| Bench | Before (e52aa81) | After | Change |
|---|---|---|---|
| zcomp at tt | 110 | 133 | +21% |
| model at ss, wl 2 | 125 | 187 | +50% |

The table costs 57 to 64 CPU s a corner in zcomp and about 60 s in the model and zcal benches. The four zcomp runs of section 25.7 add up to 9.3 CPU minutes against the 8 of the architecture (section 6), and scaled by the change at tt, the pinned 11.1 minutes of 3205b42 would become about 13.4. The model bench took 10.5 CPU minutes in that pinned run and would take about 14.5 with the table, within its 16. zcal took 89 CPU s at ss, 63 of them in the replica and comparator decks and 23 in its own model build, against 13 in that pinned run, so it no longer keeps to the one CPU minute a corner of section 14.3, and its fault reruns it at every corner. None of these was judged on a pinned run.

## 26 Calibration closed on transistors

The bench `zloop` (`benches/zloop.py`, `make zloop`) runs the logic's comparator trim, pull-up and pull-down calibration once on transistors. One transient holds tx_zrep and tx_sacmp with the instance lines and wire loads that tx_top places, Rref of 206.25 Ω at zq, and vref from VDD/2 through 1 kΩ with 100 fF as in the lane decks. tx_logic runs inside the transient through ngspice's d_cosim and its Icarus build, so every decision is the logic's own, at its own clocking: 13 word clocks a decision, cmp_clk 18 ns after a code change and high for 4 ns, and the answer taken from the synchroniser one word clock after cmp_clk rises. The comparator carries the 4-sigma die of the tail cases on its input pair in the worse direction. The driver bench then measures both pads both ways at the codes the logic ends on (`driver.zout_at_codes`, schematic). The own rows closed_calibration_zout (tt) and closed_calibration_zout_wl2x (ss with doubled wire load) hold that Zout to 45 to 55 Ω.

### 26.1 Logic in the transient

d_cosim was chosen over replaying decisions from a paused run, because the sequencer then decides every step itself, with its own settle time, cmp_clk width, synchroniser and time-outs, and no copy of its algorithm or second run is needed to confirm it. `tests/logic/zloop_cosim.sv` wraps tx_logic with its 2 GHz clock, the reset and one APB write of the start bit, with cmp as its one input and one output vector of cmp_clk, trim, both codes, zsel and a done bit. Each output leaves through a dac bridge with 20 ps edges and 1 kΩ, and cmp_clk through a 4-fin inverter as in the comparator decks. cmp reaches the logic through a kit-size gate load and an adc bridge at VDD/2. The done bit stops the transient when the sequencer enters code load or the failed state. A failed state or a status other than 0 fails the bench. The bench also checks every logged answer against the comparator's output where the logic sampled it (answers_confirmed), and that the number of decisions in each step fits the codes.

No comparator clock or settle time faster than the logic's is used. The settle figure is the longest time from the last code change or cmp_clk fall before a decision until inp - inn stays within 0.1 mV of its value at the cmp_clk rise, and the residual is its change over the last 2 ns before the rise. Both are in section 26.4.

The samplers' vref inputs, which stand still while lb_en is low during calibration, and the package network of the lane decks are not in the deck, and vdd_cal comes from its own source.

### 26.2 Time steps

The first decks of the loop stopped on "timestep too small" or a singular matrix. XSPICE elements set trtol to 1 unless xtrtol is set, and at 1 the supply ramp stopped at 0.13 ns, so the deck sets xtrtol to 7. The trials below ran a prototype of the deck at tt (tx_seq alone in d_cosim, without tx_top's wire loads and without mismatch, schematic, single runs with other jobs beside them).

| Trial | Result |
|---|---|
| trapezoidal, 25 ps maximum step | stopped at 35.0 ns, the first cmp_clk rise |
| trapezoidal, 10 ps | ran 60 ns with 6,036 time points in 9.9 CPU s |
| Gear, 25 ps | stopped at 61.1 ns in the second decision, singular matrix at a trim cell node (xzcmp.c0) |
| Gear, 50 to 250 ps | stopped at 0.17 ns in the supply ramp |
| Gear, 100 ps, with a 3 ns supply ramp or with reltol 1e-4 | stopped at 35.0 and 35.1 ns, the first cmp_clk rise |
| Gear, 500 ps, breakpoint windows at 25 ps | stopped 0.15 ns after the fifth cmp_clk rise, singular matrix at xzcmp.xm |
| Gear, 1 ns, windows at 20 ps | ran 250 ns with 2,848 time points in 6.1 CPU s |
| Gear, 1 ns, rise windows at 10 ps, code and fall windows at 25 ps (kept) | ran 250 ns with 3,303 time points in 7.1 CPU s |

A long step into a moving node sends Newton off, while steps of 1 ns are safe where nothing moves. The deck therefore uses Gear integration with a 1 ns maximum step and a dummy source whose breakpoints fill a window after every output change of the logic: 1.5 ns of power-up at 10 ps, 300 ps after a code change at 25 ps, 300 ps after a cmp_clk rise at 10 ps and 150 ps after a fall at 25 ps. ngspice restarts at a tenth of the spacing after each breakpoint. The window times come from a plan run of the same wrapper in Icarus alone (`tests/logic/zloop_plan.sv`), whose ideal comparator lets both impedance steps count to code 63 (148 decisions, 3.87 µs), because every decision takes the same number of word clocks whatever its answer. The bench fails if an output of the transistor run changes at a time the plan does not hold. A run that still stops is repeated with 5 ps rise windows, 10 ps code and fall windows and a 250 ps maximum step. That level ran the whole typical run once with the same 72 decisions, in 56,106 time points and 120 CPU s, against 21,052 time points at the first level.

### 26.3 Direction of the tail die

The bench takes the input-referred threshold of the comparator alone (the comparator decks of `benches/calib.py`, 1 kΩ sources, inn on vref) with the die either way at trim codes 0 and 63, bisected to 0.5 mV over ±300 mV, and puts the die in the direction with the smaller margin from zero to the nearer end of the trim range. The thresholds below come from `make zloop` runs after the comparator decks took their full precharge (section 25.1), with other jobs on the machine (schematic).

| Corner | Die +1, code 0 and 63 | Die -1, code 0 and 63 | Margin +1 | Margin -1 | Direction taken |
|---|---|---|---|---|---|
| tt | +66.6, -111.9 mV | +168.2, -42.4 mV | 66.6 mV | 42.4 mV | -1 |
| ss, wire load 2x | +108.6, -135.2 mV | +214.6, -66.7 mV | 108.6 mV | 66.7 mV | -1 |

The die of sign -1 raises the threshold, so its trim lies near code 63. The first runs of the bench, made with the 250 ps precharge of the earlier comparator decks, searched over ±200 mV and read 13.9 mV of margin at ss with doubled wire load. With the full precharge the die of sign -1 at code 0 reads +214.6 mV there, so the first whole sign-off run after the precharge was mended stopped the bench at that corner with a threshold beyond the search. The search now spans ±300 mV. These thresholds hold inn on vref and are wider than the zcomp table, which splits its level about vref (section 25.2); only their order is used here.

### 26.4 Results

The runs below are `make zloop CORNER=tt WL=1` and `make zloop CORNER=ss WL=2` on commit 63b60f9, side by side with each other and with other jobs on the machine (tx_zrep and tx_sacmp schematic, tx_logic in Icarus, Zout from the schematic driver bench).

| Figure | tt | ss, wire load 2x |
|---|---|---|
| Trim, pull-up and pull-down codes | 46, 26, 24 | 43, 47, 42 |
| Decisions: trim, pull-up, pull-down, total | 20, 27, 25, 72 | 20, 48, 43, 111 |
| Answers confirmed against cmp | 72 | 111 |
| Calibration from the first step to code load | 1.872 µs | 2.886 µs |
| Simulated time | 1.895 µs | 2.909 µs |
| Zout padp and padn pulling up | 49.12, 49.12 Ω | 49.13, 49.13 Ω |
| Zout padp and padn pulling down | 49.45, 49.45 Ω | 48.99, 48.98 Ω |
| Small-signal slope at VDD/2, up and down | 50.57 to 50.98 Ω | 50.75 to 51.80 Ω |
| Longest input settling to 0.1 mV | 0.31 ns | 0.67 ns |
| Input change over the last 2 ns before a decision | 0.03 µV | 0.005 µV |
| Time points of the loop | 21,052 | 32,107 |
| CPU: threshold check, loop, Zout, bench | 12.1, 46.2, 8.2, 66.8 s | 7.2, 72.2, 8.2, 88.1 s |

Both runs are within the 45 to 55 Ω of the rows. The short calibration bench on the model found codes 25 and 24 at tt and 46 and 41 at ss with doubled wire load in the pinned run of 3205b42 (README, section 2), one pull-up code below these at both corners and one pull-down code below at ss. The two runs took 154.9 CPU s together, within the 6 CPU minutes of the architecture, section 6, and `make check` lists the bench as zloop at each of its corners with their sum. The loop was not run at ff or at ss with wire load 1, and no random seed of the zcomp bench was run in it.
