# kurbel-tx

kurbel-tx is a 16 Gb/s NRZ transmitter slice for the line ports of switch and retimer chips. It takes a 32-bit word at 500 MHz and drives a differential pad pair through a source-series-terminated (SST) driver with a three-tap FIR (pre, main and post cursor). It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V ±5% from -40 to 125 °C, with quarter-rate clocking from four 4 GHz phases. Near-end serial loopback is tapped off the main-cursor pre-driver, as in the loopback of embedded HyperTransport links (Loke et al., "Loopback Architecture for Wafer-Level At-Speed Testing of Embedded HyperTransport Processor Links", section III.C), so the pad carries no loopback load and loopback runs with the driver off.

The slice is shown below at block level, with the logic as synthesised RTL beside tx_top, which holds the transistor blocks. Section 1 gives the data path with its signals.

```
  tx_word[31:0], APB               ck0..ck270, cks0..cks270 (4 GHz) to tx_ckbuf
        |                                           |
  +-----v------+  d8[7:0]   +-----------------------v-------------------------+
  |  tx_logic  |----------->| tx_ser84 -> tx_mux41 x3 -> tx_predrv -> tx_sst  |--> padp, padn --> channel
  |            |            |                               | main tap        |
  |            |  lb[7:0]   |                               v                 |
  |            |<-----------| tx_lbdes <- tx_lbsamp x4 <- tx_lbbuf            |
  |            |            |                                                 |
  |            |  codes     |                                                 |
  |            |<---------->| tx_zrep, tx_sacmp <-- zq (Rref), vref           |
  +------------+  cmp       +-------------------------------------------------+
   logic (RTL)                              tx_top (transistors)
```

The last whole sign-off run, `.ci/run` on a clean clone of commit 3205b42 pinned to two cores (section 2), ended SIGNOFF PASS in 71.9 minutes. It met all 68 rows of the specification, the three stretch rows, the six rows of the logic's OpenROAD flow and the pre-driver skew rows among them, and caught 4 of 4 planted faults. A release run, `signoff run --release` on all eight cores of this machine on commit 2863d5a, which changes no figure of that run, ended SIGNOFF PASS in 26.9 minutes with every one of its 68 figures equal to the pinned run's, so no row of the specification stands open. What still stands are the project's own budget items in `signoff/pending` (section 2), which gate no row and which the release does not judge. Only SIGNOFF PASS as the last line of `signoff run` is signed off. The main rows are summarised below with their worst corner, and `doc/datasheet.md` (`make datasheet`, from the same run) gives every row at every corner with its margin.

| Figure | Worst (corner) | Limit | Source |
|---|---|---|---|
| Far-end PRBS7 errors in 127 bits | 0 (every corner) | 0 | schematic |
| Far-end eye over 0.40 UI | 98.7 mV (ss) | at least 40 mV at ss | schematic |
| Far-end eye, model against schematic | 2.9% (ss) | at most 20% | model and schematic |
| Energy | 0.343 pJ/bit (tt) | at most 0.6 pJ/bit at tt | schematic |
| Output impedance after calibration | 49.13 Ω (ss) | 45 to 55 Ω | schematic |
| De-emphasis range, largest step | 14.68 dB (ss), 1.335 dB (ff) | at least 8 dB, at most 1.5 dB | schematic |
| Near-end loopback errors in 127 bits | 0 (every corner) | 0 | schematic |
| Loopback sampling offset, worst sampler | 0.110 UI (ss, wire load 2x) | within 0.2 UI | schematic |
| Comparator offset after trim | 2.7 mV (tt) | at most 10 mV | schematic |
| Pre-driver skew, padp against padn gate bus | 1.92 ps (ss, wire load 2x) | at most 2 ps | schematic |
| Wake from idle | 2 word clocks (every corner) | at most 32 | model |
| Statistical eye at 1e-12, height and width | 103.0 mV, 0.567 UI (ss, wire load 2x) | at least 40 mV, 0.40 UI | model estimate |
| BER estimate, lowest rate in the eye | 10^-478 (ss) | at most 10^-12 (stretch) | model estimate |
| Planted faults caught | 4 of 4 (circuit with a model row, circuit, logic, layout constraints) | every fault | schematic, model, RTL and layout |
| Route violations and worst slack of the logic, 5% derate | 0, +0.0093 ns (hold, fast corner) | 0, at least 0 ns | layout |

