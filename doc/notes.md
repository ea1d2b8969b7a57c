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
