Kash datasheet
==============

Kash is the wireless-power front end of a battery-less sensor node on SKY130. It rectifies a 100 kHz inductive link of 200 mV peak per terminal, in antiphase, into a DC output that holds 1.5 MOhm and 40 pF. Two full-wave CMOS cells are stacked and AC-coupled to the link through MIM capacitors. Every rectifier device runs in weak inversion. Each PMOS pass device sits in its own n-well tied to its gate, which lowers its threshold while it conducts and raises it while it blocks, and each cell's NMOS clamp pair sits in an isolated p-well on the cell's lower node.

A test path on its own 1.8 V rail lets a production tester with a 100 kHz generator and DC meters screen the block. A sequencer clocked by the tester steps a resistor bank through three loads, routes vout and then vmid through a mux to a unity-gain buffer, and raises a strobe for each reading. In the field the test rail is at 0 V, and the test path neither loads nor leaks.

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

The sequencer enables the buffer and closes the 0.75 MOhm code for a bias wait of 4 clocks, so vout is near its loaded level before the first reading. It then takes four readings. Before each one, every switch that the new code does not keep opens one clock before the new code closes. The new code settles for 18 clocks (720 us at 25 kHz), and test_strobe is then high for one clock. After the fourth reading every switch opens, the buffer is disabled and test_done goes high until the next reset. A second pulse on test_start during the sequence, or test_start held high after it, starts nothing.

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

The tester stops test_clk while test_strobe is high, either high or low, for as long as its DC meter needs (1 to 20 ms is typical), and reads test_out in that time. The sequencer is fully synchronous, so every select and the strobe hold while the clock is stopped. test_out carries a few mV of 200 kHz ripple, so the meter's aperture must be a whole number of 10 us link periods, or at least 150 us.

Test limits
~~~~~~~~~~~

A part passes when reading 2 is at least 100 mV, reading 1 is below reading 2 and reading 2 below reading 3, and reading 4 lies between 0.35 and 0.65 of reading 2. The bank's res_xhigh_po has no temperature coefficient in simulation, and in silicon it reads about 11% low at 70 C, so the 1.5 MOhm code loads vout harder at a hot test than the figures below show. At ff_hot, where the code is already 15% low, reading 2 is 347 mV in the system testbench (CI run of commit 4528dd1, schematic blocks with the extracted core), far above the 100 mV limit.

Electrical characteristics
--------------------------

The figures come from ``signoff run signoff/kash.toml`` in the CI run of commit 4528dd1, except for the efficiency at ss_cold and ff_hot, which rectifier_dc prints in the same run without a row. "Extracted" means the rectifier core was its Magic extraction (capacitance only) beside the schematic of its deep n-well junctions. "Schematic" means hand-written netlists with junction areas. The system testbench holds the extracted core and the schematics of every other block, with the sequencer as transistors. Mismatch rows give the worst of 30 fixed-seed samples.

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
     - 380.7
     - 321.6
     - 375.5
     - mV
     - extracted
   * - DC output, worst mismatch sample
     - at least 100
     - 376.0
     - 316.9
     -
     - mV
     - extracted
   * - Power-conversion efficiency at 1.5 MOhm
     - stretch, at least 30 at tt
     - 54.2
     - 44.5
     - 37.3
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
     - schematic
   * - Test-path leakage into vmid at 150 mV, test rail at 0 V
     - at most 0.5 at ff_hot
     -
     -
     - 0.00042
     - nA
     - schematic
   * - Buffer error from vout over 50 to 300 mV, worst mismatch sample
     - within 5
     - 2.09
     - 2.11
     - 2.08
     - mV
     - schematic
   * - Buffer phase margin into 100 pF and 1 MOhm, input 50 and 300 mV
     - at least 55
     - 77.5, 69.2
     - 77.6, 70.7
     - 77.9, 67.1
     - deg
     - schematic
   * - Buffer phase margin, input 520 and 720 mV
     - at least 55
     - 67.9, 66.6
     - 69.1, 79.9
     - 66.0, 65.1
     - deg
     - schematic
   * - Reference current 200 us after a 1 us or 100 us rail ramp
     - at least 10
     - 100.0
     - 77.5
     - 137.1
     - nA
     - schematic
   * - Reference current, worst mismatch sample (1 us ramp)
     - at least 10
     - 95.8
     - 73.9
     - 132.0
     - nA
     - schematic
   * - Start-up branch current after the ramp, worst mismatch sample
     - at most 1
     - 0.003
     - 0.0016
     - 0.082
     - nA
     - schematic
   * - Test-rail current, largest mean over any reading
     - at most 15 at tt
     - 3.84
     -
     -
     - uA
     - schematic, extracted core
   * - Test pin, reading 1 (vout at 0.75 MOhm)
     -
     - 243.0
     - 216.4
     - 220.8
     - mV
     - schematic, extracted core
   * - Test pin, reading 2 (vout at 1.5 MOhm)
     - at least 160 at tt, 100 at every corner
     - 381.3
     - 352.7
     - 347.2
     - mV
     - schematic, extracted core
   * - Test pin, reading 3 (vout at 3.0 MOhm)
     -
     - 520.4
     - 510.3
     - 445.1
     - mV
     - schematic, extracted core
   * - Test pin, reading 4 (vmid at 1.5 MOhm)
     - 0.35 to 0.65 of reading 2
     - 201.1
     - 179.2
     - 199.9
     - mV
     - schematic, extracted core
   * - Each reading against its own node
     - within 5
     - 0.026
     - 0.057
     - 0.230
     - mV
     - schematic, extracted core