A transistor lane compares 127 bits, which shows the path working and proves no low error rate. The statistical eye and the BER estimate hold only for the jitter and noise they assume: 0.3 ps rms of random jitter and 1 mV rms of noise, with the duty-cycle distortion and window skew measured on transistors.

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
| tx_ckbuf | circuits/tx_ckbuf.sp | A buffer chain on the IP supply for each of the eight phases, with a complement that falls with the buffered rise; the cks chains run only while lb_en is high and carry a copy of the real load |
| tx_mux41 | circuits/tx_mux41.sp | Quarter-rate 4:1 mux with its window decode, each window framed by two rising phase edges, three instances |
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

The channel (`channel/channel.sp`) is the project's own differential RLGC ladder with skin and dielectric branches and one connector, 13.97 dB at 8 GHz between 50 Ω ports with pads excluded, with an image impedance of 48.2 to 51.5 Ω from 1 to 8 GHz (channel bench in the sign-off run of section 2, schematic of the ladder). Its loss is plotted in `doc/channel_loss.png`, written by `benches/channel.py --plot`. No compliance with a standard is claimed.

## 2 Results

Every figure below comes from the schematic (ngspice 45, ASAP7 BSIM-CMG cards) or from the model, as each row says. Unless a table names another run, the figures come from one whole sign-off run: `.ci/run` (which runs `make check`) on a clean clone of commit fd2c705 on 2026-12-22, with a copy of the shared documents beside it and an empty HOME, pinned to two cores with `taskset -c 0,1`. In it every bench ran at its corners in its own folder. A transistor lane compares 127 PRBS7 bits after a 16-bit preamble, which shows the lane working and proves no low error rate. A rate from the model is an estimate under the jitter and noise it assumes.

Each lane run first measures the blocks at its corner, runs the logic on the model through bring-up, calibration and the FIR search, and then runs the lane's transistor deck at a maximum step of 5 ps (2.5 ps at ff, where 5 ps stopped the deck, design notes, section 24.8) with the codes the logic found. The deck leaves out the loopback samplers, tx_lbdes and the logic's loopback capture flops, which stand still while lb_en is low, keeps tx_lbbuf as the tap's load, adds the current of the blocks left out, taken from a short run in the lane's state, to the energy, and runs 177.2 UI with 3,494 instances of the IP (design notes, section 22). tx_zrep and tx_sacmp sit in tx_top with the replica parked (zsel 3) and Rref at the zq pin, so the energy includes them, and their own supply current is printed beside it.

