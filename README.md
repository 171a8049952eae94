# Kash

Kash is the wireless-power front end of a battery-less sensor node, built on SKY130. A 100 kHz inductive link delivers 200 mV peak on each of two terminals, in antiphase, through about 1 kOhm per side. Two full-wave CMOS rectifier cells, stacked and AC-coupled to the link through MIM capacitors, turn it into a DC output that holds a 1.5 MOhm load with 40 pF. Every rectifier device runs in weak inversion. The PMOS pass devices sit in n-wells tied to their own gates, which lowers their threshold while they conduct and raises it while they block, and each cell's NMOS clamp pair sits in an isolated p-well on the cell's lower node.

A production test path on a separate 1.8 V test rail lets a tester with a 100 kHz generator and DC meters screen the block. A sequencer clocked by the tester steps a resistor load bank through 0.75, 1.5 and 3.0 MOhm, routes vout (and then vmid) through a mux to a unity-gain buffer, reads vout once more with every load open, and raises a strobe for each reading. In the field the test rail is at 0 V, and the test path neither loads nor leaks. The whole IP is drawn and checked as one hard block, with a LEF and the views that an integrator takes.

```
         C1p, C1n                       C2p, C2n
 rf_p ──||──┐                    rf_p ──||──┐
            ├─ cell 1 ── vmid ─┬─           ├─ cell 2 ── vout ─┬─ 40 pF and load (outside)
 rf_n ──||──┘  lo = vss        │  rf_n ──||──┘  lo = vmid       ├─ load_bank: 0.75, 1.5, 3.0 MOhm
                              Cmid                             └─ test_mux ─ test_buffer ─ test_out
                               │       vmid ──────────────────────┘             │
                              vss            bias_reference ── ibias ───────────┘

 test_clk, test_rst_n, test_start ─ kash_sequencer ─ load and mux selects, buffer enable, test_strobe, test_done
```

The datasheet, with the test procedure, every figure at each corner with its source, the area and the caveats, is [doc/datasheet.rst](doc/datasheet.rst). The real-number model is described in [doc/model.rst](doc/model.rst).

## Results

