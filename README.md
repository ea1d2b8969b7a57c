# kurbel-tx

kurbel-tx is a 16 Gb/s NRZ transmitter slice for the line ports of switch and retimer chips. It takes a 32-bit word at 500 MHz and drives a differential pad pair through a source-series-terminated (SST) driver with a three-tap FIR (pre, main and post cursor). It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V ±5% from -40 to 125 °C, with quarter-rate clocking from four 4 GHz phases. Near-end serial loopback is tapped off the main-cursor pre-driver, as in the loopback of embedded HyperTransport links (Loke et al., "Loopback Architecture for Wafer-Level At-Speed Testing of Embedded HyperTransport Processor Links", section III.C), so the pad carries no loopback load and loopback runs with the driver off.

## 1 Design

The transistor blocks are hand-written ngspice subcircuits in `circuits/`, one block a file, wired by `circuits/tx_top.sp`. The logic is synthesisable SystemVerilog in `rtl/`, and the real-number model of every block and of the channel is SystemVerilog in `model/`. The data path is shown below.

```
 tx_word[31:0] 500 MHz                           ck0..ck270, cks0..cks270, 4 GHz (bench)
      |                                                   |
 +----v-----------+ d8[7:0] +----------+ 12 lanes +-------v--+ +----------+ 3 cursors +-----------+  +---------+
 | tx_logic       |-------->| tx_ser84 |--------->| tx_ckbuf |>| tx_mux41 |---------->| tx_predrv |->| tx_sst  |-> padp/padn
 | 32:8, PRBS,    |  2 GHz  | 8:4, /2  |  4 Gb/s  +----------+ |  x3      |  16 Gb/s  |           |  |         |   channel
 | sequencer, APB |<--------+ ck2g     |               |cksb   +----------+           +-----+-----+  +---------+
 | Z loop, trim   | lb[7:0] +----------+               v                            main tap |   lb_en
 +--+---------^---+<--------| tx_lbdes |<--q[3:0]--| tx_lbsamp x4 |<---------| tx_lbbuf  |<---+
    | codes   | cmp         +----------+   ckd     | StrongARM    |          | 100 um    |
 +--v---------+---+                                +--------------+          +-----------+
 | tx_zrep        |<-- zq, Rref 206.25 ohm (bench)
 | tx_sacmp       |<-- vref = VDD/2 (bench)
 +----------------+
```

The blocks are listed in the table below.

| Block | File | Function |
|---|---|---|
| tx_logic | rtl/tx_logic.sv | 32:8 serializer at 2 GHz, PRBS7/15/31 generator and checker, bring-up sequencer with time-outs, APB registers, comparator trim and impedance loop, FIR code map (registers in `rtl/README.md`) |
| tx_ser84 | circuits/tx_ser84.sp | Capture of d8 on the falling edge of ck2g, four 2:1 muxes, alignment rank on ck270, pre, main and post chain per lane, ck0 divided by two with its reset released on ck0 |
| tx_ckbuf | circuits/tx_ckbuf.sp | A buffer chain on the IP supply for each of the eight phases; the cks chains run only while lb_en is high and carry a copy of the real load |
| tx_mux41 | circuits/tx_mux41.sp | Quarter-rate 4:1 mux with its window decode, three instances |
| tx_predrv | circuits/tx_predrv.sp | Static tap select of twelve groups, complement for padn, driver enable with idle sets of 16.5 and 16.5 units, loopback tap after the first main-cursor stage |
| tx_sst | circuits/tx_sst.sp | 33 units a pad in groups of 8, 6, 4, 4, 2, 2, 2, 2, 1, 1, ½ and ½, each a base leg and six trim legs with static series enables |
| tx_zrep | circuits/tx_zrep.sp | Eight-unit replica in two copies and the comparator input select |
| tx_sacmp | circuits/tx_sacmp.sp | StrongARM comparator with a 6-bit offset trim and an SR latch |
| tx_lbbuf | circuits/tx_lbbuf.sp | Loopback enable and 100 um route as four RC sections with repeaters |
| tx_lbsamp | circuits/tx_lbsamp.sp | StrongARM sampler against vref with SR latch, and a clock replica of the data path |
| tx_lbdes | circuits/tx_lbdes.sp | Re-latch of the four samplers and an 8-bit word timed from ck2g, reset released through two flops |

The logic trims the comparator, calibrates the pull-up replica against Rref and then the pull-down replica against a second pull-up, with the replica node on the same comparator input in both steps. The tap codes come from a search on the model's far-end lane and are written into the logic's registers, and every transistor lane runs with the codes that the logic found on the model at its own corner.

The pins of the slice are listed below. tx_top holds the transistor blocks, and tx_logic is placed beside it in the core, joined to it by the nets from ck2g to lb_en. In `circuits/tx_top.sp` a bus has one pin a bit (d0 to d7 for d8, sel0 to sel23, zcode_pu0 to zcode_pu5).

