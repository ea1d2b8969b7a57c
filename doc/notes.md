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

## 3 Serializer and mux

### 3.1 Mux clock to output

A quarter-rate mux with three-high tristate stacks onto one shared node took 62 ps from clock to output at ss with doubled wire load. Each window is now decoded once (a NOR2 and a NAND2 from the buffered phases) and drives a two-high SLVT tristate of 4 nmos and 8 pmos fins, which gives 19.5 ps at tt and 28.9 ps at ss with doubled wire load (`benches/ser84.py`, schematic). The budget of 20 ps is still missed at ss, and the pre-driver budget absorbs the difference.

### 3.2 Cursor chain setup at ss

RVT flops of 2 fins had a chain setup margin of -7.7 ps at ss with doubled wire load, because setup and clock-to-output together took about 56 ps of the 62.5 ps UI. The forward path of the flop is now LVT with 3 and 4 fins, which gives 17.1 ps of margin.

### 3.3 Alignment rank and ck2g edge

With a weak ck2g driver, ck2g had a 29 ps edge and the alignment setup margin was -1.2 ps at ss. An LVT driver chain of 6 and 20 fins gives a 15 ps edge and 55 ps of margin.

### 3.4 Lane 2 hold

The pre flop of lane 2 samples on the same ck270 edge that launches the alignment flop's new value. Two 1-fin inverters in front of it give 19.9 ps of hold margin at ff.

## 4 Pre-driver and driver

### 4.1 Impedance sweep read high

The first impedance sweep read 94 Ω at code 0 where the settled value is 77 Ω, because 2-fin zcode inverters had not charged the enable gates of all 24 group sets. The zcode inverters are now 8 fins and the sweep waits 140 ps before it measures.

### 4.2 Pre-driver first cut at 80 ps

The 4-fin first stage drove twelve select trees directly and took 80 ps from mux output to gate bus. A fan-out buffer and a re-staged chain bring it to 46 ps at tt (`benches/driver.py`, schematic), which still misses the 35 ps budget.

### 4.3 Small groups slow and skewed

The fixed wire load of 0.15 fF dominates the gate buses of the small groups, so their edges lagged. Groups of two units and less are sized as 2.5, 2 and 1.5 units in the pre-driver.

### 4.4 Comment after a device

A `*` comment at the end of a device line is a parse error in ngspice. Comments sit on their own lines or follow `$`.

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