Model
~~~~~

The real-number model (doc/model.rst) takes its parameters from device sweeps, the netlist's capacitors and the well junctions at the corner, never from the outputs it is compared with. The figures below compare it with the extracted core at tt. The three bank codes and the wider points come from ``make model-record`` (runs/model_record.txt, 2 ms runs), and the model's own figures from the same runs.

.. list-table::
   :header-rows: 1

   * - Load, link amplitude
     - Model vout, mV
     - Extracted vout, mV
     - Error
   * - 10 kOhm, 200 mV
     - 4.67
     - 4.59
     - +1.5%
   * - 0.75 MOhm, 200 mV
     - 239.9
     - 242.1
     - -0.9%
   * - 1.5 MOhm, 200 mV
     - 366.9
     - 380.7
     - -3.6%
   * - 3.0 MOhm, 200 mV
     - 493.9
     - 520.4
     - -5.1%
   * - 40 MOhm, 200 mV
     - 624.2
     - 632.6
     - -1.3%
   * - 1.5 MOhm, 150 mV
     - 125.0
     - 114.8
     - +8.8%
   * - 1.5 MOhm, 250 mV
     - 596.9
     - 631.2
     - -5.4%

The specification holds the model within 10% of the extracted core over the three codes. The model_fit bench read 5.08% in the CI run of commit 4528dd1 (row model_agreement), with its default 1 ms runs. The model leaves out the ripple on vmid and vout, which helps the cells, so it reads low at the middle loads. Its vmid is 9 to 13% low between 0.75 and 3 MOhm.

Logic
~~~~~

The sequencer's figures come from the same CI run (sequencer_tb and sequencer_flow). The testbench runs in Icarus on the RTL and on the synthesized cell netlist, around the model. The flow is the stock OpenROAD flow on sky130hd at a 10 MHz clock, and the slack is taken from its extracted parasitics with one corner loaded at a time and a 5% derate.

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
     - 208
   * - Outputs unknown after reset
     - 0
     - 0
   * - Routing and antenna violations
     - 0
     - 0
   * - Setup slack at ss_100C_1v60, 100 ns clock
     - at least 0
     - 37.89 ns
   * - Hold slack at ss_100C_1v60
     - at least 0
     - 0.90 ns
   * - Setup slack at ff_n40C_1v95
     - at least 0
     - 38.38 ns
   * - Hold slack at ff_n40C_1v95
     - at least 0
     - 0.25 ns