| Pin | Width | Direction | Function |
|---|---|---|---|
| vdd, vss | 1 each | supply | IP supply and ground, 0.7 V ±5% |
| vdd_cal | 1 | supply | Supply of tx_zrep and tx_sacmp, tied to vdd outside tx_top so that their current can be measured apart |
| ck0, ck90, ck180, ck270 | 4 | in | 4 GHz phases, 62.5 ps apart, into tx_ckbuf |
| cks0, cks90, cks180, cks270 | 4 | in | Sampler phases, half a UI after ck0 to ck270, buffered only while lb_en is high |
| rst_n | 1 | in | Reset of tx_top and tx_logic, asserted low asynchronously, released in each clock domain through two flops |
| padp, padn | 1 each | out | Differential pads of the SST driver, 50 Ω each |
| zq | 1 | analog | Pull-up replica node of tx_zrep, with Rref of 206.25 Ω to vss outside the slice |
| vref | 1 | analog | Mid-rail reference VDD/2 for tx_lbsamp and tx_zrep |
| tx_word | 32 | in | Mission data on clk_word, bit 0 leaves first |
| clk_word | 1 | out | Word clock, clk2g divided by four, for the core and the APB |
| psel, penable, pwrite, paddr, pwdata | 1, 1, 1, 8, 32 | in | APB access to the registers of `rtl/README.md` |
| prdata, pready, pslverr | 32, 1, 1 | out | APB response |
| ck2g | 1 | tx_top to tx_logic | 2 GHz clock (clk2g of tx_logic), ck0 divided by two in tx_ser84 |
| d8 | 8 | tx_logic to tx_top | Bytes to tx_ser84, captured on the falling edge of ck2g |
| lb | 8 | tx_top to tx_logic | Loopback bytes from tx_lbdes on ck2g, lb[0] earliest |
| cmp | 1 | tx_top to tx_logic | Output of tx_sacmp |
| cmp_clk | 1 | tx_logic to tx_top | Clock of tx_sacmp |
| trim | 6 | tx_logic to tx_top | Offset trim of tx_sacmp |
| zsel | 2 | tx_logic to tx_top | Comparator input select of tx_zrep: 0 pull-up at zq, 1 inner node, 2 both at vref, 3 replica parked |
| zcode_pu, zcode_pd | 6 each | tx_logic to tx_top | Impedance codes of the driver and the replica |
| sel | 24 | tx_logic to tx_top | Group selects, sel[2g+1:2g] of group g: 0 idle, 1 main, 2 pre, 3 post |
| drv_en | 1 | tx_logic to tx_top | Driver enable, electrical idle while low |
| lb_en | 1 | tx_logic to tx_top | Near loopback enable |

The channel (`channel/channel.sp`) is the project's own differential RLGC ladder with skin and dielectric branches and one connector, 13.97 dB at 8 GHz between 50 Ω ports with pads excluded, with an image impedance of 48.2 to 51.5 Ω from 1 to 8 GHz. Its loss is plotted in `doc/channel_loss.png`, written by `benches/channel.py --plot`. No compliance with a standard is claimed.

## 2 Results

Every figure below comes from the schematic (ngspice 45, ASAP7 BSIM-CMG cards) or from the model, as each table says. Unless a table names another run, the figures come from one whole sign-off run (`.ci/run`, which runs `make check`) on a clean clone, in which every bench ran at its corners in its own folder. A lane run compares 127 PRBS7 bits after a 24-bit preamble, which shows the lane working and proves no low error rate. A rate from the model is an estimate.

Each lane run first measures the blocks at its corner, runs the logic on the model through bring-up, calibration and the FIR search, and then runs the whole transistor deck (195 UI at a maximum step of 5 ps) with the codes the logic found. The lane figures are given below.

