# Lane model

## 1 Design

The lane model is a real-number SystemVerilog model of every transistor block of kurbel-tx and of the channel. It runs in Verilator with the real logic (`rtl/`) and closes the lane at a far-end slicer, so that bring-up, calibration, the FIR search, wake from idle and near loopback run on the model in seconds. Every number of the model comes from a parameter file of one corner, which `benches/modelparams.py` writes from block simulations at that corner, and the model itself holds no corner data.

Analog quantities are evaluated on one sample tick of 2.5 ps, 25 samples a UI, driven by the testbench. The clock phases, flops and loopback path run on this tick or on its clock edges, and every delay line holds whole ticks. Data edges between the mux and the driver carry the time of their 50% crossing as a real number, so a skew of a fraction of a tick between windows, groups or pads still reaches the far end. Verilator keeps only one pending delayed assignment to a variable, so the model uses no intra-assignment delays.

The blocks are listed below, one module a file.

| Module | Block | Model |
|---|---|---|
| tx_ckbuf | tx_ckbuf | Delay line of the eight phases; the sampler phases are gated by lb_en at the input |
| tx_ser84 | tx_ser84 | Divide-by-2 with reset released on ck0, capture on the ck2g fall, 2:1 muxes, alignment rank on ck270, pre, main and post flops of each lane on ck(j+1), ck(j+2), ck(j+3) |
| tx_mux41 | tx_mux41 | Window Wk passes lane k; delay per window, rising and falling, for out and outb |
| tx_predrv | tx_predrv | Group selects, inverted pre and post, idle sets of 16.5 and 16.5 units, drv_en; delay per group, pad, direction and load of the cursor's input stage, from the crossing of the mux output that feeds the bus; loopback tap |
| tx_sst | tx_sst | Thevenin source per pad from the unit weights and the conductance of the calibrated codes, group edges shaped as the transistor pad's |
| channel | channel | Source differentiated and convolved with the far-end step response of pads, channel and terminations |
| tx_lbbuf | tx_lbbuf | Route delay with enable |
| tx_lbsamp | tx_lbsamp | Sampling instant from the clock replica delay, decision and delayed clock |
| tx_lbdes | tx_lbdes | Re-latch on ckd3, word on ckd1 after a high ck2g sample |
| tx_zrep, tx_sacmp | tx_zrep, tx_sacmp | Replica nodes and comparator with offset trim (written with the logic) |
| tx_farend | bench | Slicer, self-synchronising PRBS7 check and eye monitor |
| tx_lane_tb | bench | Phases, reset, APB sequences and results |

The driver model follows the equations below for pad s, with h_g the half-units of group g, x_g its share pulled up (0 to 1 along the measured edge), and G_pu, G_pd the whole-pad conductance of the codes in use. The edge is the whole transistor pad edge, slow tail included, because an isolated bit of the transistor driver at ss reached only 85 to 90% of its level although its 20 to 80% time was 6 ps, and a model edge built from that time alone gave an eye 18% taller at the centre than the transistor lane.

    G_up   = sum_g h_g x_g G_pu / 66
    G_down = sum_g h_g (1 - x_g) G_pd / 66
    V_oc   = VDD G_up / (G_up + G_down),   R = 1 / (G_up + G_down)

The channel model convolves the differential source e = V_oc,p - V_oc,n, scaled by the DC divider (100 + R_L) / (R_p + R_n + R_L), with the step response s taken behind 2 x 50 ohm, where R_L follows from the settled value of s. A driver away from 50 ohm therefore changes the level exactly and its reflections only to first order.

## 2 Parameter file

The file holds one parameter a line, `name value [value ...]`, with `#` starting a comment and every number in SI units. `tx_params.sv` reads it once from the plusarg `+params=PATH` and stops the run on a missing file, a missing name, a name given twice or a token that is not a number. The names are listed in the table below.

