# kurbel-tx

kurbel-tx is a 16 Gb/s NRZ transmitter slice for the line ports of switch and retimer chips. It takes a 32-bit word at 500 MHz and drives a differential pad pair through a source-series-terminated (SST) driver with a three-tap FIR (pre, main and post cursor). It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V ±5% from -40 to 125 °C, with quarter-rate clocking from four 4 GHz phases. Near-end serial loopback is tapped off the main-cursor pre-driver, as in the loopback of embedded HyperTransport links (Loke et al., "Loopback Architecture for Wafer-Level At-Speed Testing of Embedded HyperTransport Processor Links", section III.C), so the pad carries no loopback load and loopback runs with the driver off.

## 1 Design

The transistor blocks are hand-written ngspice subcircuits in `circuits/`, one block a file, wired by `circuits/tx_top.sp`. The data path is shown below.

```
 d8[7:0] 2 GHz (kit flip-flops on ck2g)         ck0..ck270, 4 GHz (bench)
      |                                               |
 +----v-----+ 12 lanes  +----------+ pre/main/post +-----------+  +---------+
 | tx_ser84 |---------->| tx_mux41 |-------------->| tx_predrv |->| tx_sst  |-> padp/padn -> channel
 | 8:4, /2  |  4 Gb/s   |  x3      |   16 Gb/s     |           |  |         |
 +----+-----+           +----------+               +-----+-----+  +---------+
      | ck2g                                    main tap |
 +----v-----+  q[3:0]  +-------------+           +-------v---+
 | tx_lbdes |<---------| tx_lbsamp x4|<----------| tx_lbbuf  | 100 um, repeated
 | 4:8      |   ckd    | StrongARM   |<- cks0..cks270 (bench, +UI/2), vref
 +----------+          +-------------+
```

The blocks are listed in the table below.

| Block | File | Function |
|---|---|---|
| tx_ser84 | circuits/tx_ser84.sp | Capture of d8 on the falling edge of ck2g, four 2:1 muxes, alignment rank on ck270, pre, main and post chain per lane, ck0 divided by two with its reset released on ck0 |
| tx_mux41 | circuits/tx_mux41.sp | Quarter-rate 4:1 mux with phase buffers and window decode, three instances |
| tx_predrv | circuits/tx_predrv.sp | Static tap select of twelve groups, complement for padn, driver enable, loopback tap after the first main-cursor stage |
| tx_sst | circuits/tx_sst.sp | 33 units a pad in groups of 8, 6, 4, 4, 2, 2, 2, 2, 1, 1, ½ and ½, each a base leg and six trim legs with static series enables |
| tx_lbbuf | circuits/tx_lbbuf.sp | Loopback enable and 100 um route as four RC sections with repeaters |
| tx_lbsamp | circuits/tx_lbsamp.sp | StrongARM sampler against vref with SR latch, and a clock replica of the data path |
| tx_lbdes | circuits/tx_lbdes.sp | Re-latch of the four samplers and an 8-bit word timed from ck2g |

The channel (`channel/channel.sp`) is the project's own differential RLGC ladder with skin and dielectric branches and one connector, 13.98 dB at 8 GHz between 50 Ω ports with pads excluded. Its loss is plotted in `doc/channel_loss.png`, written by `benches/channel.py --plot`. No compliance with a standard is claimed.

## 2 Results

Every figure below comes from the schematic (ngspice 45, ASAP7 BSIM-CMG cards), from the run named beside it. A lane run compares 127 PRBS7 bits after a 24-bit preamble, which shows the lane working and proves no low error rate. Tap and impedance codes are fixed typical values (pre 1 unit, post 20 half-units, full swing, zcode 25 pulling up and 23 pulling down) until the logic finds them.

The lane and loopback figures are given below for each corner. They come from one whole sign-off run (`make check`), whose `lane` and `loopback` benches each simulate 214 UI (13.4 ns) with a maximum time step of 2.5 ps and compare 127 bits.