| Figure | tt | ss | ss, wire load 2x | ff | Limit |
|---|---|---|---|---|---|
| Codes pre, post, swing (model search) | 0, 21, 0 | 0, 22, 0 | 0, 22, 0 | 0, 21, 0 | |
| Codes pull-up, pull-down (logic's calibration on the model) | 25, 24 | 47, 41 | 46, 41 | 10, 10 | |
| Lane PRBS7 errors, 127 bits (schematic) | 0 | 0 | 0 | 0 | 0 |
| Far-end eye over 0.40 UI, schematic (mV) | 104.8 | 98.3 | 98.9 | 112.8 | at least 40 at ss |
| Far-end eye over 0.40 UI, model (mV) | 106.4 | 101.4 | 99.5 | 112.7 | at least 40 |
| Model against schematic, far eye (%) | 1.6 | 3.1 | 0.5 | 0.1 | at most 20 |
| Energy, IP supply with tx_ckbuf (pJ/bit, schematic) | 0.341 | 0.318 | 0.324 | 0.385 | at most 0.6 at tt |
| Supply bounce across the IP rails, peak to peak (mV, schematic) | 4.46 | 3.40 | 3.30 | 5.18 | |
| Deck cost (CPU s a UI) | 3.45 | 3.29 | 2.76 | 3.96 | 3.5 (budget) |

The model bench gave the figures below, the driver figures from the transistor driver at the codes the logic chose and the rest from the model.

| Figure | tt | ss | ss, wire load 2x | ff | Limit |
|---|---|---|---|---|---|
| Zout padp up, padp down, padn up, padn down (Ω, schematic) | 49.8, 49.5, 49.8, 49.5 | 49.1, 49.6, 49.1, 49.6 | 49.7, 49.6, 49.7, 49.6 | 49.6, 49.3, 49.6, 49.3 | 45 to 55 |
| De-emphasis range and largest step (dB, schematic) | 14.72, 1.33 | 14.68, 1.33 | 14.63, 1.32 | 14.73, 1.34 | at least 8, at most 1.5 |
| Idle differential level and static current, driver off (schematic) | 16 µV, 7.1 mA | 1 µV, 6.8 mA | 135 µV, 6.8 mA | 8 µV, 7.4 mA | |
| Return loss at 8 GHz, driver and pad (dB, schematic, stretch) | -9.49 | -10.55 | -10.34 | -8.52 | at most -8 |
| Wake from idle to the first error-free far-end word (word clocks, model) | 2 | 2 | 2 | 2 | at most 32 |
| Cold bring-up (µs, model, stretch) | 1.89 | 2.90 | 2.88 | 1.14 | at most 10 |
| BER estimate (log10, model, stretch) | -2765 | -2718 | -2623 | -2809 | at most -12 |

The BER estimate assumes 0.3 ps rms random jitter and 0.5 mV rms of receiver noise on the model's pulse response, and is an estimate only.

The near-end loopback runs with the driver off (213 UI at 5 ps). Its sampling offset adds the sampler's aperture, measured by `benches/aperture.py` at the same corner, to the offset of the replica-timed clock edge.

| Figure | tt | ss | ss, wire load 2x | ff | Limit |
|---|---|---|---|---|---|
| Loopback PRBS7 errors, 127 bits | 0 | 0 | 0 | 0 | 0 |
| Sampling offset, aperture included (UI) | 0.029 | 0.009 | 0.088 | 0.051 | within 0.2 |
| Aperture (ps) | 11.7 | 15.4 | 18.6 | 8.7 | |
| tx_lbdes re-latch setup / hold (ps) | 91 / 86 | 74 / 99 | 57 / 111 | 102 / 76 | at least 10 |
| tx_lbdes word to ck2g setup / hold (ps) | 323 / 173 | 286 / 210 | 270 / 222 | 345 / 152 | at least 50 / 10 |
| Supply bounce across the IP rails, driver off (mV) | 1.38 | 0.95 | 0.85 | 1.62 | |
| Both pads, driver off (V) | 0.343 | 0.315 | 0.315 | 0.367 | VDD/2 |

The calibration and loopback start benches gave the figures below (schematic).

| Figure | tt | ss | ss, wire load 2x | ff | Limit |
|---|---|---|---|---|---|
| Comparator offset after trim, worst of 16 samples at 10 mV sigma a pair (mV) | 2.7 | 2.1 | 2.1 | 2.7 | at most 10 |
| Zout at codes found with the worst trimmed offset, both ways (Ω) | 49.1 to 50.6 | 49.1 to 50.2 | 49.1 to 50.3 | 48.7 to 50.5 | 45 to 55 |
| Comparator trim step (mV) | 2.67 | 2.02 | 1.00 | 2.68 | 2 (design) |
| Loopback starts one 4 GHz cycle apart, errors and slips in 64 bits each | 0, 0 | 0, 0 | | 0, 0 | 0 |

The logic bench (Verilator, 24 cases around the models) ended with 0 failures, the reset test (Icarus) found 0 unknown bits of 90 checked, and the channel bench gave 13.97 dB at 8 GHz. The whole `.ci/run` took 29 minutes on 8 cores and printed a CPU total of 164.8 CPU minutes, against the 200 of the architecture, section 6; the run before it, with the same benches and the same figures, printed 197.6, so the CPU figures of this machine spread by about a fifth between runs. The flow and the four faults, to which that budget gives 55 CPU minutes, are not built yet. The lane benches took 53.0 CPU minutes with their model steps, the loopback decks 52.4, the loopback start bench 26.7, the model bench 13.9 and zcomp 15.8 (both at four corners), each over its own budget in that section, and these stand in `signoff/pending`. The totals were measured with eight benches side by side. The lane and loopback decks feed the IP through a package and decap network (design notes, section 2.10), and one model binary is built before the benches (section 12.5).

The driver bench (`python3 benches/driver.py --corner X`) gave 50 Ω codes of 25 / 23, 45 / 40 and 10 / 9, a worst pre-driver delay of 45.3, 60.6 and 35.9 ps against 35 ps, and a padp to padn skew of 1.22, 1.72 and 1.08 ps at tt, ss and ff. The large-signal Zout moves by at most 1.80%, 2.83% and 1.60% between VDD/4 and 3VDD/4 at tt, ss and ff, against 3% (driver bench, schematic). In near-end loopback with the driver on, the supply bounce across the IP rails was 5.91 mV at tt (single run of the loopback bench, schematic), against 1.38 mV with the driver off. The ring oscillator of `benches/ring.py` runs at 3.56 GHz at ss and 125 °C and at 4.11 GHz at ss and -40 °C, so the hot slow corner is the slower one. The block benches at crossed corners are reported in `doc/corners.md`. The lane deck holds 3,988 instances of the IP (an instance with m counted once, wire-load capacitors included).

`make wireload2x` ran every bench at ss with doubled wire load once, on the circuits and benches of these sign-off runs before the benches' instance counters and time averages were merged into one each (which changed no figure), and printed its margin table (schematic, and model for the model's rows). Every specification row there was met (lane far eye 98.9 mV, model far eye 99.5 mV, agreement 0.5%, Zout 49.6 Ω, comparator offset 2.1 mV, loopback sampling offset 0.088 UI, loopback starts without error or slip). The mux clock to output (29.0 ps), the pre-driver delay (66.5 ps) and the duty-cycle distortion at 53% phase duty (22.4 ps) missed their budgets of 20, 35 and 15 ps (design notes, section 13).