| Name | Values | Meaning | Source (benches/modelparams.py) |
|---|---|---|---|
| vdd | 1 | Supply (V) | Corner |
| rref_ohm | 1 | Reference resistor (ohm) | 206.25 |
| zrep_pu_g, zrep_pd_g | 64 | Replica of 8 units at VDD/2 (S) a code | 8/33 of the driver tables |
| cmp_threshold_v | 64 | Comparator input-referred threshold at each trim code (V) | Nominal tx_sacmp at every code, bisection (benches/calib.py trim_table) |
| cmp_delay_s | 1 | Clock to output (s) | Rising decision after a falling one |
| ckbuf_delay_s | 1 | Phase to buffered phase (s) | Clock deck |
| mux_delay_s | 8 | Window start to output, [2k] rising and [2k+1] falling in Wk (s) | Clock deck, PRBS7 lanes |
| predrv_delay_s | 48 | Feeding mux output to bus with every group on main, [(12 s + g) 2 + d] for pad s, group g, pulling up (d 0) or down (d 1); padp is fed by mainb, pre and post, padn by main, preb and postb | Driver deck |
| predrv_full_slope_s | 4 | Added to a group's delay for each half-unit fully on its input short of 66, [2 s + d] (s) | Select deck, fitted against the driver deck |
| predrv_park_slope_s | 4 | Added for each half-unit parked on its input, [2 s + d] (s) | Select deck, fitted against the driver deck |
| predrv_idle_delay_s | 48 | drv_en to bus, laid out as predrv_delay_s, also taken for a change of sel | Select deck |
| drv_delay_s, drv_pre_delay_s, drv_post_delay_s, drv_idle_delay_s | 1 | Mean bus crossing to pad crossing of the groups of one select switching alone (s), may be negative | Driver deck (main), select deck |
| drv_edge_dt_s, drv_edge_lead_s | 1 | Edge table spacing, the tick, and the start of the table before the 50% crossing (s) | 2.5e-12, 20e-12 |
| drv_edge_rise, drv_edge_fall | 64 | Share of a pad transition done, into 50 ohm without the pad capacitance, main | Driver deck |
| drv_pre_edge_rise, drv_pre_edge_fall, drv_post_edge_rise, drv_post_edge_fall, drv_idle_edge_rise, drv_idle_edge_fall | 64 | The same for the groups of one select switching alone, idle for drv_en | Select deck |
| drv_pu_g, drv_pd_g | 64 | Whole pad at VDD/2 (S) a code | DC runs of tx_sst, legs summed |
| chan_dt_s | 1 | Step sample spacing, the tick (s) | 2.5e-12 |
| chan_source_ohm | 1 | Differential source of the step (ohm) | 100 |
| chan_step_v | latency + 2.5 ns | Far-end differential step response (V for 1 V), about 1,220 values on the project's channel | benches/channel.py step_latency and step_response |
| lbtap_delay_s, lbbuf_delay_s | 1 | Mux output to lb_tap, lb_tap to lb_route (s) | Driver deck |
| lbsamp_replica_s | 1 | Buffered sampler phase to sampling instant (s) | Clock deck |
| lbsamp_clk_q_s, lbsamp_ckd_s | 1 | Sampling instant to q and to the ckd rise (s) | Clock deck |

The driver deck drives tx_predrv and tx_sst with every group on main, loads each pad with 50 ohm to VDD/2 and lb_tap with tx_lbbuf and four samplers. The select deck drives them at pre 3, post 13 (6.5 units), swing 0 in mission mode and toggles pre, post, main and drv_en, each in a slot of its own. The clock deck drives tx_ckbuf from kit inverters, and tx_ckbuf drives three muxes, copies of the tx_ser84 phase inputs and four samplers behind tx_lbbuf. The pad capacitance sits in the channel's step response and not in the driver edge. `tests/cases/model_params_tt.txt` is a test input written for the tests, with an ideal channel, whose eye is known by hand.

Each cursor's input stage in tx_predrv drives the pass trees of the groups that select it and the parked side of some others (a main group leaves its post side on post, a post group its main side on main and an idle group its pre side on pre), so its edge is faster the fewer units hang on it. At tt, at pre 2 and post 18 (9 units), a pre group of 2 units reached its bus 36 ps after the pre crossing and a main group of the same size 43 to 44 ps after the main crossing, with 21 units on main (a driver run by hand, schematic), where every group on main had given 45 ps. The model therefore gives a group at select r the delay of the driver deck plus predrv_full_slope_s for each half-unit fully on r's input short of 66 and predrv_park_slope_s for each half-unit parked there, both fitted on the select deck. The fit left at most 0.9 ps at tt.

## 3 Testbench

`tx_lane_tb` runs one of three tasks, chosen by `+task=`. Each starts with reset, a TAPS write from `+pre`, `+post` and `+swing`, and a start of the bring-up sequence in PRBS7, and measures the cold bring-up from the release of rst_n to the end of the first error-free far-end word. With `+zcode_pu` and `+zcode_pd` the codes are written with override and the impedance calibration is skipped.