| Figure | tt | ss | ss, wire load 2x | ff | Limit |
|---|---|---|---|---|---|
| Codes pre, post, swing (model search) | 0, 21, 0 | 0, 22, 0 | 0, 22, 0 | 0, 21, 0 | |
| Codes pull-up, pull-down (logic's calibration on the model) | 25, 24 | 46, 41 | 46, 41 | 10, 10 | |
| Lane PRBS7 errors in 127 bits (schematic) | 0 | 0 | 0 | 0 | 0 |
| Far-end eye over 0.40 UI, schematic (mV) | 104.8 | 96.3 | 98.3 | 110.8 | at least 40 at ss |
| Far-end eye over 0.40 UI, model (mV) | 105.0 | 100.0 | 98.8 | 111.4 | at least 40 |
| Model against schematic, far eye (%) | 0.27 | 3.9 | 0.44 | 0.53 | at most 20 |
| Energy, IP supply with tx_ckbuf and the parked calibration blocks (pJ/bit, schematic) | 0.344 | 0.319 | 0.327 | 0.386 | at most 0.6 at tt |
| Current of the loopback blocks left out of the deck, in the lane's state (µA, schematic) | 1.18 | 15.9 | 15.9 | 0.12 | |
| Supply current of tx_zrep and tx_sacmp, replica parked (µA, schematic) | 0.91 | 23.2 | 23.2 | 0.04 | |
| Supply bounce across the IP rails, peak to peak (mV, schematic) | 4.57 | 3.35 | 3.32 | 5.14 | |
| Deck cost (CPU s a simulated UI, deck alone) | 1.44 | 1.35 | 1.41 | 2.19 | 3.5 (budget) |

The energy is taken in launch time over whole sent words, from the third word of the stream on (design notes, section 22.4); the run of 87caddc took it from the far-end arrival of the first compared bit, past the sent words, and gave 0.337 pJ/bit at tt. The parked blocks draw leakage only: 0.91 µA at tt and 23.2 µA at ss and 125 °C. At ff and -40 °C the printed mean is 0.04 µA, a leakage near what this average over the energy window resolves (the run of 3205b42 printed -0.02 µA there).

The model bench gave the figures below. Zout, de-emphasis, idle and return loss come from the transistor driver at the codes the logic chose, the error-rate figures from a statistical eye of the model's far end, and the rest from the model.

| Figure | tt | ss | ss, wire load 2x | ff | Limit |
|---|---|---|---|---|---|
| Zout padp up, padp down, padn up, padn down (Ω, schematic) | 49.8, 49.5, 49.8, 49.5 | 49.7, 49.6, 49.7, 49.6 | 49.7, 49.6, 49.7, 49.6 | 49.6, 49.3, 49.6, 49.3 | 45 to 55 |
| De-emphasis range and largest step (dB, schematic) | 14.72, 1.33 | 14.66, 1.33 | 14.63, 1.32 | 14.73, 1.34 | at least 8, at most 1.5 |
| Idle differential level and static current, driver off (schematic) | 16 µV, 7.1 mA | 37 µV, 6.8 mA | 135 µV, 6.8 mA | 8 µV, 7.4 mA | |
| Return loss at 8 GHz, driver and pad (dB, schematic, stretch) | -9.49 | -10.55 | -10.34 | -8.52 | at most -8 |
| Wake from idle to the first error-free far-end word (word clocks, model) | 2 | 2 | 2 | 2 | at most 32 |
| Cold bring-up (µs, model, stretch) | 1.89 | 2.88 | 2.88 | 1.14 | at most 10 |
| Duty-cycle distortion, edge offset at the worse of 47% and 53% phase duty (ps, schematic jitter deck) | 1.65 | 1.66 | 1.67 | 1.16 | |
| Window skew at that duty (ps, schematic jitter deck) | 0.82 | 1.75 | 1.79 | 0.58 | |
| Statistical eye height at 1e-12 and 1e-15 (mV, model with measured jitter) | 124.8, 122.4 | 120.7, 118.2 | 118.8, 116.3 | 132.1, 129.7 | at least 40 at 1e-12 |
| Statistical eye width at 1e-12 and 1e-15 (UI, model with measured jitter) | 0.751, 0.736 | 0.742, 0.727 | 0.745, 0.729 | 0.763, 0.748 | at least 0.40 at 1e-12 |
| BER estimate at the eye centre (log10, model, stretch) | -816 | -737 | -732 | -885 | at most -12 |

The statistical eye sums the intersymbol interference of the chosen taps on the model's pulse response, takes the duty-cycle distortion and window skew above as dual-Dirac terms, and adds 0.3 ps rms of random jitter and 1 mV rms of receiver-referred noise, both assumed (architecture, section 5). The jitter deck of tx_ckbuf and the three tx_mux41 takes the edge offset of the worse single mux output, which counts an offset between rising and falling edges once; the serializer bench's width spread counts it twice (design notes, sections 15.2 and 15.3). The BER estimate holds only for the jitter and noise it assumes. Both paths of each mux window are framed by rising phase edges (design notes, section 24), so a 3% phase duty error no longer reaches the serial data: the serializer bench `ser84duty` (tx_ckbuf, tx_ser84 and the three muxes, schematic) measured 2.10 ps of duty-cycle distortion at 47% and 2.13 ps at 53% phase duty at ss with doubled wire load, against the 10 ps of the own rows and 12.9 and 22.4 ps with the earlier windows, with window breaks of 1.72 to 3.55 ps.

The short calibration bench `zcal` measures tx_zrep and tx_sacmp on transistors at the corner and runs the logic's calibration on the model (replica schematic, calibration on the model).

| Figure | tt | ss | ss, wire load 2x | ff | Limit |
|---|---|---|---|---|---|
| Codes pull-up, pull-down, trim | 25, 24, 32 | 46, 41, 32 | 46, 41, 32 | 10, 10, 32 | |
| Model's calibrated Zout, every pad both ways (Ω) | 49.45 to 49.81 | 49.61 to 49.71 | 49.61 to 49.71 | 49.28 to 49.60 | 45 to 55 |
| Bench CPU (s) | 64 | 68 | 68 | 64 | at most 60 (budget) |

The closed calibration bench `zloop` runs tx_zrep and tx_sacmp on transistors with the 4-sigma comparator die of the tail cases (40.8 mV on the input pair, in its worse direction), while tx_logic decides every trim, pull-up and pull-down step inside the transient through ngspice's d_cosim and its Icarus build. The pads are then measured both ways at the codes it ends on (schematic, design notes, section 26).

| Figure | tt | ss, wire load 2x | Limit |
|---|---|---|---|
| Codes trim, pull-up, pull-down | 46, 26, 24 | 43, 47, 42 | |
| Decisions of the logic, answers confirmed against the comparator output | 72, 72 | 111, 111 | |
| Zout, every pad both ways (Ω) | 49.12 to 49.45 | 48.98 to 49.13 | 45 to 55 |

The impedance codes are found at bring-up and held until the next start, so the output impedance rows hold at the supply and temperature of the last bring-up. Codes found at 125 °C leave the output impedance below 45 Ω at -40 °C at the slow corner, so a start must follow a large change of temperature.

Model and transistors are compared at a pre-cursor setting by the `precursor` bench, because the FIR search chooses pre 0 on the project's channel: tx_predrv, tx_sst, pads, channel and termination on transistors, fed by kit-cell stand-ins for the six mux outputs, against the model fed by the crossings of the same stand-ins. At tt with pre 3, post 18 and swing 0 the far eyes were 95.68 mV on transistors and 94.45 mV on the model, 1.28% apart (limit 20%), with 0 errors in 127 PRBS7 bits on both and a deck of 160 UI.

The near-end loopback runs with the driver off, 188.2 UI at a 5 ps step (2.5 ps at ff). The deck leaves out tx_sst, the pads and the channel, which stand still with the driver off, and takes the pad levels and the static current of electrical idle from an operating point of the idle driver, whose current flows through a resistor across the inner rails in the deck (design notes, section 22). The sampling offset of each sampler is the offset of its replica-timed clock edge plus the sampler's aperture, measured by `benches/aperture.py` at the same corner, and the row takes the worst sampler. All figures are schematic.

| Figure | tt | ss | ss, wire load 2x | ff | Limit |
|---|---|---|---|---|---|
| Loopback PRBS7 errors in 127 bits | 0 | 0 | 0 | 0 | 0 |
| Sampling offset of the worst sampler, aperture included (UI) | 0.037 | 0.026 | 0.107 | 0.057 | within 0.2 |
| Aperture (ps) | 11.7 | 15.2 | 18.6 | 8.8 |  |
| tx_lbdes re-latch setup / hold (ps) | 106 / 71 | 97 / 78 | 85 / 78 | 112 / 67 | at least 10 |
| tx_lbdes word to ck2g setup / hold (ps) | 311 / 185 | 270 / 226 | 251 / 243 | 339 / 158 | at least 50 / 10 |
| IP supply current, driver off (mA) | 9.29 | 7.53 | 7.70 | 11.91 |  |
| Supply current of tx_zrep and tx_sacmp, replica parked (µA) | 1.00 | 20.8 | 20.9 | 0.03 |  |
| Supply bounce across the IP rails, driver off (mV) | 1.50 | 0.96 | 0.89 | 1.67 |  |
| Both pads, driver off, operating point (V) | 0.352 | 0.328 | 0.328 | 0.373 | VDD/2 |
| Deck cost (CPU s a simulated UI) | 1.64 | 1.50 | 1.58 | 2.45 | 3.5 (budget) |

The calibration and loopback start benches gave the figures below (schematic).

| Figure | tt | ss | ss, wire load 2x | ff | Limit |
|---|---|---|---|---|---|
| Comparator offset after trim, worst of 16 samples at 10 mV sigma a pair (mV) | 2.7 | 2.8 | 3.3 | 2.7 | at most 10 |
| Trim codes of the 16 samples and the two 4-sigma dies, trim failures | 17 to 46, 0 | 18 to 45, 0 | 20 to 43, 0 | 17 to 47, 0 | 0 failures |
| 4-sigma dies, +40.8 and -40.8 mV on the input pair: code, trimmed offset (mV) | 17, 1.34; 46, 1.84 | 18, 1.81; 45, 1.52 | 20, 2.41; 43, 1.42 | 17, 0.22; 47, 0.16 | |
| Zout at codes found with the worst trimmed offset, both ways (Ω) | 49.1 to 50.6 | 49.1 to 50.9 | 48.4 to 50.9 | 48.7 to 50.5 | 45 to 55 |
| Trim table without mismatch, threshold at codes 0 and 63 (mV) | +94.4, -90.8 | +103.2, -99.1 | +125.9, -120.8 | +92.0, -88.2 | ±60 (design) |
| Largest step between adjacent trim codes (mV) | 3.39 | 3.79 | 4.87 | 3.35 | about 2 (design) |
| Loopback starts one 4 GHz cycle apart in one run (192 UI), errors and slips in 64 bits each | 0, 0 | 0, 0 | | 0, 0 | 0 |
| Maximum time step of the loopback start deck (ps) | 5 | 5 | | 2.5 | |
| Loopback latency of both starts (bits) | 17, 17 | 18, 18 | | 17, 17 | |

zcomp measures the comparator's threshold at every trim code, picks each die's code by replaying the logic's trim on that table shifted by the die's own threshold, and confirms it with one run (design notes, section 25). The table is not linear in its code, and its steps of up to 4.87 mV stand in `signoff/pending` under budget_trim_step. The logic bench (Verilator, 27 cases around the models) ended with 0 failures, the reset test (Icarus) found 0 unknown bits of 90 checked, and the channel bench gave 13.97 dB at 8 GHz.

The logic's flow (`benches/flow.py`, one thread) routed tx_logic in the same run, with the figures below (layout). Each corner is timed alone on the parasitics that the flow extracted, with a derate of 5% on cells and nets. Before routing, the flow read its constraints back from the timer (two clocks and a generated output clock, the I/O delays of every port group, and the early and late derates on cells and on nets, every one present).

| Figure | Value | Limit |
|---|---|---|
| Instances of tx_logic, fillers excluded | 4,380 | |
| Route violations, detailed router's report | 0 | 0 |
| Setup and hold slack, slow corner (ns) | +0.0132, +0.0098 | at least 0 |
| Setup and hold slack, fast corner (ns) | +0.0288, +0.0093 | at least 0 |
| Derate read from the routed design | 5% | at least 5% |
| CPU of the flow and of its detailed routing (s) | 704, 521 | |

The run ended in 63.9 minutes (3,832 s) on the two cores, against 90, and `make check` printed a CPU total of 120.3 CPU minutes (user and system), against the 172 that 90 minutes hold at 1.9 busy cores. The CPU of each bench, as `make check` printed it, is given below in CPU seconds, with the budgets of the architecture, section 6.

| Bench | tt | ss | ss, wire load 2x | ff | CPU minutes | Budget |
|---|---|---|---|---|---|---|
| lane, model step and deck | 388 | 374 | 389 | 524 | 27.9 | 32 |
| loopback, deck only | 338 | 313 | 329 | 491 | 24.5 | 36 |
| lbstart, both starts in one run | 171 | 158 |  | 338 | 11.1 | 14 |
| model, with the duty cases of the jitter deck | 162 | 183 | 155 | 189 | 11.5 | 16 |
| zcomp, trim table, 16 seeds and two 4-sigma dies | 138 | 136 | 137 | 138 | 9.2 | 8 |
| closed calibration on transistors (zloop) | 70 |  | 95 |  | 2.8 | 6 |
| precursor, zcal, driver edges, ser84duty | 96, 64, 20 | 68, 18 | 68, 21, 346 | 64, 16 | 13.0 | 12 |
| channel, logic and reset | 0, 15, 0 |  |  |  | 0.2 | 4 with the unit tests |
| flow | 728 |  |  |  | 12.1 | 30 |
| faults: zcal, driver edges, logic bench, flow to its read-back | 71, 18, 15, 96 | 65, 17 |  | 69, 18 | 6.2 | 14 |
| unit tests, model build and signoff | | | | | 1.8 | |
| Total | | | | | 120.3 | 172 |

Every bench is within its budget and the run as a whole within its 90 minutes, except zcomp (9.2 CPU minutes against 8) and the line of the pre-cursor deck, zcal, driver edges and ser84 duty runs (13.0 against 12), which stand in `signoff/pending`. A later pinned run of the same sources, of commit 7d614f7, repeated every figure and ended SIGNOFF PASS, but in 98.5 minutes and 186.2 CPU minutes, with every bench at 1.4 to 1.8 times the CPU above, so the run as a whole held its 90 minutes and about 172 CPU minutes only on the faster day; the total stands in `signoff/pending` under budget_cpu_total (design notes, section 12.11). `doc/datasheet.md` is written from that later run. The CPU of a bench moves by up to a factor of two between runs on this machine, and this run's lane took 27.9 CPU minutes against 25.5 in the failed run just before it. The pinned run of 3205b42, before the windows framed by rising edges, the trim table, the closed calibration and the duty runs, took 71.9 minutes and 138.4 CPU minutes, with the lane at 36.4 and the loopback start at 15.9 CPU minutes. The pinned run of 87caddc, before the lean decks, the 5 ps loopback start deck, the flow and the faults, took 84.6 minutes and 161.9 CPU minutes (lane 43.0, loopback 46.4, loopback start 30.8). CPU figures on this machine spread by up to a factor of two between runs (design notes, section 12.9), so a slow CI machine can need more wall time than this run. The lane and loopback decks feed the IP through a package and decap network (design notes, section 2.10), and one model binary is built before the benches (section 12.5).

The driver edge bench of the same run (`benches/driver.py --edges`, schematic) gave 50 Ω codes of 25 / 23, 45 / 40, 45 / 40 and 10 / 9, a worst pre-driver delay of 45.3, 60.6, 66.5 and 35.9 ps against 35 ps, and a padp to padn skew of 1.22, 1.72, 1.92 and 1.08 ps at tt, ss, ss with doubled wire load and ff. Figures from other runs, each named: the whole driver bench (`python3 benches/driver.py --corner X`, single runs outside sign-off, schematic) found that the large-signal Zout moves by at most 1.80%, 2.83% and 1.60% between VDD/4 and 3VDD/4 at tt, ss and ff, against 3%. In near-end loopback with the driver on, the supply bounce across the IP rails was 5.97 mV at tt (single run of `make loopback DRIVER=on` on the whole slice, schematic, design notes, section 22), against 1.38 mV with the driver off here. The ring oscillator of `benches/ring.py` (single runs outside sign-off, schematic) runs at 3.56 GHz at ss and 125 °C and at 4.11 GHz at ss and -40 °C, so the hot slow corner is the slower one. The block benches at crossed corners are reported in `doc/corners.md`.

`make wireload2x` ran every bench at ss with doubled wire load once, on an earlier state of the design, before the calibration blocks joined tx_top and before the model's select-dependent edges (schematic, and model for the model's rows). Every specification row there was met. The mux clock to output (29.0 ps), the pre-driver delay (66.5 ps) and the duty-cycle distortion at 53% phase duty as the serializer bench's width spread (22.4 ps) missed their budgets of 20, 35 and 15 ps (design notes, section 13). The sign-off run above repeats every row at ss with doubled wire load, and the mux figures there come from the windows framed by rising edges.

