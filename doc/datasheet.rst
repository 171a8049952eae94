Kash datasheet
==============

Kash is the wireless-power front end of a battery-less sensor node on SKY130. It rectifies a 100 kHz inductive link of 200 mV peak per terminal, in antiphase, into a DC output that holds 1.5 MOhm and 40 pF. Two full-wave CMOS cells are stacked and AC-coupled to the link through MIM capacitors. Every rectifier device runs in weak inversion. Each PMOS pass device sits in its own n-well tied to its gate, which lowers its threshold while it conducts and raises it while it blocks, and each cell's NMOS clamp pair sits in an isolated p-well on the cell's lower node.

A test path on its own 1.8 V rail lets a production tester with a 100 kHz generator and DC meters screen the block. A sequencer clocked by the tester steps a resistor bank through three loads, routes vout and then vmid through a mux to a unity-gain buffer, reads vout once more with every load open, and raises a strobe for each reading. The whole IP is one hard block with a LEF, for the tester and for integration. In the field the test rail is at 0 V, and the test path neither loads nor leaks.

Block diagram
-------------

::

            C1p, C1n                       C2p, C2n
    rf_p ──||──┐                    rf_p ──||──┐
               ├─ cell 1 ── vmid ─┬─           ├─ cell 2 ── vout ─┬─ 40 pF and load (outside)
    rf_n ──||──┘  lo = vss        │  rf_n ──||──┘  lo = vmid       ├─ load_bank: 0.75, 1.5, 3.0 MOhm
                                 Cmid                             └─ test_mux ─ test_buffer ─ test_out
                                  │       vmid ──────────────────────┘             │
                                 vss            bias_reference ── ibias ───────────┘

    test_clk, test_rst_n, test_start ─ kash_sequencer ─ load and mux selects, buffer enable, test_strobe, test_done

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rf_p, rf_n
     - input
     - Link terminals, 200 mV peak each in antiphase at 100 kHz, through about 1 kOhm per side
   * - vout
     - output
     - Rectified output. The application holds 40 pF on it
   * - vss
     - supply
     - Ground and substrate
   * - vdd_test
     - supply
     - Test rail, 1.62 to 1.98 V in test and 0 V in the field
   * - test_clk
     - input
     - Tester clock, 25 kHz nominal, timed for up to 10 MHz
   * - test_rst_n
     - input
     - Reset, active low, asserted asynchronously
   * - test_start
     - input
     - Starts the test sequence
   * - test_out
     - output
     - Buffered reading of vout or vmid, for a load of 100 pF in parallel with 1 MOhm
   * - test_strobe
     - output
     - High while a reading is valid
   * - test_done
     - output
     - High when the sequence has finished with every switch open

Operating conditions
--------------------

The figures below are given at three corners. The test rail spans 1.62 to 1.98 V and the temperature 0 to 70 C. Nothing is trimmed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Test rail
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 70 C
     - low

Test procedure
--------------

The tester drives the link at 200 mV peak per terminal, raises the test rail and pulls test_rst_n low. Reset acts at once, without a clock. At least three clocks after test_rst_n rises, the tester raises test_start and holds it high until test_done. The nominal clock is 25 kHz, which is four link periods a clock.

The sequencer takes test_start through a two-flop synchronizer. On the third rising edge of test_clk after test_start rises, it enables the buffer, closes the 0.75 MOhm code and selects vout on the mux, for a bias wait of 4 clocks, so vout is near its loaded level before the first reading and test_out follows it. A test_start that changes within a few ns of a rising edge may be taken one clock earlier or later. It then takes five readings. Before each one, every switch that the new code does not keep opens one clock before the new code closes. The new code settles for 18 clocks (720 us at 25 kHz), and test_strobe is then high for one clock. After the fifth reading every switch opens, the buffer is disabled and test_done goes high until the next reset. A second pulse on test_start during the sequence, or test_start held high after it, starts nothing.