| Task | Sequence |
|---|---|
| search | Every applied pre (0 to 7) and post (0 to 31) at swing 0, each written over APB and recorded for 140 UI after three word clocks |
| scan | Every applied swing and post at the given pre, recorded the same way |
| final | Eye at the given taps, pulse response of one bit among zeros, idle for 32 word clocks and wake, near loopback with the driver off, digital loopback |
| drive | The three mux outputs replaced by stand-ins from `+stimulus=PATH` (lines `CURSOR TIME_PS LEVEL`, cursor 0 pre, 1 main, 2 post, 3 to 5 their complements) from a UI boundary after bring-up on, recorded for `+drive_ui=N` UI in the block `drive` |

With `+cal_trace=PATH` the bench writes a line for each comparator decision of the bring-up, read on the fall of cmp_clk: the time in ns, zsel, trim, zcode_pu, zcode_pd, the comparator's input difference in mV and its answer. `benches/model.py` passes it to the final run as `calibration_trace.txt`, from which the datasheet draws the calibration trace.

The far-end slicer samples at the pulse-response peak behind the mean delays of the model, and its checker counts a bit wrong when it differs from s[n-6] ^ s[n-7] of the bits received, or when seven zeros precede it, so a silent line never passes. A far-end word is 32 bits of the slicer's own framing. Wake time is counted from the clk_word edge that writes idle low to the end of the first error-free far-end word, rounded up to whole word clocks.

## 4 Figures

`benches/model.py` builds the binary, runs the search and the final task, and measures every eye with `txmeas.eye_height`, the function of the transistor lane, on the 127 PRBS7 bits of a block. The FIR search keeps the largest eye, with ties to the lowest pre and then post. The error-rate estimate is a statistical eye of the pulse response of the final run (`benches/stateye.py`, called by the model bench). It sums the intersymbol interference of the chosen taps for random data at each phase and threshold, and adds the transmitter's deterministic jitter as dual-Dirac terms measured on transistors at the same corner by a short deck of tx_ckbuf and tx_mux41 (`benches/jitter.py`): the window skew, and the duty-cycle distortion at the worse of 47% and 53% phase duty. On top come 0.3 ps rms of random jitter and 1 mV rms of receiver-referred noise, both assumed (architecture, section 5). It prints eye height and width at 1e-12 and 1e-15 and the lowest rate in the eye. A model run proves no error rate, and the estimate holds only for the noise and jitter it assumes.

## 5 Results

The figures below come from the model (`benches/model.py`) on parameter files that `benches/modelparams.py --corner` wrote from schematic block runs at each corner with wire load 1, with the logic and circuits as they stood in the working tree.

| Figure | tt | ss | ff |
|---|---|---|---|
| Chosen pre, post, swing | 0, 21, 0 | 0, 22, 0 | 0, 20, 0 |
| zcode_pu, zcode_pd | 25, 24 | 46, 41 | 10, 10 |
| Trim | 32 | 31 | 32 |
| Far-end eye over 0.40 UI (mV), 127 bits | 106.5 | 101.1 | 112.9 |
| Wake to the first error-free word (word clocks) | 2 | 2 | 2 |
| Cold bring-up (us) | 1.89 | 2.88 | 1.14 |
| Near loopback, driver off, errors in bits | 0 in 2304 | 0 in 2304 | 0 in 2304 |
| Estimated log10 bit error rate | -2778 | -2675 | -2432 |
| CPU of the block runs (s) | 105 | 89 | 108 |
| CPU of the search and final runs (s) | 37 | 38 | 33 |

The Verilator build took 57 CPU seconds. The error-rate figures are estimates under the noise and jitter of section 4 and say only that the model's eye is far from closing.

The model was compared with the transistor lane at one setting, pre 1, post 20, swing 0 and codes 25 and 23, which `benches/lane.py lane` uses until it takes the model's codes. Run by hand at tt and ss with a header and netlist of the same circuits (199 UI, about 1,200 CPU seconds each), the transistor lane gave 107.9 and 80.7 mV and the model 105.7 and 86.8 mV at those codes, 2.1% low and 7.5% high. At ss those codes leave the driver at about 64 ohm, where the model's source correction is only first order.
