# Kash

Kash is the wireless-power front end of a battery-less sensor node, built on SKY130. A 100 kHz inductive link delivers 200 mV peak on each of two terminals, in antiphase, through about 1 kOhm per side. Two full-wave CMOS rectifier cells, stacked and AC-coupled to the link through MIM capacitors, turn it into a DC output that holds a 1.5 MOhm load with 40 pF. Every rectifier device runs in weak inversion. The PMOS pass devices sit in n-wells tied to their own gates, which lowers their threshold while they conduct and raises it while they block, and each cell's NMOS clamp pair sits in an isolated p-well on the cell's lower node.

A production test path on a separate 1.8 V test rail lets a tester with a 100 kHz generator and DC meters screen the block. A sequencer clocked by the tester steps a resistor load bank through 0.75, 1.5 and 3.0 MOhm, routes vout (and then vmid) through a mux to a unity-gain buffer, and raises a strobe for each reading. In the field the test rail is at 0 V, and the test path neither loads nor leaks.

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

## Results

RESULTS_TABLE

## Blocks

| Block | File | What it holds |
|---|---|---|
| rectifier_cell | design/rectifier_cell.spice | Cross-coupled nfet_01v8_lvt clamp pair (W/L 60/2) in a p-well on lo, cross-coupled pfet_01v8_lvt pass pair (W/L 10/0.35), each PMOS in an n-well on its gate |
| rectifier_core | design/rectifier_core.spice | Two cells, four 20 pF coupling capacitors with their bottom plates toward the link, an 11 pF reservoir on vmid. This is the block to be drawn |
| rectifier_wells | design/rectifier_wells.spice | The deep n-well junctions of both cells, which extraction does not produce, kept beside the core |
| bias_reference | design/bias_reference.spice | Weak-inversion beta multiplier (K = 8) with a res_xhigh_po resistor and a start-up that works at DC and releases to pA. About 100 nA into ibias |
| test_buffer | design/test_buffer.spice | Two-stage Miller op-amp with a PMOS input pair, biased from ibias, parked low when disabled |
| test_mux | design/test_mux.spice | A long series nfet_01v8 on vout and on vmid, each followed by a transmission gate whose PMOS well sits on the inner node |
| load_bank | design/load_bank.spice | Four 0.75 MOhm res_xhigh_po segments with taps switched to vss by nfet_01v8 |
| kash_sequencer | rtl/kash_sequencer.sv | The test sequence, synthesized to sky130_fd_sc_hd cells and simulated as transistors |
| kash_top | design/kash_top.spice | The whole IP |

| kash_top port | Direction | Use |
|---|---|---|
| rf_p, rf_n | in | Link terminals |
| vout | out | Rectified output |
| vss | supply | Ground |
| vdd_test | supply | Test rail, 1.62 to 1.98 V in test and 0 V in the field |
| test_clk, test_rst_n, test_start | in | Tester clock (100 kHz nominal), reset (active low, asynchronous), start |
| test_out | out | Buffered reading, for a load of 100 pF and 1 MOhm |
| test_strobe, test_done | out | A reading is valid, the sequence is done |

## Test procedure

The tester drives the link, raises the test rail and pulses test_rst_n low. Three clocks or more after reset is released, it raises test_start and holds it high until test_done. The nominal tester clock is 25 kHz, four link periods a clock. The sequencer enables the buffer and applies the 0.75 MOhm code for a bias wait of 4 clocks. It then takes four readings: vout at 0.75, 1.5 and 3.0 MOhm, and vmid at 1.5 MOhm. Before each reading every switch that leaves the code opens for a clock before the new one closes, and the new code settles for 18 clocks (720 us). test_strobe is then high for one clock. After the fourth reading every switch opens and test_done goes high.

The tester stops test_clk while test_strobe is high, for as long as its DC meter needs (1 to 20 ms is typical), and reads test_out in that time. The sequencer is fully synchronous, so every select and the strobe hold while the clock is stopped. The meter's aperture must be at least 150 us or a whole number of 10 us link periods, because test_out carries a few mV of 200 kHz ripple.

| Reading | Selects | Node |
|---|---|---|
| 1 | sel_075, sel_out | vout at 0.75 MOhm |
| 2 | sel_150, sel_out | vout at 1.5 MOhm |
| 3 | sel_300, sel_out | vout at 3.0 MOhm |
| 4 | sel_150, sel_mid | vmid at 1.5 MOhm |

## Building and checking

The project needs the SKY130 PDK (sky130A) under `PDK_ROOT`, ngspice, Yosys with read_slang, Python 3 with NumPy and pytest, and the sign-off command `signoff`. `signoff` judges every figure against the specification's limits. The last line of its report is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Synthesizes the sequencer to `build/kash_sequencer.spice` and runs the system testbench at tt, printing its readings |
| `make test` | The test command: builds, runs the short tests, runs `signoff run` on every configuration in `signoff/` and prints the open items |
| `make unit` | The short tests alone |
| `make isolation-field` | Recorded run: isolation at ff_hot with vout at 0.6 V and vmid at 0.3 V, into `runs/isolation_field.txt` |
| `make buffer-sweep` | Recorded run: buffer error from 40 to 720 mV at every corner, into `runs/buffer_dc_wide.txt` |

While designing, one bench runs at one corner with `signoff sim signoff/kash.toml BENCH --corner tt`.

## Repository

| Folder | Holds |
|---|---|
| design/ | One hand-written SPICE subcircuit a block |
| rtl/ | The sequencer, its synthesis script and the script that writes its cell netlist as SPICE |
| benches/ | ngspice decks and the system testbench's measurement script |
| signoff/ | kash.toml, the locked limits it includes, and pending |
| tests/ | Short tests, with the inputs we write in tests/cases/ |
| runs/ | Recorded results of runs too long for CI |
| doc/ | Design review table and design notes |