The release run (`signoff run signoff/kurbel_tx.toml --release`, all eight cores, commit 2863d5a, before the windows framed by rising edges, the trim table and the closed calibration) printed PASS for lock, spec (65 of 65 items) and faults (4 of 4), N/A for the Liberty checks, rebuilt views and goals, and SIGNOFF PASS. What is not met or not built yet is listed in `signoff/pending`, and `make check` prints that list. Its items are budgets of the architecture that the design misses, each with its figure and the attempts made.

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
| `make model CORNER=... WL=... SKEW=...` | Block runs, model parameters, bring-up, FIR search and wake on the model, then Zout and de-emphasis on the transistor driver at the logic's codes; `SKEW=` delays ck90 by that many ps in the decks behind the model, for design work |
| `make wake CORNER=... WL=...` | Block runs for the model's parameters and the logic on the model, printing the wake from idle in word clocks, without the driver runs |
| `make loopback MODE=near DRIVER=off` | Near-end loopback on transistors with the driver off (`DRIVER=on` keeps it on) |
| `make loopback MODE=digital` | Digital loopback inside the logic (Verilator) |
| `make zcomp CORNER=... WL=...` | Comparator offset after trim over 16 mismatch samples |
| `make zloop CORNER=... WL=...` | The logic's trim and impedance calibration closed on tx_zrep and tx_sacmp on transistors, the logic in the transient through d_cosim and Icarus, then Zout of both pads at the codes it ends on |
| `make logic`, `make reset` | Self-checking logic bench (Verilator) and reset test (Icarus) |
| `make flow` | tx_logic through the kit's stock OpenROAD flow into `build/flow` (about 18 CPU minutes), ending on one line of route violations, slack at the slow and fast corners, derate, instances and CPU |
| `make layout-png` | `doc/layout.png`, the routed tx_logic drawn by KLayout from the GDS that `make flow` left |
| `make budget` | Energy and signal budget from the channel's pulse response (numpy) |
| `make channel`, `make ser84`, `make driver` | Block benches (`CORNER=`, `WL=`); `python3 benches/ser84.py --duties` runs the serializer slice at 47% and 53% phase duty alone |
| `make margin-scan CORNER=... WL=... PRE=...` | Block runs, model parameters and the FIR search on the model, then a pass/fail map of every swing and post at one pre (the search's unless `PRE` is given) against 40 mV over 0.40 UI, written to `doc/margin_map.png`, and the bathtub of the statistical eye at the chosen taps with the measured jitter, written to `doc/bathtub.png` |
| `make wireload2x` | Every bench at ss with doubled wire load, side by side in copies of the project (`JOBS=`, `BENCHES=`), and one margin table in `build/wireload2x/margins.md` |
| `make ring`, `make crossed` | Ring oscillator of kit inverters at the slow corner hot and cold, and the block benches at crossed corners, outside CI |
| `make test` | Unit tests |
| `make venv` | The Python environment alone |

`make datasheet` writes `doc/datasheet.md` and its plots from a sign-off run folder (`RUN=`, by default `build/signoff/kurbel_tx`, with `RUN_NOTE=` saying how the run was made).

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog 13 and Yosys with read_slang, Python 3 with its venv module (the Debian package python3-venv), OpenROAD-flow-scripts under `$FLOW_HOME` with `openroad`, `yosys` and `klayout` on the path and a Python with the klayout module as `$PYTHON_EXE` for the logic's flow, and the sign-off tool `signoff`, which judges the benches against the locked limits in `signoff/kurbel_tx.limits.toml`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. `.ci/run` installs the system packages it uses and runs `make check`, which installs the Python packages.

## 4 Documents

The design review of the plan and of the first lane is kept in `doc/design_review.rst`, design failures met with their causes and fixes in `doc/notes.md`, and the crossed-corner runs in `doc/corners.md`. `doc/margin_map.png` and `doc/bathtub.png` are written by `make margin-scan` from the model, and the run that drew them is named in the design notes, section 19.