| Figure | tt | ss | ss, wire load 2x | ff | Limit |
|---|---|---|---|---|---|
| Lane PRBS7 errors, 127 bits | 0 | 0 | 0 | 0 | 0 |
| Far-end eye over 0.40 UI (mV) | 105.4 | 80.5 | 74.7 | 129.0 | at least 40 at ss |
| Energy (pJ/bit), IP supply | 0.337 | 0.267 | 0.273 | 0.443 | at most 0.6 at tt |
| Loopback PRBS7 errors, driver off, 127 bits | 0 | 0 | 0 | 0 | 0 |
| Loopback sampling offset (UI) | -0.210 | -0.204 | -0.169 | -0.181 | within 0.2 (budget) |
| tx_lbdes re-latch setup / hold (ps) | 91 / 86 | 73 / 100 | 37 / 112 | 101 / 79 | at least 10 (budget) |

The far-end eye rows are met with the fixed typical codes, not with taps chosen by the model, because the model and its FIR search are not built yet. The sampling offset misses its 0.2 UI budget at tt and ss and is listed in `signoff/pending`.

The block benches gave the figures below (schematic). `benches/channel.py` gave the channel loss, `benches/ser84.py` the serializer margins, `benches/driver.py` the driver figures at tt, and `benches/lbpath.py` the loopback path with two lb_en starts one 4 GHz cycle apart.

| Figure | Value | Run |
|---|---|---|
| Channel loss at 8 GHz, pads excluded | 13.98 dB | channel, tt |
| Serial order, pre and post taps | 0 errors in 136 bits | ser84 at tt, ss with wire load 2x, ff |
| Alignment rank setup / hold, worst | 55.3 / 99.0 ps | ser84, ss with wire load 2x and ff |
| Cursor chain setup / hold, worst | 17.1 / 19.9 ps | ser84, ss with wire load 2x and ff |
| Mux clock to output | 19.5 ps tt, 28.9 ps ss with wire load 2x | ser84 |
| De-emphasis range and largest step | 14.73 dB, 1.338 dB | driver, tt |
| Zout pulling up / down at codes 25 / 23 | 49.8 / 50.1 Ω | driver, tt |
| 50 Ω codes pull-up / pull-down | 25 / 23 tt, 53 / 39 ss, 9 / 9 ff | driver |
| Loopback starts, errors | 0 in 168 bits at each corner | lbpath at tt, ss and ff |

The lane deck holds 3,701 instances of the IP (an instance with m counted once, wire-load capacitors included) and took 9.9 CPU seconds a simulated bit at typical with a maximum time step of 1 ps (`lane` bench at tt, on a machine running other decks beside it). A limit of 2.5 ps gave the same errors and alignment, eyes within 0.5% and energies within 0.2% at every corner, so the decks now use 2.5 ps (design notes, sections 2.5 and 2.6), at 4.9 to 5.6 CPU seconds a bit in the sign-off run. That whole run took 31 minutes on 8 cores, where the machine runs up to eight decks side by side, and a machine with fewer cores will take longer in proportion. The deck's cost is set by the number of BSIM-CMG devices, at about 9 us per device and Newton iteration.

What is not met or not built yet is listed in `signoff/pending`, and `make check` prints that list.

## 3 Use

Two commands set up and check the design:

```
make lane            # PRBS7 through the channel at CORNER=tt (ss, ff)
make check           # unit tests, the whole sign-off run, then the pending list
```

Further targets are `make loopback MODE=near DRIVER=off`, `make channel`, `make ser84 CORNER=ss WL=2`, `make driver CORNER=tt` and `make test`. The logic, the real-number model and the targets that need them (`make wake`, `make margin-scan`, `make wireload2x`, `make budget`, `make datasheet`, `MODE=digital`) are not built yet.

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off tool `signoff`, which judges the benches against the locked limits in `signoff/kurbel_tx.limits.toml`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. `.ci/run` installs what it uses and runs `make check`.

## 4 Documents

The design review of the plan is kept in `doc/design_review.rst`, and design failures met with their causes and fixes in `doc/notes.md`.