What is not met or not built yet is listed in `signoff/pending`, and `make check` prints that list.

## 3 Use

Two commands set up and check the design:

```
make lane            # PRBS7 through the channel at CORNER=tt (ss, ff) and WL=1 (2), with the logic's codes
make check           # unit tests, the whole sign-off run, the pending list and the CPU total
```

Every target creates the Python environment `build/venv` from `requirements.txt` when it is missing or older than that file, and runs its Python steps there. Every target that simulates first checks the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk` when unset) and stops with one line naming the first missing file, as every bench does.

A target that goes through `signoff sim` keeps its logs in `build/signoff/TARGET-CORNER-wlWL` and passes on the simulated time of each long deck every 5%. `make lane` and `make loopback` end with one line of the corner, the bits compared, the errors and the far eye or the sampling offset that the bench printed. The model binary is built once for each state of the sources under `build/model`, one build at a time, so targets can run side by side in one clone.

The further targets are listed below.

| Target | Function |
|---|---|
| `make model CORNER=... WL=...` | Block runs, model parameters, bring-up, FIR search and wake on the model, then Zout and de-emphasis on the transistor driver at the logic's codes |
| `make wake CORNER=... WL=...` | Block runs for the model's parameters and the logic on the model, printing the wake from idle in word clocks, without the driver runs |
| `make loopback MODE=near DRIVER=off` | Near-end loopback on transistors with the driver off (`DRIVER=on` keeps it on) |
| `make loopback MODE=digital` | Digital loopback inside the logic (Verilator) |
| `make zcomp CORNER=... WL=...` | Comparator offset after trim over 16 mismatch samples |
| `make logic`, `make reset` | Self-checking logic bench (Verilator) and reset test (Icarus) |
| `make budget` | Energy and signal budget from the channel's pulse response (numpy) |
| `make channel`, `make ser84`, `make driver` | Block benches (`CORNER=`, `WL=`) |
| `make wireload2x` | Every bench at ss with doubled wire load, side by side in copies of the project (`JOBS=`, `BENCHES=`), and one margin table in `build/wireload2x/margins.md` |
| `make ring`, `make crossed` | Ring oscillator of kit inverters at the slow corner hot and cold, and the block benches at crossed corners, outside CI |
| `make test` | Unit tests |
| `make venv` | The Python environment alone |

`make margin-scan` and `make datasheet` are not built yet and are listed in `signoff/pending`.

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog 13 and Yosys with read_slang, Python 3 with its venv module (the Debian package python3-venv), and the sign-off tool `signoff`, which judges the benches against the locked limits in `signoff/kurbel_tx.limits.toml`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. `.ci/run` installs the system packages it uses and runs `make check`, which installs the Python packages.

## 4 Documents

The design review of the plan and of the first lane is kept in `doc/design_review.rst`, design failures met with their causes and fixes in `doc/notes.md`, and the crossed-corner runs in `doc/corners.md`.