The table is `spec/table.md` of the whole `signoff run signoff/kash.toml` in the CI run of commit de26103 (`bash .ci/run` on a fresh clone with ../shared beside it and an empty HOME, 8 cores, 80 minutes of wall time and 295 CPU minutes, on a host slower than that of earlier runs, with two recorded runs of the discharge screen beside it: there the system bench of commit e205b8a, run with `signoff sim` beside other work, took 54 minutes at tt and 63 at ff_hot, against 31 and 40 in that commit's own CI run). The verdict was SIGNOFF PASS: every row is met. Every drawn block is its Magic extraction (capacitance only) in every bench that holds it: the core, with the schematic of its well junctions beside it, the buffer, the reference, the load bank and the mux. A status of "met on the schematic" marks the benches that also hold the sequencer, whose cells signoff simulates from the kit's SPICE netlists with no layout (isolation and the system bench), with the straps between the blocks as the capacitances extracted from the assembled layout (design/kash_top_wires.spice). A plain "met" means every block of the bench was extracted, or the bench had no analog netlist (the sequencer's testbench and flow). The same run gave SIGNOFF PASS for each drawn block's own configuration and for the assembled IP's (signoff/kash_top.toml), and every planted fault of every configuration was caught. `signoff/pending` is empty.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC output into 1.5 MOhm and 40 pF, typical, extracted | at least 160 | 380.05 | mV | tt | 380.05 | 380.05 | met |
| DC output into 1.5 MOhm and 40 pF, every corner, extracted | at least 100 | 320.75 | mV | ss_cold | 320.75 | 380.05 | met |
| DC output into 1.5 MOhm and 40 pF, typical, extracted (stretch) | at least 200 | 380.05 | mV | tt | 380.05 | 380.05 | met (stretch) |
| Power-conversion efficiency at 1.5 MOhm, typical, extracted (stretch) | at least 30 | 54.083 | % | tt | 54.083 | 54.083 | met (stretch) |
| Rectifier discharge from VOUT at 160 mV, load removed, sources at 0 V | at most 10 | 4.2966 | nA | ff_hot | 4.2966 | 4.2966 | met |
| Forward and reverse drain-current expressions against ngspice over the operating range | at most 25 | 23.11 | % | tt | 23.11 | 23.11 | met |
| Test-path leakage into VOUT at test rail 0 V and VOUT 300 mV | at most 0.5 | 0.0078784 | nA | ff_hot | 0.0078784 | 0.0078784 | met on the schematic |
| Untrimmed buffer error from VOUT over 50 to 300 mV, every corner and mismatch sample | at most 5 | 1.7366 | mV | ss_cold sample 12 | 0.041713 | 1.7366 | met |
| Buffer phase margin into 100 pF and 1 MOhm | at least 55 | 68.869 | deg | ff_hot vin=0.3 | 68.869 | 79.106 | met |
| Reference current after a test-rail ramp from 0 V | at least 10 | 77.787 | nA | ss_cold ramp_us=1 | 77.787 | 138.31 | met |
| Test-rail current, the largest mean over any reading of the test sequence, typical | at most 15 | 4.0554 | uA | tt | 4.0554 | 4.0554 | met on the schematic |
| Test pin reading of VOUT at the 1.5 MOhm code, whole circuit, typical | at least 160 | 380.67 | mV | tt | 380.67 | 380.67 | met on the schematic |
| Test pin reading of VOUT at the 1.5 MOhm code, whole circuit, every corner | at least 100 | 346.7 | mV | ff_hot | 346.7 | 380.67 | met on the schematic |
| Model against extracted rectifier, DC output at the three load codes | at most 10 | 4.956 | % | tt | 4.956 | 4.956 | met |
| Sequencer testbench failures around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Checks made by the sequencer testbench | at least 20 | 638 |  | tt | 638 | 638 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and antenna violations after the OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at the slow corner with a 5% derate | at least 0 | 39.508 | ns | tt | 39.508 | 39.508 | met |
| Hold slack at the slow corner with a 5% derate | at least 0 | 0.3583 | ns | tt | 0.3583 | 0.3583 | met |
| Setup slack at the fast corner with a 5% derate | at least 0 | 38.81 | ns | tt | 38.81 | 38.81 | met |
| Hold slack at the fast corner with a 5% derate | at least 0 | 0.1844 | ns | tt | 0.1844 | 0.1844 | met |
| Each pin reading against its own node, the largest magnitude | at most 5 | 0.26805 | mV | ss_cold | 0.038233 | 0.26805 | met on the schematic |
| Each pin reading against the mean over the clock before its strobe, the largest magnitude; 0.3 mV of drift leaves about 1 mV of settling | at most 0.3 | 0.076412 | mV | ss_cold | 0.0048733 | 0.076412 | met on the schematic |
| Voltage on the selected tap of the load bank, the largest over the readings | at most 2 | 0.75267 | mV | ff_hot | 0.59658 | 0.75267 | met on the schematic |
| Readings rise with the load, the smaller of the two steps | at least 1 | 97.989 | mV | ff_hot | 97.989 | 138.1 | met on the schematic |
| Open-load reading above the 3.0 MOhm reading | at least 1 | 78.044 | mV | ff_hot | 78.044 | 207.64 | met on the schematic |
| vmid reading over the 1.5 MOhm reading | at least 0.35, at most 0.65 | 0.57586 |  | ff_hot | 0.50807 | 0.57586 | met on the schematic |
| Time with vout and vmid selected together, from an unreset power-up on | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic |
| Strobes in one test sequence, one for each reading (vout at 0.75, 1.5 and 3.0 MOhm, vmid at 1.5 MOhm, and vout with every load open) | at least 5, at most 5 | 5 |  | tt | 5 | 5 | met on the schematic |
| test_done high with every switch open at the end of the sequence | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Output events of the transistor sequencer (buf_en, each select, strobe and done) missing, extra or off the clock edge that the RTL gives for the run's own tester inputs, from the rise of buf_en on, and any output change after reset release that lies on no clock edge | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| test_out against vout over the last clock of the bias wait, the largest magnitude of a mean over one link period; the buffer's own 5 mV, so the first reading starts from vout and not from a rail | at most 5 | 4.7779 | mV | ss_cold | 0.85939 | 4.7779 | met on the schematic |
| Flop inputs that test_start reaches in the cell netlist | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met |
| Flops in line from test_start in the cell netlist, each the only load on the net before it (buffers followed as wire), so that nothing but the second flop reads the first | at least 2 | 2 |  | tt | 2 | 2 | met |
| Flops with an asynchronous reset behind sel_out and sel_mid, so that a reset moves one input of the mux decode | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met |
| Cells and nets of the routed sequencer that differ from the simulated netlist | at most 0 | 0 |  | tt | 0 | 0 | met |
| Slew, capacitance and fanout violators at both corners outside the listed tester inputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| Test-path leakage into vmid at test rail 0 V | at most 0.5 | 0.00042448 | nA | ff_hot | 0.00042448 | 0.00042448 | met on the schematic |
| Buffer DC loop gain, beside the phase margin | at least 40 | 51.967 | dB | ff_hot vin=0.05 | 51.967 | 80.201 | met |
| Buffer loop phase at low frequency, which shows the probe's sign | at least -10, at most 10 | -0.1453 | deg | ss_cold vin=0.3 | -0.1453 | -0.0062403 | met |
| Start-up branch current 200 us after the rail ramp | at most 1 | 0.02489 | nA | ff_hot ramp_us=1 | 0.0016219 | 0.02489 | met |
| Reference current over n Ut ln(K) / R at the corner | at least 0.7, at most 1.4 | 1.2376 |  | ff_hot ramp_us=1 | 1.1831 | 1.2376 | met |
| Reference current after a 10 ms rail ramp | at least 10 | 77.788 | nA | ss_cold ramp_us=10000 | 77.788 | 77.788 | met |
| Reference current after the rail drops to 0 V for 1 ms and returns | at least 10 | 77.787 | nA | ss_cold | 77.787 | 138.31 | met |
| Start-up branch current after the restart | at most 1 | 0.024857 | nA | ff_hot | 0.0016219 | 0.024857 | met |
| Buffer phase margin into 100 pF and 1 MOhm with the input at the 3.0 MOhm reading and in the open gap | at least 55 | 67.099 | deg | ff_hot vin=0.72 | 67.099 | 80.341 | met |
| Untrimmed buffer error over 0.3 to 0.6 V, where the 1.5 and 3.0 MOhm readings sit, every corner and mismatch sample | at most 5 | 1.6961 | mV | ss_cold vhi=0.6 vlo=0.3 sample 12 | 0.017616 | 1.6961 | met |
| Untrimmed buffer error over 0.5 to 0.75 V, where the open-load reading sits (523 mV at ff_hot to 716 mV at ss_cold), every corner and mismatch sample | at most 5 | 2.0644 | mV | ss_cold vhi=0.75 vlo=0.5 sample 15 | 0.026121 | 2.0644 | met |
| Reference current after a test-rail ramp from 0 V, every mismatch sample | at least 10 | 73.696 | nA | ss_cold ramp_us=1 sample 4 | 73.696 | 142.32 | met |
| Start-up branch current 200 us after the rail ramp, every mismatch sample | at most 1 | 0.067136 | nA | ff_hot ramp_us=1 sample 20 | 0.0016197 | 0.067136 | met |
| DC output into 1.5 MOhm and 40 pF, every mismatch sample | at least 100 | 316.06 | mV | ss_cold sample 25 | 316.06 | 385.54 | met |
| The model's own DC output into 1.5 MOhm and 40 pF, parameters from the extracted core | at least 160 | 390.61 | mV | tt | 390.61 | 390.61 | met |
| Model against extracted rectifier, DC output at the three load codes, slow cold and fast hot, parameters fitted at the corner | at most 10 | 6.845 | % | ss_cold | 1.563 | 6.845 | met |

The DC output into 1.5 MOhm and 40 pF at each corner, from rectifier_dc on the extracted core with the well junctions beside it, in the same CI run:

| Corner | vout_mv | vmid_mv | pce_pct |
|---|---|---|---|
| tt | 380.05 | 200.74 | 54.08 |
| ss_cold | 320.75 | 163.25 | 44.42 |
| ff_hot | 375.15 | 209.96 | 37.24 |

The system testbench runs kash_top with the sequencer as transistors and every drawn block extracted through one whole test sequence. Its five readings in the same CI run, with test_out against vout over the last clock of the bias wait and the time each corner took:

| Corner | vpin_075_mv | vpin_150_mv | vpin_300_mv | vpin_mid_mv | vpin_open_mv | rail_ua | bias_error_mv | Run time |
|---|---|---|---|---|---|---|---|---|
| tt | 242.57 | 380.67 | 519.74 | 200.65 | 638.70 | 4.06 | 2.53 | 72 min |
| ss_cold | 215.80 | 351.74 | 509.14 | 178.71 | 716.78 | 3.00 | 4.78 | 76 min |
| ff_hot | 220.46 | 346.70 | 444.69 | 199.65 | 522.73 | 5.80 | 0.86 | 71 min |

## Blocks

| Block | File | What it holds |
|---|---|---|
| rectifier_cell | design/rectifier_cell.spice | Cross-coupled nfet_01v8_lvt clamp pair (W/L 60/2) in a p-well on lo, cross-coupled pfet_01v8_lvt pass pair (W/L 10/0.35), each PMOS in an n-well on its gate |
| rectifier_core | design/rectifier_core.spice, layout/rectifier_core.tcl | Two cells, four 20 pF coupling capacitors with their bottom plates toward the link, an 11 pF reservoir on vmid. This is the drawn core, simulated as its extraction |
| rectifier_wells | design/rectifier_wells.spice | The deep n-well junctions of both cells and the n-well junction of each PMOS, which extraction does not produce, kept beside the core on its vmid, vout and cell-input ports |
| bias_reference | design/bias_reference.spice, layout/bias_reference.tcl | Weak-inversion beta multiplier (K = 8) with a res_xhigh_po resistor and a start-up that works at DC and releases to pA. About 100 nA into ibias |
| test_buffer | design/test_buffer.spice, layout/test_buffer.tcl | Two-stage Miller op-amp with a PMOS input pair, biased from ibias, parked low when disabled |
| test_mux | design/test_mux.spice, layout/test_mux.tcl | A long series nfet_01v8 on vout and on vmid, each followed by a transmission gate whose PMOS well sits on the inner node |
| load_bank | design/load_bank.spice, layout/load_bank.tcl | Four 0.75 MOhm res_xhigh_po segments with taps switched to vss by nfet_01v8 |
| kash_sequencer | rtl/kash_sequencer.sv | The test sequence, synthesized once to sky130_fd_sc_hd cells. That one cell netlist is checked in Icarus by tb/, placed and routed unchanged by flow/, and simulated as transistors |
| kash_rectifier | model/kash_rectifier.sv | Real-number model of the rectifier core, DC output against amplitude and load, with a parameter file fitted at each corner (doc/model.rst) |
| kash_top | design/kash_top.spice, layout/kash_top.tcl, rtl/kash_top.bb.v | The whole IP as drawn: the six blocks and the routed sequencer joined by the script's straps. For simulation benches/kash_top_sim.py adds the core's wells and, on the schematic, the straps' capacitances (design/kash_top_wires.spice) |

| kash_top port | Direction | Use |
|---|---|---|
| rf_p, rf_n | in | Link terminals |
| vout | out | Rectified output |
| vss | supply | Ground |
| vdd_test | supply | Test rail, 1.62 to 1.98 V in test and 0 V in the field |
| test_clk, test_rst_n, test_start | in | Tester clock (25 kHz nominal), reset (active low, asynchronous), start |
| test_out | out | Buffered reading, for a load of 100 pF and 1 MOhm |
| test_strobe, test_done | out | A reading is valid, the sequence is done |

## Drawn blocks

The rectifier core is drawn by `layout/rectifier_core.tcl` with Magic's sky130 device generators, and `make layout` writes `build/layout/rectifier_core.gds`. Each cell is mirror-symmetric about its own axis, with MN1 against MN2 and MP1 against MP2, and the two cells mirror each other about the middle row. The four 11-unit coupling arrays mirror each other across the core, and the 6-unit reservoir sits in the middle row with its metal3 bottom plate on vss. Each PMOS has its own n-well tapped to its gate. Each NMOS pair sits in a p-well tapped to lo, inside a deep n-well ringed by n-well and tapped to hi. One substrate ring carries vss.

The core measures 367 by 174 um (63,722 um², from `signoff run signoff/rectifier_core.toml` in the CI run of commit de26103), almost all of it MIM capacitors. `signoff/rectifier_core.toml` holds the core alone: DRC in the kit's KLayout deck and in Magic, LVS with Netgen, and its DC output on the extracted netlist at the three corners. In `signoff/kash.toml` the core is its extraction (capacitance only) in every bench that holds it. The well junctions, which Magic does not extract, stay beside it in `design/rectifier_wells.spice` with the drawn areas. The four cell inputs are ports of the core, labelled on their metal4 buses, so that the PMOS n-well junctions can reach them.

![Rectifier core layout](doc/rectifier_core_layout.png)

The four blocks of the test path are drawn the same way, each by its own script in `layout/`, and every bench simulates their extractions too. Each script draws every device of its schematic as its own instance, split into fingers where that helps the matching, so that each keeps its own mismatch draw. Dummies have every terminal on one net, and LVS drops them.

| Block | Matching as drawn |
|---|---|
| test_buffer | The input pair and the NMOS mirror each in one row of six fingers, dummy, A, B, B, A, dummy, with a common centroid on the block's axis. The pair sits in its own n-well on tail, and its dummies are tied to tail. The 60 by 60 um Miller MIM and the nulling resistor sit beside the output stage |
| bias_reference | M1 in the centre of a 3 by 3 array of the core devices, each w = 20 um in four fingers, ringed by 16 dummies. The resistor is four 22 um strips of res_xhigh_po in series between two dummy strips. The PMOS mirror and sense devices, each in two halves, share one row and one centroid, with a dummy at each end |
| load_bank | The four segments side by side in one orientation, current upward in each, with a dummy segment at each end. Each tap switch sits over the top of its own segment |
| test_mux | The vout and vmid legs are mirror images. Each series NMOS is the only device on its input, and each transmission-gate PMOS has its own n-well tapped to its inner node |

Each block has its own configuration in `signoff/` (test_buffer.toml, bias_reference.toml, load_bank.toml, test_mux.toml) with DRC in both decks, LVS and one row on the block alone at every corner: the buffer's phase margin (benches/buffer_margin.sp, with an ideal 100 nA bias), the reference's start-up, its current after a rail ramp (benches/reference_startup.sp), the codes' ratios through their switches (benches/bank_ratio.sp) and the mux's leakage with the rail at 0 V (benches/mux_leakage.sp). The bank's ratio bench measures each code's resistance through its switch and holds the 1.5 and 3.0 MOhm codes within 1% of 2 and 4 times the 0.75 MOhm code. A planted layout fault, one segment drawn 10% short, must fail it, and LVS reports that fault too.

Each block's row in the CI run of commit de26103, on its extraction at tt, ss_cold and ff_hot, with the drawn area that the same run reports:

| Configuration | Row | Limit | Worst | Where | Area, um² |
|---|---|---|---|---|---|
| rectifier_core | DC output into 1.5 MOhm and 40 pF | at least 100 mV | 320.73 mV | ss_cold | 63,722 |
| test_buffer | Phase margin into 100 pF and 1 MOhm, 100 nA bias, input at 50, 300, 520 and 720 mV | at least 55 deg | 64.84 deg | ff_hot, 720 mV | 9,290 |
| bias_reference | Output current into the buffer's diode load, 200 us after 1 us and 100 us rail ramps | at least 10 nA | 77.98 nA | ss_cold, 100 us ramp | 3,105 |
| load_bank | Largest error of the 1.5 and 3.0 MOhm codes against 2 and 4 times the 0.75 MOhm code | at most 1% | 0.25% | ff_hot | 2,059 |
| test_mux | Current drawn from vout with the test rail at 0 V, vout at 300 mV and vmid at 150 mV | at most 0.1 nA | 0.00059 nA | ff_hot | 403 |

In the same run the planted short segment read 5.15% at ff_hot and failed the bank's row, and the core's planted open n-well failed its LVS.

![Test-path blocks as drawn](doc/test_path_layout.png)

## The hard block

`layout/kash_top.tcl` places the five drawn blocks as `make layout` writes them and the sequencer as its flow routed it, and joins them with straps that the script draws, with no router. `make layout-top` runs the flow first and writes `build/layout/kash_top.gds` and its LEF. The core sits along the bottom edge, and above it, from left to right, the buffer, the mux with the reference over it, the bank lying flat, and the sequencer in the top-right corner, as far as it can be from the link inputs, vout and vmid. vout leaves the core on metal2 and passes the mux and the bank on its way to its port on the bottom edge. vmid runs straight up the core's axis to the mux, and ibias is about 20 um of metal2 from the reference to the buffer. The select straps run on their own tracks and cross none of vout, vmid or the link straps. vdd_test is a metal4 trunk with a drop to every block, the sequencer's n-wells sit on it, and one substrate ring on vss surrounds the tile and joins every block's ring.

| Port | Edge | Layer |
|---|---|---|
| rf_p | left | metal3 |
| rf_n | right | metal3 |
| vout | bottom | metal2 |
| vss | outer ring | li and metal1 |
| vdd_test | top | metal4 |
| test_clk, test_rst_n, test_strobe, test_done | top | metal2 |
| test_start | right | metal3 |
| test_out | left | metal3 |

`signoff/kash_top.toml` holds the assembled IP alone: DRC in the kit's KLayout deck and in Magic, LVS of the whole IP against design/kash_top.spice with the sequencer as its cell netlist, the LEF, metal density over the tile, and one row, the IP's DC output in the field (test rail and every tester input at 0 V) into 1.5 MOhm and 40 pF on the extracted tile at every corner, with the core's well junctions added inside it by benches/field_run.py. The tile is 375.16 by 278.875 um (104,622 um²). Every metal meets the kit's density rule over the tile: metal3 and metal4, which the core's MIM arrays fill, sit at 53.4% and 50.9% against 60% (`make layout-density`). `make views` writes the integrator's views into `build/views/`: the GDS, the LEF, the extracted netlist and a copy with the wells added, the black-box Verilog (rtl/kash_top.bb.v), the model with its parameter files, and the datasheet.

![Kash as one hard block](doc/kash_top_layout.png)

## Test procedure

The tester drives the link, raises the test rail and pulses test_rst_n low. Three clocks or more after reset is released, it raises test_start and holds it high until test_done. The nominal tester clock is 25 kHz, four link periods a clock. test_start passes a two-flop synchronizer, and on the third rising clock edge after it rises the sequencer enables the buffer, selects vout on the mux and applies the 0.75 MOhm code for a bias wait of 4 clocks, so test_out follows vout from the start. It then takes five readings: vout at 0.75, 1.5 and 3.0 MOhm, vmid at 1.5 MOhm, and vout with every load open. Before each reading every switch that leaves the code opens for a clock before the new one closes, and the new code settles for 18 clocks (720 us). test_strobe is then high for one clock. After the fifth reading every switch opens and test_done goes high.

The tester stops test_clk while test_strobe is high, for as long as its DC meter needs (1 to 20 ms is typical), and reads test_out in that time. The sequencer is fully synchronous, so every select and the strobe hold while the clock is stopped. The meter's aperture must be at least 150 us or a whole number of 10 us link periods, because test_out carries a few mV of 200 kHz ripple.

| Reading | Selects | Node |
|---|---|---|
| 1 | sel_075, sel_out | vout at 0.75 MOhm |
| 2 | sel_150, sel_out | vout at 1.5 MOhm |
| 3 | sel_300, sel_out | vout at 3.0 MOhm |
| 4 | sel_150, sel_mid | vmid at 1.5 MOhm |
| 5 | sel_out | vout with every load open |

The fifth reading is the open-circuit output, where only the mux and the buffer's input load vout. The datasheet gives the discharge screen that follows it: the tester keeps the clock stopped in the fifth strobe, switches the link to 0 V and reads test_out again after a set time.

## Building and checking

The project needs the SKY130 PDK (sky130A) under `PDK_ROOT`, ngspice, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Magic, Netgen, KLayout (with its Python module in `PYTHON_EXE` for the layout plot), Python 3 with NumPy and pytest (matplotlib for the datasheet curves), and the sign-off command `signoff`. `signoff` judges every figure against the specification's limits. The last line of its report is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Draws every block and prints the IP's main figure, the DC output and efficiency of the extracted core into 1.5 MOhm and 40 pF at tt, ss_cold and ff_hot, in under a minute |
| `make system` | Synthesizes the sequencer and runs the whole IP through one test sequence at tt (system testbench), printing its readings, about 45 to 75 minutes by host |
| `make test` | The test command: builds, runs the short tests, runs `signoff run` on every configuration in `signoff/` and prints the open items |
| `make unit` | The short tests alone |
| `make layout` | Draws the core and the four test-path blocks with Magic's sky130 device generators into `build/layout/` |
| `make layout-top` | Routes the sequencer with the flow and assembles the whole IP into `build/layout/kash_top.gds` and its LEF |
| `make layout-density` | Each metal's density over the assembled tile against the kit's density rule |
| `make views` | The integrator's views of the hard block in `build/views/` |
| `make strap-caps` | Extracts the assembled IP and each drawn block, and writes the straps' capacitances into `design/kash_top_wires.spice` |
| `make layout-plot` | Redraws `doc/rectifier_core_layout.png` and `doc/test_path_layout.png` from the built layouts |
| `make sequencer-tb` | The sequencer testbench and reset test in Icarus, on the RTL and the cell netlist |
| `make flow` | Places and routes the synthesized sequencer netlist unchanged with the stock OpenROAD flow on sky130hd, in `build/flow/`, with its netlist changes, violations, listed violators and slack |
| `make model-params` | Fits the model's parameters at tt, ss_cold and ff_hot and writes `model/kash_params_tt.txt`, `model/kash_params_ss_cold.txt` and `model/kash_params_ff_hot.txt` |
| `make model-record` | Recorded run: the model against the extracted core from 100 to 300 mV in 25 mV steps at 47 kOhm, 470 kOhm, 1.5, 5 and 20 MOhm, and the three codes at 200 mV, at tt, ss_cold and ff_hot, into `runs/model_record.txt`, with its error summary in `runs/model_error.txt`, about 26 minutes on 2 cores |
| `make model-error` | Rewrites `runs/model_error.txt` from the existing model record |
| `make amplitude-corners` | Recorded run: the extracted core's output into 1.5 MOhm and 40 pF from 100 to 300 mV of link amplitude at tt, ss_cold and ff_hot, with the least amplitude for 100 mV at each, into `runs/amplitude_corners.txt`, about 4 minutes on 2 cores |
| `make drain-corners` | Recorded run: the drain_model bench at tt, ss_cold and ff_hot, into `runs/drain_corners.txt`, about 7 CPU minutes |
| `make model-sweep` | The model alone over load and amplitude, into `runs/model_sweep.txt` |
| `make datasheet-plots` | Redraws the datasheet's curves from the two model records |
| `make isolation-field` | Recorded run: isolation at ff_hot with vout at 0.75 V and vmid at 0.375 V, into `runs/isolation_field.txt` |
| `make open-settle` | Recorded run: vout's settling from the vmid reading to every load open, at every corner, into `runs/open_settle.txt`, about 3 minutes on 3 cores |
| `make discharge-screen` | Recorded run: the system testbench to the fifth strobe, the clock held there and the link switched to 0 V, test_out and vout over 2 ms at tt and ff_hot, into `runs/discharge_screen.txt` |
| `make buffer-sweep` | Recorded run: buffer error from 40 to 720 mV at every corner, into `runs/buffer_dc_wide.txt` |
| `make crossings` | Recorded run: each block's shortest bench at five crossings of process, rail, temperature and passives (`benches/crossings.toml`), into `runs/crossings.txt`, about 7 minutes on one core |
| `make startup-planted` | Recorded run: the startup bench on three planted copies, into `runs/startup_planted_runs.txt`, about 1 minute |
| `make buffer-sigma` | Recorded run: the buffer error over 100 mismatch samples at tt with every drawn block extracted and with every block its schematic, into `runs/buffer_sigma.txt`, about 7 minutes on 4 cores |
| `make buffer-mismatch` | Recorded run: buffer error with 100 mismatch samples over 50 to 300 mV and 0.3 to 0.6 V at ss_cold and ff_hot, into `runs/buffer_mismatch.txt`, about 6 minutes on 2 cores |
| `make bipolar-cost` | Recorded run: the extracted core with the kit's parasitic bipolars at tt and ff_hot, into `runs/bipolar_cost.txt`, about 1 minute |
| `make bank-tempco` | Recorded run: each bank code with the kit's temperature coefficient applied by hand, and the reading shift it causes, at the three corners, into `runs/bank_tempco.txt`, about 8 minutes |
| `make sequencer-alone` | Recorded run: the sequencer alone as transistors with the system testbench's tester inputs and options at tt, ss_cold and ff_hot, each output event against the RTL's clock edge, into `runs/sequencer_alone.txt`, about 13 minutes on 3 cores |
| `make system-planted` | Recorded run: the system bench at tt on two planted copies, into `runs/system_planted_runs.txt`, about 32 minutes on 2 cores |

While designing, one bench runs at one corner with `signoff sim signoff/kash.toml BENCH --corner tt`.

## Repository

| Folder | Holds |
|---|---|
| design/ | One hand-written SPICE subcircuit a block |
| rtl/ | The sequencer, its synthesis script, the script that writes its cell netlist as SPICE, and the black-box Verilog of kash_top |
| tb/ | The sequencer's self-checking testbench, its reset test, the real-valued test path around the model, and the edges testbench that gives the system bench each output's clock edge from the RTL |
| model/ | The real-number model, its parameter files for tt, ss_cold and ff_hot, the drain-current expressions (drain_current.py, shared by the drain_model bench and the fit), the parameter fit and the sweep |
| flow/ | The sequencer's OpenROAD configuration, constraints and flow script |
| layout/ | One script a drawn block, the script that assembles the IP (kash_top.tcl), the procedures they share (draw.tcl), the density and strap-capacitance scripts, and the script that plots them |
| benches/ | ngspice decks, the command benches (drain_model, model_fit, sequencer_tb, and reference_run, which runs the start-up and restart decks on any netlist), the system testbench's measurement script, the scripts behind the amplitude and model-error records, and records.toml with the decks of the bipolar, bank and sequencer-alone records |
| signoff/ | kash.toml, the locked limits it includes, one configuration for each drawn block and one for the assembled IP (kash_top.toml), and pending |
| tests/ | Short tests, with the inputs we write in tests/cases/, planted faults in tests/faults/ and the patches of the recorded planted runs in tests/planted/ |
| runs/ | Recorded results of runs too long for CI |
| doc/ | Datasheet, model, drain-current expressions, design review table, design notes, and the plots with their script |