.. list-table::
   :header-rows: 1

   * - Reading
     - Selects
     - Node read on test_out
   * - 1
     - sel_075, sel_out
     - vout at 0.75 MOhm
   * - 2
     - sel_150, sel_out
     - vout at 1.5 MOhm
   * - 3
     - sel_300, sel_out
     - vout at 3.0 MOhm
   * - 4
     - sel_150, sel_mid
     - vmid at 1.5 MOhm
   * - 5
     - sel_out
     - vout with every load open (only the mux and the buffer's input load it)

The tester stops test_clk while test_strobe is high, either high or low, for as long as its DC meter needs (1 to 20 ms is typical), and reads test_out in that time. The sequencer is fully synchronous, so every select and the strobe hold while the clock is stopped. test_out carries a few mV of 200 kHz ripple, so the meter's aperture must be a whole number of 10 us link periods, or at least 150 us.

Test limits
~~~~~~~~~~~

A part passes when reading 2 is at least 100 mV, each of readings 1, 2, 3 and 5 lies above the one before it in that order, and reading 4 lies between 0.35 and 0.65 of reading 2. Reading 5 is the open-circuit output. It moves only about 0.5 mV for each nA drawn from vout, so on its own it screens gross leaks only, and the discharge screen below catches larger leaks that grow with vout as the part's own discharge does.

The bank's codes carry the res_xhigh_po sheet spread and its temperature coefficient, which ngspice drops. ``make bank-tempco`` (runs/bank_tempco.txt) measures each code through its switch at the corner and applies the kit's body coefficient by hand, then runs the extracted core into the corrected code and into the exact code. The shift is the reading into the corrected code less the reading into the exact one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code error, 0.75 / 1.5 / 3.0 MOhm
     - Shift of readings 1, 2, 3 and 4
   * - tt (27 C)
     - -0.2 / -0.4 / -0.4%
     - -0.4, -0.8, -0.7, -0.4 mV
   * - ss_cold (0 C, high sheet)
     - +23.1 / +22.9 / +22.8%
     - +34.3, +44.8, +45.9, +22.1 mV
   * - ff_hot (70 C, low sheet)
     - -23.1 / -23.3 / -23.4%
     - -44.6, -47.4, -24.3, -17.0 mV

Of the ff_hot shift on reading 2, -19.2 mV comes from the coefficient alone and the rest from the low sheet, which the simulated corner already holds. With the shift, reading 2 still sits far above the 100 mV limit at every corner.

Discharge screen
~~~~~~~~~~~~~~~~

Reading 5 alone screens gross leaks only, so the tester also measures how fast vout falls once the link stops. It keeps test_clk stopped in the fifth strobe, where every switch holds with vout selected and every load open, switches both link terminals to 0 V at a zero crossing, waits and reads test_out again. vout then falls at the discharge current over the capacitance on vout, and the buffer follows it within 0.4 mV from 0.75 ms on.

Discharge rises steeply with vout, about e-fold for each 75 mV at ff_hot (``make discharge-law``, runs/discharge_law.txt: 4.30 nA at 160 mV, 27.5 nA at 300 mV and 144 nA at 450 mV, link at 0 V and vout held), so vout first drops fast from the open-circuit level and then slows. A limit of 10 nA times the wait over 40 pF would reject good parts. The limit is set instead from the whole circuit's own curve at ff_hot (``make discharge-screen``, runs/discharge_screen.txt), where the part draws 4.30 nA at 160 mV. The limit assumes that a part at the specification's 10 nA draws 2.33 times as much at every voltage, through the same paths, so that it reaches in time T the level that this part reaches in 2.33 T. A leak that grows less steeply with vout, such as a resistance from vout to vss, can take a part over the 10 nA limit and still pass the screen.

.. list-table::
   :header-rows: 1

   * - Time after the link stops
     - test_out at ff_hot (70 C)
     - test_out at tt (27 C)
   * - 0
     - 525.9 mV
     - 639.6 mV
   * - 0.25 ms
     - 290.9 mV
     - 547.6 mV
   * - 0.5 ms
     - 240.2 mV
     - 537.5 mV
   * - 0.75 ms
     - 210.3 mV
     - 527.7 mV
   * - 1 ms
     - 189.1 mV
     - 518.0 mV
   * - 1.75 ms
     - 148.4 mV
     - 490.2 mV
   * - 2 ms
     - 138.8 mV
     - 481.3 mV

The screen, with 40 pF on vout at 70 C: 0.75 ms after the link stops, test_out must read at least 149 mV. A part at the discharge limit whose leak scales with its own discharge reads there what the ff_hot part reads at 1.745 ms (148.7 mV, between the table's last two rows), and the ff_hot part reads 210.3 mV, 61 mV above the limit. For another capacitance C on vout the wait scales with C (0.75 ms × C / 40 pF). The limit holds at 70 C, where the specification sets the discharge limit. At 27 C a part discharges far more slowly (527.7 mV at 0.75 ms at tt), so a screen at room temperature passes every part that meets the limit and does not by itself show the 70 C figure. The curve includes what the test path draws with the rail up (the bank's open switches, the mux's open vmid leg and the buffer's input), which the discharge row leaves out.

Electrical characteristics
--------------------------

The figures come from ``signoff run signoff/kash.toml`` in the CI run of commit de26103, except for the efficiency at ss_cold and ff_hot, which rectifier_dc prints in the same run without a row, and the 100-sample buffer figures, which come from ``make buffer-mismatch`` (runs/buffer_mismatch.txt). "Extracted" means that every drawn block in the bench was its Magic extraction (capacitance only): the rectifier core, with the schematic of its well junctions beside it, the buffer, the reference, the load bank and the mux. In the system testbench ("extracted, straps extracted") the sequencer is its cell netlist as transistors, and the straps between the blocks are the capacitances extracted from the assembled layout (design/kash_top_wires.spice, ``make strap-caps``). Mismatch rows give the worst of 30 fixed-seed samples.

Each device of the drawn buffer is its own instance in the extraction, so each draws its own mismatch. ``make buffer-sigma`` (runs/buffer_sigma.txt) runs the buffer over 0.3 to 0.6 V at tt with 100 samples: the largest level error of each sample has a sigma of 0.90 mV with every drawn block extracted and 0.92 mV with every block its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source
   * - DC output into exactly 1.5 MOhm and 40 pF
     - at least 160 at tt, 100 at every corner (stretch 200 at tt)
     - 380.1
     - 320.8
     - 375.2
     - mV
     - extracted
   * - DC output, worst mismatch sample
     - at least 100
     - 375.4
     - 316.1
     -
     - mV
     - extracted
   * - Power-conversion efficiency at 1.5 MOhm
     - stretch, at least 30 at tt
     - 54.1
     - 44.4
     - 37.2
     - %
     - extracted
   * - Discharge from vout at 160 mV, link sources at 0 V, no load
     - at most 10 at ff_hot
     -
     -
     - 4.30
     - nA
     - extracted
   * - Test-path leakage into vout at 300 mV, test rail at 0 V
     - at most 0.5 at ff_hot
     -
     -
     - 0.0079
     - nA
     - extracted
   * - Test-path leakage into vmid at 150 mV, test rail at 0 V
     - at most 0.5 at ff_hot
     -
     -
     - 0.00042
     - nA
     - extracted
   * - Buffer error from vout over 50 to 300 mV, worst of 30 mismatch samples
     - within 5
     - 1.72
     - 1.74
     - 1.70
     - mV
     - extracted
   * - Buffer error from vout over 0.3 to 0.6 V, worst of 30 mismatch samples
     - within 5
     - 1.66
     - 1.70
     - 1.62
     - mV
     - extracted
   * - Buffer error from vout over 0.5 to 0.75 V (the open-load reading), worst of 30 mismatch samples
     - within 5
     - 1.64
     - 2.06
     - 1.61
     - mV
     - extracted
   * - Buffer error, worst of 100 samples over 50 to 300 mV and 0.3 to 0.6 V
     -
     -
     - 2.41
     - 2.35
     - mV
     - extracted
   * - Buffer error, sigma over 100 samples and every input level
     -
     -
     - 0.89
     - 0.87
     - mV
     - extracted
   * - Buffer phase margin into 100 pF and 1 MOhm, input 50 and 300 mV
     - at least 55
     - 78.6, 70.9
     - 78.6, 72.2
     - 79.1, 68.9
     - deg
     - extracted
   * - Buffer phase margin, input 520 and 720 mV
     - at least 55
     - 69.6, 68.6
     - 70.7, 80.3
     - 67.9, 67.1
     - deg
     - extracted
   * - Reference current 200 us after a 1 us or 100 us rail ramp
     - at least 10
     - 100.7
     - 77.8
     - 138.3
     - nA
     - extracted
   * - Reference current, worst mismatch sample (1 us ramp)
     - at least 10
     - 95.6
     - 73.7
     - 131.6
     - nA
     - extracted
   * - Start-up branch current after the ramp, worst mismatch sample
     - at most 1
     - 0.0027
     - 0.0016
     - 0.067
     - nA
     - extracted
   * - Test-rail current, largest mean over any reading
     - at most 15 at tt
     - 4.06
     -
     -
     - uA
     - extracted, straps extracted
   * - Test pin, reading 1 (vout at 0.75 MOhm)
     -
     - 242.6
     - 215.8
     - 220.5
     - mV
     - extracted, straps extracted
   * - Test pin, reading 2 (vout at 1.5 MOhm)
     - at least 160 at tt, 100 at every corner
     - 380.7
     - 351.7
     - 346.7
     - mV
     - extracted, straps extracted
   * - Test pin, reading 3 (vout at 3.0 MOhm)
     -
     - 519.7
     - 509.1
     - 444.7
     - mV
     - extracted, straps extracted
   * - Test pin, reading 4 (vmid at 1.5 MOhm)
     - 0.35 to 0.65 of reading 2
     - 200.6
     - 178.7
     - 199.7
     - mV
     - extracted, straps extracted
   * - Test pin, reading 5 (vout with every load open)
     - at least 1 above reading 3
     - 638.7
     - 716.8
     - 522.7
     - mV
     - extracted, straps extracted
   * - Each reading against its own node
     - within 5
     - 0.038
     - 0.268
     - 0.145
     - mV
     - extracted, straps extracted
   * - test_out against vout over the last clock of the bias wait
     - within 5
     - 2.53
     - 4.78
     - 0.86
     - mV
     - extracted, straps extracted
   * - DC output of the assembled IP in the field (rail and tester pins at 0 V), 1.5 MOhm and 40 pF
     - at least 100
     - 380.3
     - 321.1
     - 375.2
     - mV
     - extracted tile (signoff/kash_top.toml)

Least link amplitude
~~~~~~~~~~~~~~~~~~~~

The output falls steeply below a 200 mV link, so the least amplitude that still gives 100 mV is found at each corner by ``make amplitude-corners`` (runs/amplitude_corners.txt). It runs rectifier_dc on the extracted core into 1.5 MOhm and 40 pF, 1 kOhm a side, from 100 to 300 mV in 10 mV steps, with 2 mV steps from 120 to 180 mV. benches/least_amplitude.py interpolates linearly between the two runs that bracket 100 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least amplitude for 100 mV
     - Bracketing runs, amplitude (output)
     - Output at 200 mV
     - Output at 300 mV
   * - tt
     - 146.2 mV
     - 146 mV (99.3 mV), 148 mV (106.7 mV)
     - 380.1 mV
     - 729.3 mV
   * - ss_cold
     - 165.8 mV
     - 164 mV (92.0 mV), 166 mV (101.0 mV)
     - 320.7 mV
     - 819.6 mV
   * - ff_hot
     - 134.5 mV
     - 134 mV (98.4 mV), 136 mV (104.5 mV)
     - 375.2 mV
     - 605.7 mV

A 200 mV link therefore leaves 34 mV of amplitude in hand at ss_cold, the worst corner. Near 100 mV of output, ff_hot needs the smallest link and ss_cold the largest. From 240 mV up the order is reversed, and ss_cold gives the highest output and ff_hot the lowest. Every row miss in the record is of a run below 200 mV, where sign-off judges no row, and the record keeps them.

Model
~~~~~

The real-number model (doc/model.rst) is fitted at each corner from device sweeps, the netlist's capacitors and the well junctions, never from the outputs it is compared with. The fit writes model/kash_params_tt.txt, model/kash_params_ss_cold.txt and model/kash_params_ff_hot.txt. The table compares the model with the extracted core at the three bank codes and a 200 mV link, from model_fit at each corner (``signoff sim signoff/kash.toml model_fit --corner tt,ss_cold,ff_hot --samples 0``, the runs behind ``make model-params``, 1 ms).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.75 MOhm, model / extracted
     - 1.5 MOhm
     - 3.0 MOhm
     - Largest error
   * - tt
     - 253.7 / 241.7 mV (+5.0%)
     - 390.6 / 380.1 mV (+2.8%)
     - 519.4 / 519.7 mV (-0.1%)
     - 4.96%
   * - ss_cold
     - 205.2 / 192.1 mV (+6.8%)
     - 335.2 / 320.7 mV (+4.5%)
     - 482.8 / 476.6 mV (+1.3%)
     - 6.85%
   * - ff_hot
     - 251.8 / 248.0 mV (+1.6%)
     - 375.3 / 375.2 mV (+0.04%)
     - 457.2 / 458.6 mV (-0.3%)
     - 1.56%

The specification holds the model within 10% of the extracted core over the three codes at tt (row model_agreement), and the project holds it there at ss_cold and ff_hot too (row model_agreement_corners). ``make model-record`` (runs/model_record.txt, 2 ms runs) also compares the model with the extracted core at every corner over the same grid, from 100 to 300 mV in 25 mV steps at 47 kOhm, 470 kOhm, 1.5 MOhm, 5 MOhm and 20 MOhm, 45 points a corner. The error is (model − extracted) / extracted in DC output. The table is generated from that record by benches/model_error.py (``make model-error``, runs/model_error.txt).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest error
     - Points over 10%
     - Where the error exceeds 10%
     - From 200 mV up
   * - tt
     - +12.9% (150 mV, 47 kOhm)
     - 3 of 45
     - 125 mV at 47 kOhm, 150 mV at 47 and 470 kOhm
     - within 6.6%
   * - ss_cold
     - +60.1% (100 mV, 5 MOhm)
     - 14 of 45
     - every load at 100 mV, 20 MOhm at 125 mV, every load at 150 mV, 47 kOhm to 1.5 MOhm at 175 mV
     - within 8.8%
   * - ff_hot
     - +7.6% (150 mV, 47 kOhm)
     - 0 of 45
     -
     - within 4.3%

At every corner the model reads high at heavy loads and low amplitudes. The one point where it reads low by more than 10% is ss_cold at 100 mV and 1.5 MOhm (−22.9%). The largest errors at ss_cold are at 100 mV, where the extracted output is only 0.08 to 28 mV over the five loads. The largest error over the grid in absolute terms is 31.8 mV, at ss_cold, 150 mV and 20 MOhm (292.7 mV from the model against 261.0 mV). The record keeps every miss. With the tt parameters the model warns outside 100 to 300 mV and 47 kOhm to 20 MOhm. The ss_cold and ff_hot parameter files still name the three codes at 200 mV as their compared range, so with those the model warns anywhere else. An open load is given as 1e30 Ohm or more.

The same record runs the three codes at a 200 mV link at each corner, and there the model's vmid is within 3.2% of the extracted core at tt, between −5.5% (0.75 MOhm) and −1.1% (3.0 MOhm) at ff_hot, and up to +10.6% at ss_cold and 0.75 MOhm.

Logic
~~~~~

The sequencer's figures come from the same CI run (sequencer_tb and sequencer_flow). The start latency is three rising edges of test_clk from test_start to the bias wait. The testbench runs in Icarus on the RTL and on the synthesized cell netlist, around the model. The flow is the stock OpenROAD flow on sky130hd at a 10 MHz clock, and the slack is taken from its extracted parasitics with one corner loaded at a time and a 5% derate.

The system testbench runs the same cell netlist as transistors. In that run every one of its 27 output events from the rise of buf_en on (buf_en on clock edge 8, the strobes on edges 33, 55, 77, 99 and 121, done on edge 122) fell on the clock edge that the RTL gives, at tt, ss_cold and ff_hot (row sequencer_edges, 0 events off).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Testbench failures, RTL and netlist
     - 0
     - 0
   * - Testbench checks, each run
     - at least 20
     - 638
   * - Flop inputs that test_start reaches in the cell netlist
     - 1
     - 1
   * - Reset flops behind sel_out and sel_mid
     - 1
     - 1
   * - Routed cells and nets that differ from the simulated netlist
     - 0
     - 0
   * - Design-rule violators outside the listed tester pins
     - 0
     - 0
   * - Outputs unknown after reset
     - 0
     - 0
   * - Routing and antenna violations
     - 0
     - 0
   * - Setup slack at ss_100C_1v60, 100 ns clock
     - at least 0
     - 39.51 ns
   * - Hold slack at ss_100C_1v60
     - at least 0
     - 0.36 ns
   * - Setup slack at ff_n40C_1v95
     - at least 0
     - 38.81 ns
   * - Hold slack at ff_n40C_1v95
     - at least 0
     - 0.18 ns

The flow places and routes the synthesized netlist that Icarus checks and the system testbench simulates, and it reports any change to it. The tester's 5 ns edges are beyond the 1.5 ns input slope of the cells' tables, so the four pins on test_clk, test_start and test_rst_n are listed in the flow with that reason, and any other design-rule violator fails. The transistor-level system testbench runs with the real edges.

Curves
------

The curves are drawn by doc/plot_datasheet.py (``make datasheet-plots``) from runs/model_sweep.txt (``make model-sweep``, the model alone with its tt parameters), runs/model_record.txt (``make model-record``, the model and the extracted core in ngspice at every corner) and runs/amplitude_corners.txt (``make amplitude-corners``, the extracted core alone). The efficiency is the output power over the power into the rf_p and rf_n pins, averaged over whole link periods.

.. figure:: datasheet_output_load.png

   DC output against load at a 200 mV link. Model (line at tt from ``make model-sweep``, open markers at ss_cold and ff_hot from ``make model-record``) and extracted core (filled markers, ``make model-record``), each drawn only where the two were compared.

.. figure:: datasheet_output_amplitude.png

   DC output against link amplitude into 1.5 MOhm and 40 pF at tt, ss_cold and ff_hot. The coloured lines are the extracted core from ``make amplitude-corners``, with a dot at the least amplitude for 100 mV. The grey line is the model at tt from ``make model-sweep``, and the open markers are the model at ss_cold and ff_hot from ``make model-record``.

.. figure:: datasheet_efficiency_load.png

   Power-conversion efficiency against load at a 200 mV link, tt, extracted core (``make model-record``).

.. figure:: rectifier_core_layout.png

   The drawn rectifier core, 367 by 174 um. The four coupling arrays sit at the corners, the reservoir in the middle row, and the two cells between them.

Area
----

Kash is one hard block of 375.16 by 278.875 um (104,622 um²), the bounding box that ``signoff run signoff/kash_top.toml`` reports for the assembled tile (layout/kash_top.tcl, ``make layout-top``). Each block's area below is the drawn bounding box that ``signoff run`` reports for its own configuration (signoff/rectifier_core.toml, signoff/test_buffer.toml, signoff/bias_reference.toml, signoff/load_bank.toml and signoff/test_mux.toml) in the CI run of commit bf2a82a, whose blocks this layout holds unchanged. The sequencer's figure is the die of its OpenROAD run (``make flow``) on the five-reading netlist. The straps, the substrate ring and the space between the blocks take the remaining 21,531 um².

.. list-table::
   :header-rows: 1

   * - Block
     - Largest items
     - Width by height, um
     - Area, um²
   * - rectifier_core
     - 50 MIM units of 30 by 30 um
     - 367.06 by 173.6
     - 63,722
   * - test_buffer
     - Miller capacitor 60 by 60 um, output stage, input pair and mirror rows
     - 130.3 by 71.3
     - 9,290
   * - bias_reference
     - 5 by 5 array of the core devices and dummies, resistor strips, PMOS row, hold capacitor
     - 62.6 by 49.6
     - 3,105
   * - load_bank
     - six 102 um res_xhigh_po strips (two of them dummies) and three switches
     - 17.6 by 117.0
     - 2,059
   * - test_mux
     - two series NMOS (l = 4 um) and two transmission gates
     - 27.6 by 14.6
     - 403
   * - kash_sequencer
     - 122 sky130_fd_sc_hd cells, 23 of them flops
     - 67.175 by 67.175, die of the OpenROAD flow
     - 4,512
   * - Sum of the blocks
     -
     -
     - 83,091
   * - kash_top
     - the blocks, their straps and the vss ring
     - 375.16 by 278.875
     - 104,622

.. figure:: test_path_layout.png

   The four drawn blocks of the test path, side by side at one scale: test_buffer, bias_reference, load_bank and test_mux.

.. figure:: kash_top_layout.png

   Kash as one hard block. The core fills the bottom. Above it, from left to right, are the buffer, the mux with the reference over it, the load bank lying flat, and the sequencer in the top-right corner.

Pin placement
~~~~~~~~~~~~~

Every port is labelled on metal at the tile's edge, and the LEF (``make layout-top``, build/layout/kash_top.lef) gives each pin's shape. The tester's pins follow the sides on which the flow placed the sequencer's pins.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Layer
   * - rf_p
     - left
     - metal3
   * - rf_n
     - right
     - metal3
   * - vout
     - bottom
     - metal2
   * - vss
     - outer ring, left and bottom
     - li and metal1
   * - vdd_test
     - top
     - metal4
   * - test_clk, test_rst_n, test_strobe, test_done
     - top
     - metal2
   * - test_start
     - right
     - metal3
   * - test_out
     - left
     - metal3

Metal density
~~~~~~~~~~~~~

The kit's density deck asks for at least 40% clear area of each metal over a tile, so no layer may exceed 60% (76% on metal5). layout/density.py (``make layout-density``) measures each layer over the assembled tile's boundary, and ``signoff run signoff/kash_top.toml`` runs the kit's deck on it with density set. Every layer meets the rule. Metal3 and metal4 come almost entirely from the core's MIM arrays, which cover about 80% of the core itself, so an integrator who abuts other dense blocks to Kash's bottom half has about 6 points of metal3 in hand over a window that holds the core.

.. list-table::
   :header-rows: 1

   * - Layer
     - Density
     - Limit
   * - li
     - 3.1%
     - 60%
   * - metal1
     - 3.5%
     - 60%
   * - metal2
     - 1.2%
     - 60%
   * - metal3
     - 53.4%
     - 60%
   * - metal4
     - 50.9%
     - 60%
   * - metal5
     - 0.4%
     - 76%

Integration
-----------

Kash is delivered as one hard block. ``make views`` writes its views into build/views/:

.. list-table::
   :header-rows: 1

   * - View
     - File
   * - Layout
     - kash_top.gds, from layout/kash_top.tcl
   * - Abstract
     - kash_top.lef, with every metal under a pin or an obstruction
   * - Extracted netlist
     - kash_top.spice, the whole tile as Magic extracts it (capacitance only)
   * - Netlist for simulation
     - kash_top_wells.spice, the extraction with the core's well junctions (rectifier_wells.spice) added inside it
   * - Black box
     - kash_top.bb.v, the eleven ports in the netlist's order
   * - Model
     - model/kash_rectifier.sv with its parameter files for tt, ss_cold and ff_hot
   * - Datasheet
     - this document and its figures

Magic extracts neither the p-well to deep n-well junctions nor the PMOS n-well junctions of the core, so a simulation of the tile must use kash_top_wells.spice, never the bare extraction. In the field, with the test rail and every tester pin at 0 V, the extracted tile with its wells gives 380.32 mV at tt, 321.13 mV at ss_cold and 375.15 mV at ff_hot into 1.5 MOhm and 40 pF (row field_output of ``signoff run signoff/kash_top.toml`` in the CI run of commit de26103), within 0.4 mV of the core alone. In the field the tester's inputs are tied to vss and its outputs need no connection. With the rail at 0 V, test_out sits within 0.41 mV of vss in the same runs.

Caveats
-------

- **Parasitic bipolars.** Each PMOS p+ strip forms a vertical PNP with its n-well (on the other input) and the substrate. At tt the input strips are forward biased against their well by up to 344 mV and the hi strips by up to 333 mV on every cycle (0.4 V only at a 250 mV link). Each NMOS drain on a cell input forms a vertical NPN with the p-well on lo as its base and the deep n-well on hi as its collector. Its emitter junction is forward biased on every cycle, by up to 109 mV in cell 1 and 151 mV in cell 2, whose collector draws from vout. ``make bipolar-cost`` (runs/bipolar_cost.txt, extracted core) adds the kit's pnp_05v5 and npn_05v5 scaled to the drawn p+ and n+ areas and keeps only their transport current, because the MOS junctions and rectifier_wells already carry the junction currents and capacitances. The collectors then carry 7 to 10 pA at tt and up to 52 pA at ff_hot (the PNPs, into vss), and the output falls by 0.003 mV at tt and 0.02 mV at ff_hot.
- **Cell-2 junction held as a capacitance.** The kit's pw2dn diode fails between two live nodes in ngspice, so cell 2's p-well to deep n-well junction is simulated as its zero-bias capacitance. Its leakage, tens of pA at ff_hot by estimate, is left out of every figure.
- **res_xhigh_po without temperature coefficient.** ngspice drops the body coefficient of this resistor (about -2,500 ppm/K). The reference current's drift with temperature is optimistic in simulation, and the load bank's codes are off by more than the simulated corners show. The test limits above give each code's tolerance with the coefficient applied.
- **Model range.** The real-number model is compared with the extracted core over 47 kOhm to 20 MOhm and 100 to 300 mV at every corner. Beyond that it is an extrapolation. It warns there with the tt parameters, and anywhere but the three codes at 200 mV with the ss_cold and ff_hot parameters, whose errors below 200 mV reach +60% at ss_cold. At 100 mV into 10 MOhm and more its period solve can stop at its iteration limit with a warning, and the figure there depends by about 2% on the point solved before.