The tester's 5 ns edges are beyond the 1.5 ns input slope of the cells' tables, so the delays of the clock root and the two input buffers are extrapolated in the flow. The transistor-level system testbench runs with the real edges.

Curves
------

The curves are drawn by doc/plot_datasheet.py (``make datasheet-plots``) from runs/model_sweep.txt (``make model-sweep``, the model alone with its tt parameters) and runs/model_record.txt (``make model-record``, the extracted core in ngspice at tt). The efficiency is the output power over the power into the rf_p and rf_n pins, averaged over whole link periods.

.. figure:: datasheet_output_load.png

   DC output against load at a 200 mV link, tt. Model (line) and extracted core (points).

.. figure:: datasheet_output_amplitude.png

   DC output against link amplitude at 1.5 MOhm and 40 pF, tt. Model (line) and extracted core (points).

.. figure:: datasheet_efficiency_load.png

   Power-conversion efficiency against load at a 200 mV link, tt, extracted core.

.. figure:: rectifier_core_layout.png

   The drawn rectifier core, 367 by 174 um. The four coupling arrays sit at the corners, the reservoir in the middle row, and the two cells between them.

Area
----

The drawn core measures 367.06 by 173.6 um, which is 63,722 um² (signoff run of signoff/rectifier_core.toml in the CI run of commit 4528dd1). Almost all of it is the 50 MIM units of the coupling and reservoir capacitors. The rest of the IP is not drawn yet. The estimate below adds the area of each device (the drawn MIM size for capacitors, 1.6 um of pitch per um of length for the 0.35 um poly resistors) and allows three times the device area for transistors and their wiring. The sequencer's figure is the die of its own OpenROAD run (``make flow`` at 30% utilization), from the CI run of commit 4528dd1.

.. list-table::
   :header-rows: 1

   * - Block
     - Largest items
     - Area, um²
     - Source
   * - rectifier_core
     - 50 MIM units of 30 by 30 um
     - 63,722
     - drawn
   * - test_buffer
     - Miller capacitor 60 by 60 um, output and input devices
     - 6,500
     - estimate
   * - bias_reference
     - 88 um resistor, 10 by 10 um hold capacitor, K = 8 array
     - 1,500
     - estimate
   * - load_bank
     - four 102 um res_xhigh_po segments and three switches
     - 1,000
     - estimate
   * - test_mux
     - two series NMOS (l = 4 um) and two transmission gates
     - 100
     - estimate
   * - kash_sequencer
     - 183 sky130_fd_sc_hd cells, 20 of them flops
     - 4,495
     - die of the OpenROAD flow
   * - Whole IP
     -
     - 77,300, before the wiring between blocks
     - estimate

Caveats
-------

- **PMOS junction PNP.** While the other input is low, a PMOS drain or source is forward biased against its own n-well by up to 0.4 V. BSIM4 returns that current through the well, so the simulated cell gets it back, while in silicon the vertical PNP formed with the substrate sends most of it to vss. The efficiency and output in silicon can be lower than simulated at heavy load and high amplitude.
- **Cell-2 NPN.** Each cell-2 NMOS drain (n+ in the p-well on vmid, inside the deep n-well on vout) forms a vertical npn with its collector on vout. At start-up vmid rises before vout and forward biases the p-well to deep n-well junction by up to 78 mV, so a little current may be injected into vout until the cells settle. Simulation does not show it.
- **Cell-2 junction held as a capacitance.** The kit's pw2dn diode fails between two live nodes in ngspice, so cell 2's p-well to deep n-well junction is simulated as its zero-bias capacitance. Its leakage, tens of pA at ff_hot by estimate, is left out of every figure.
- **res_xhigh_po without temperature coefficient.** ngspice drops this resistor's temperature coefficient. The reference current's drift with temperature is optimistic in simulation, and the load bank reads about 11% low at 70 C in silicon. The test limits above allow for it.
- **Model range.** The real-number model is compared with the extracted core over 10 kOhm to 40 MOhm and 150 to 250 mV only. Beyond that it is an extrapolation.
