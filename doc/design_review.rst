Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each case below was worked by hand, the plan was changed, and no limit was eased. A second reading of the plan added R16 and R17. Moving each cell's NMOS pair into an isolated p-well changed the plan, and that change was reviewed in the same way, which added R18 to R23. Slowing the nominal tester clock from 100 kHz to 25 kHz was reviewed too, which added R24 to R28. A reading of the first landed circuit, its benches and its CI run added R29 to R34. A review of the built specification, with its own runs, added R35 to R48. Exposing the cell inputs as ports of the core for their n-well junctions changed the plan, and the review of that change added R49 to R52. A review of the repairs, with its own runs and a CI run read clock by clock, added R53 to R60. Adding the open-load reading and assembling the IP as one block changed the plan, and the review of that change, with hand calculations and small decks of its own, added R61 to R66. A check of the discharge screen with a resistive leak, in runs the project does not keep, added R67. R1's exclusion of small drops was itself a fault of the plan, which R35 mends. The last column names the test or run that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The drain-current check scored reverse points against the forward maximum, so every blocking point fell under the floor and a reverse expression ten times off read 0%.
     - Serious
     - Forward and blocking points are scored apart, each against 1% of its own region's largest current with a 10 pA floor. Only abs(Vds) under 2 Ut is left out of the lattice, and a region with fewer than 20 points fails. The grid holds the cell's blocking biases, and the top of the forward range takes an EKV-type form.
     - The drain_model bench (error_fwd_pct and error_rev_pct, now each the larger of the lattice and charge scores in its direction, four regions scored apart, row ``drain_current_model``), and ``tests/test_drain_model.py`` (an exact expression scores 0%, the reverse alone scaled by 1.5 fails, the forward alone scaled by 0.5 fails, a grid short of blocking points fails, a garbled sweep fails).
   * - R2
     - With the rail at 0 V a leak out of vout reads negative, ngspice gives a delivering rail a negative current, and two strobes share the 1.5 MOhm code. A max row could then pass any leakage, and the vmid strobe could be taken for the vout reading.
     - Serious
     - Every current figure is positive in the direction that harms. ``vpin_150_mv`` is the strobe with sel_out and sel_150 high, and vmid has its own figure.
     - ``tests/test_system_post.py`` (a 1 uA rail load reads +1 uA, a four-strobe rippled trace gives each strobe's known mean, readings keyed by their selects). ``tests/test_current_signs.py`` runs copies of the isolation and discharge decks with a resistor in place of the test path or the core: 600 MOhm at 300 mV reads +0.5 nA, and the same resistor feeding vout from 0.6 V reads -0.5 nA.
   * - R3
     - In the field at ff_hot with vout near 0.6 V, a transmission gate whose PMOS gate sits at 0 V conducts from vout to vmid, and an n-well on the rail makes the vout p+ a forward-biased diode.
     - Serious
     - A series nfet_01v8 faces vout and vmid, with the select itself as its gate. The transmission gate sits behind it, and its PMOS n-wells sit on the inner nodes.
     - The isolation bench (row ``test_leakage`` and the project row ``mid_leakage``), and the recorded run ``make isolation-field`` at vout 0.6 V and vmid 0.3 V at ff_hot (``runs/isolation_field.txt``).
   * - R4
     - The system rows had only a minimum, so a load switch that never closes, swapped sel_150 and sel_300, or the buffer tie landing on inp all passed.
     - Serious
     - Project rows on the same run: each pin reading within 5 mV of its node, each selected tap under 2 mV, readings rising with the load, vmid between 0.35 and 0.65 of the 1.5 MOhm reading.
     - Rows ``pin_error``, ``tap_voltage``, ``load_step`` and ``mid_ratio`` on the system bench. ``make system-planted`` records two planted copies at tt in ``runs/system_planted_runs.txt``. With the buffer tie on inp the pin reads 0.4 mV, and system_typ, system, pin_error, load_step and mid_ratio all miss. With sel_150 and sel_300 swapped no row's figure caught it: the system bench's measure refused the trace because a strobe selected no defined reading, so every system row read not measured.
   * - R5
     - A start-up device that never releases, a resistor ten times low, and a reference with its bias cut all gave a start-up figure that passed.
     - Serious
     - The startup bench measures the reference's own branch with the buffer enabled and also prints the start-up branch current and the ratio of iref to n·Ut·ln K/R.
     - Rows ``reference_startup``, ``startup_branch`` and ``reference_ratio``. ``make startup-planted`` records three planted copies at every corner in ``runs/startup_planted_runs.txt``. A start-up never released misses startup_branch (4.9 to 13.9 uA) and reference_ratio. The resistor at a tenth and the core diode open miss reference_ratio (10 to 15), while their iref passes its row.
   * - R6
     - At ff_hot the bank's 1.5 MOhm code is 1.277 MOhm in simulation and 1.151 MOhm once the kit's temperature coefficient, which ngspice drops, is applied at 70 C. The code is then 23% low and moves reading 2 by about -47 mV against an exact 1.5 MOhm (+45 mV at ss_cold, where it is 23% high). The first estimate here, 13 mV, counted neither the coefficient nor the output's slope against the load.
     - Minor
     - rectifier_dc loads an exact 1.5 MOhm, and the system target at ff_hot allows for the bank. The datasheet gives each code's tolerance and the shift it causes in each reading.
     - The system bench at ff_hot (row ``system``), ``make crossings`` (``runs/crossings.txt``), which runs rectifier_dc with the passives against the transistors at ss_cold_low_passives and ff_hot_high_passives, and ``make bank-tempco`` (``runs/bank_tempco.txt``).
   * - R7
     - Flops that come up at random before reset could select vout and vmid together and short cell 2.
     - Minor
     - One mux enable and one select, decoded, with reset asserted asynchronously.
     - The system bench ramps the rail with reset released and times any overlap of sel_out and sel_mid (row ``sel_overlap``). The sequencer testbench loads every power-up state of the RTL's state registers and 16,384 random states of the netlist's flops, and counts any overlap or any swap of the two selects on one edge (row ``logic_bench``). Its reset test fails on any unknown output after reset (row ``logic_reset``).
   * - R8
     - vout carries about 19 mV peak to peak of 200 kHz ripple, and a point sample at a fixed phase reads off. The first code stepped vout by about 450 mV.
     - Minor
     - Every reading is a mean over whole link periods, and the first code goes on during the bias wait.
     - ``tests/test_system_post.py`` (a window of whole periods cancels the ripple, a partial one does not).
   * - R9
     - The 3.0 MOhm reading at tt and the vmid reading at ff_hot lie outside the buffer's 50 to 300 mV range.
     - Minor
     - buffer_dc also runs a recorded sweep from 40 to 450 mV.
     - ``make buffer-sweep`` (``runs/buffer_dc_wide.txt``).
   * - R10
     - Buffer benches fed from an ideal 100 nA miss the reference's spread and break the rule against ideal sources between blocks.
     - Minor
     - buffer_dc and buffer_loop include bias_reference.
     - The two benches as built.
   * - R11
     - A rail current averaged over the whole sequence is diluted by idle time.
     - Minor
     - ``rail_ua`` is the largest mean over any strobe, over whole clock cycles.
     - ``tests/test_system_post.py`` (unequal strobe currents in both orders).
   * - R12
     - The efficiency target did not match the output target.
     - Minor
     - 30% is paired with about 240 mV.
     - ``pce_pct`` of rectifier_dc, integrated over whole link periods.
   * - R13
     - A sign slip in the loop probe reports 180 degrees minus the margin.
     - Minor
     - buffer_loop also prints the DC loop gain and the low-frequency loop phase.
     - Rows ``loop_gain`` and ``loop_phase`` beside ``buffer_phase_margin``.
   * - R14
     - The model was compared over less than a decade of load and at one amplitude.
     - Minor
     - Junction terms in the model's reverse path, and a recorded comparison at 10 kOhm and 40 MOhm and at 150 and 250 mV.
     - The model's junction terms come from sweeps of each diode of design/rectifier_wells.spice (doc/model.rst). ``make model-record`` compares model and extracted core from 10 kOhm to 40 MOhm and at 150 and 250 mV (``runs/model_record.txt``: within 2.3% at 10 kOhm and 40 MOhm, 8.8% high at 150 mV, 5.4% low at 250 mV).
   * - R15
     - Smaller arithmetic in the plan (droop, rail split, system run time).
     - Minor
     - Corrected in the plan.
     - The CI run's own timing.
   * - R16
     - The strobe length was undefined. A DC meter integrating for 1 to 20 ms over a strobe of a few clocks averages the reading with the next codes.
     - Serious
     - The tester stops test_clk while test_strobe is high, for as long as its meter needs, and every select holds meanwhile. The sequencer is fully synchronous, so a stopped clock holds every output.
     - The test procedure in the README and the datasheet, and the sequencer testbench, which stops the clock high and low for 1 ms in each strobe and checks that every output holds (row ``logic_bench``).
   * - R17
     - Start-up was shown only for 1 us and 100 us ramps, so a capacitor-coupled kick passed. A bench supply ramping in 10 ms leaves such a reference at zero current.
     - Serious
     - The start-up path works at DC, without the rail's slope.
     - Project rows ``reference_startup_slow`` (10 ms ramp at ss_cold) and ``reference_restart`` (rail cycled off and on).
   * - R18
     - The kit's pw2dn diode between vmid and vout makes ngspice fail its operating point or settle on a point that breaks Kirchhoff's current law, so rectifier_dc read a vmid above the one-cell bound and discharge read 38 to 56 nA where 7 nA is right.
     - Serious
     - Cell 2's p-well junction is held as its zero-bias capacitance. The junctions with their anode on vss keep the kit's models.
     - ``design/rectifier_wells.spice``, and ``tests/test_wells.py``, which feeds vmid and vout through 1 MOhm and requires each node within 0.5 mV of its source and the currents to sum under 1 pA. With the kit's pw2dn put back for cell 2 it fails, with vmid at 1.5 mV for 150 mV.
   * - R19
     - Magic extracts neither deep n-well junction, so the drawn core would fail LVS with the diodes in its schematic or lose them after extraction.
     - Serious
     - The junctions live in rectifier_wells, beside the core, in every bench that holds the core and in kash_top, so they stay with the extracted netlist too.
     - The benches rectifier_dc, discharge and system, which hold rectifier_wells beside the extracted core.
   * - R20
     - The vmid reading could still fall outside 0.35 to 0.65 of the 1.5 MOhm reading, because the vmid ripple sets the split as much as the cells do.
     - Serious
     - None needed at the sizes chosen: rectifier_dc gives vmid at 0.53 of vout at tt, 0.51 at ss_cold and 0.57 at ff_hot.
     - Row ``mid_ratio`` on the system bench.
   * - R21
     - With its body on vmid the idle cell-2 NMOS loses its reverse body bias, so the discharge grows about 15% at equal size.
     - Minor
     - The pair was narrowed from W/L 50 to 30 at L = 2 um, which gives 4.3 nA at ff_hot.
     - Row ``discharge``.
   * - R22
     - The drain-current grid still held the cell-2 NMOS with its source at vmid over a grounded body, a bias that no longer occurs, and missed conduction with the drain below the body by up to 0.35 V.
     - Minor
     - The grid takes drain-to-lo voltages down to -0.35 V with the body on lo.
     - The NMOS lattice of the drain_model bench, which runs from -0.35 to 0.40 V about lo.
   * - R23
     - At start-up vmid rises before vout, so cell 2's p-well junction is forward biased by up to 78 mV, and each cell-2 NMOS drain forms a vertical npn with its collector on vout.
     - Minor
     - Both currents are under 0.1 nA by estimate. The datasheet names the npn beside the PNP of the PMOS junctions.
     - Not built yet: ``datasheet``.
   * - R24
     - The simulation time saved by the slower clock was assumed, not measured. The sequence is still about 3.5 ms of simulated time, so only the cost of the clock edges goes down.
     - Serious
     - The CPU time of the system testbench at 25 kHz is measured and recorded at each corner.
     - The system bench's own run time, given with the results.
   * - R25
     - No row checks the goal that each reading lies within 1 mV of its settled value. A settle count half as long reads the 3.0 MOhm code about 5 mV low at ss_cold, and every system row still passes.
     - Minor
     - A project row on the drift of each pin reading against the clock before its strobe, at most 0.3 mV, which leaves about 1 mV of settling with the output's time constant.
     - Row ``settle_drift`` on the system bench, and ``tests/test_system_post.py`` (a known slope in both orders).
   * - R26
     - Nothing exercises the clock stopped during a strobe, so the claim that every select holds is untested.
     - Minor
     - A sequencer testbench case stops the clock high and low for 1 ms at each strobe.
     - The sequencer testbench on the RTL and on the cell netlist (row ``logic_bench``).
   * - R27
     - With the clock stopped, the reading is the mean over the meter's aperture rather than over whole link periods. A 2 us sampling meter can read up to 9.5 mV off.
     - Minor
     - The test procedure asks for an aperture of at least 150 us or a whole number of 10 us periods.
     - The test procedure in the README.
   * - R28
     - A start pulse shorter than a 40 us clock can fall between edges, and one that comes before the reset synchronizer releases is lost. The recorded buffer sweep to 450 mV also missed the 3.0 MOhm reading of about 520 mV and the 553 mV that vout reaches in the open gap before it.
     - Minor
     - test_start is held high from at least three clocks after reset until test_done. The recorded buffer sweep runs from 40 to 720 mV, the open-circuit output.
     - The test procedure in the README, the system bench's start, and ``make buffer-sweep``.
   * - R29
     - The every-corner output row was refused by the sign-off, because the rectifier's deck has no rail and the row gave no reason.
     - Serious
     - The row now gives its reason, and the corner-by-corner stand-in is gone.
     - Row ``dc_out`` judged at the three corners by ``signoff run``.
   * - R30
     - The README's port table gave test_clk a 100 kHz nominal clock and its test procedure 25 kHz, so a tester set up from the pin table reads every code about four times too early.
     - Minor
     - One nominal clock, 25 kHz, in both places.
     - The README's port table and test procedure.
   * - R31
     - The field bench tied every select to ground instead of holding the unpowered sequencer, so an output that floats up with the rail at 0 V, or a leak from vout through a select's gate, went unseen.
     - Serious
     - The isolation bench wires the test path as kash_top does, with the sequencer as transistors on a 0 V rail, and takes its figures from the end of a transient that confirms the operating point.
     - Rows ``test_leakage`` and ``mid_leakage`` on that bench, and ``make isolation-field``.
   * - R32
     - The buffer's loop was shown only at 50 and 300 mV, while it reads about 517 mV at the 3.0 MOhm code and sees about 640 mV in the open gap, where the input pair's tail has the least headroom.
     - Minor
     - A project row on the phase margin at 0.52 and 0.72 V. At ss_cold and 0.72 V the crossover falls from 25 to 6 kHz as the tail runs out of headroom, and the margin is 80 degrees.
     - Row ``buffer_phase_margin_high``.
   * - R33
     - Mismatch ran only on the buffer, while the reference's K = 8 ratio, its start-up release and each cell's cross-coupled pairs depend on matching too. A start-up that fails to release on one sample in thirty passed.
     - Serious
     - Project rows with 30 fixed-seed samples on the reference current and start-up branch current after a 1 us ramp at every corner, and on the rectifier's output at tt and ss_cold.
     - Rows ``reference_startup_mismatch``, ``startup_branch_mismatch`` and ``dc_out_mismatch``.
   * - R34
     - The system testbench takes 30 to 37 minutes a corner, so CI took 31 to 38 minutes on 8 cores and would take about an hour on 2, before the extraction and the planted faults were added.
     - Minor
     - The system deck sets KLU and device bypass, which cut its run time by 17 to 39% in the recorded runs, and the two configurations run side by side. Each CI run's wall time and CPU minutes are recorded.
     - The CI run's own timing, given with the results.

   * - R35
     - The lattice left out every drop under 2 Ut, while the PMOS forward drop never exceeds 38.6 mV in operation, so none of the PMOS's forward charge was scored. The lattice also stopped at hi 0.30 V and gate 0.25 V, while operation reaches about 0.40 V and 0.375 V.
     - Serious
     - drain_model also scores each device's forward and reverse charge per link period along eight runs of the extracted core (the three codes, 1 kOhm since R57, 10 kOhm, 40 MOhm, and 150 and 250 mV into 1.5 MOhm), takes the lattice bounds from the same runs, and reports the larger score. The expressions now sit in model/drain_current.py, which the fit uses too.
     - Row ``drain_current_model`` on drain_model's error_pct (charge_fwd_pct, charge_rev_pct and the lattice), ``tests/test_drain_model.py`` (an expression wrong by 1.5 times only below 2 Ut fails the charge score while the lattice reads 0%), and ``make drain-corners`` (``runs/drain_corners.txt``).
   * - R36
     - With parameters fitted at ff_hot the model read 34.7% off, because the input parasitic was taken from the real part of the coupling ratio while the fast PMOS conducts, and a further 25% came from the ripple on vmid and vout that the model left out.
     - Serious
     - The parasitic is taken with a conductance-free form of the coupling ratio, the model steps both cells with vmid and vout on their own capacitors, and the fit writes a parameter file for each corner.
     - model_fit at every corner under the project row ``model_agreement_corners`` (10% at ss_cold and ff_hot), the locked row ``model_agreement`` at tt, and ``tests/test_model_fit.py`` (the parasitic of a conducting RC core, the node capacitance with the inputs held).
   * - R37
     - test_start fanned out through gates to about ten flop inputs, so an edge near the clock could move the state while buf_en missed it, and a good part would read 0 V four times.
     - Serious
     - A two-flop synchronizer, the only flop that start reaches.
     - Row ``start_synchronizer`` (sequencer_tb's start_flops, a structural check that start reaches exactly one flop input of the cell netlist, 1), and the testbench's start moved over 199 offsets across the clock period on the RTL and the cell netlist. Because the kit's Verilog models delay only flops, the structural row is what guards the race.
   * - R38
     - The flow synthesized the RTL again, so the netlist it timed was never simulated and the netlist simulated was never timed.
     - Serious
     - The flow places and routes build/kash_sequencer.v as synthesized, which Icarus checks and the system bench simulates. CTS is shown no clock, because synthesis already buffers it, and the flow's resizing and buffering are off. run_flow.py compares the routed netlist with the synthesized one cell by cell and net by net, and prints the netlist it timed.
     - Row ``flow_netlist`` (sequencer_flow's netlist_changes, 0), with short tests in ``tests/test_flow_report.py`` (an added clock buffer, a resized cell, swapped pins and a removed cell each fail).
   * - R39
     - The SPICE converter could merge nets without a word: a bus beside a scalar of the same flattened name, or two names that differ only in case, and its port order was never checked against the instance in kash_top.
     - Serious
     - The converter fails on any two bits whose names collide with case ignored, writes the ports in the order it is given, and checks that order against kash_top.
     - ``tests/test_cells_to_spice.py`` (a bus beside a scalar of the same bit name, names equal but for case, a given port order, reordered pairs against the kash_top instance, and orders that miss, add or repeat a port). ``make sequencer`` runs the check on every build.
   * - R40
     - A reset during the vmid reading pulsed sel_out for a gate delay, because both mux flops reset together into a decode.
     - Minor
     - The mux select has no reset and moves only while the mux is disabled, so a reset or a step changes one input of the decode at a time.
     - Row ``select_reset`` (sequencer_tb's select_reset_flops, the reset flops behind sel_out and sel_mid in the cell netlist, 1) and the planted fault ``tests/faults/sequencer_select_reset.patch``, which reads 2. The testbench also resets during each reading and counts any overlap of the selects, even of zero width, but the kit's gate models have no delay, so that case alone could not show the race.
   * - R41
     - The flow ignored report_check_types, loaded every output with 1 pF, and gave rst_n an input delay.
     - Minor
     - run_flow.py parses report_check_types, and every violator must be on a listed set with its reason (the tester's 5 ns edges on test_clk, test_start and test_rst_n, four pins a corner). The SDC loads each output by the gate capacitance it drives on chip and treats rst_n as a false path. strobe and done each drive their pin through a buf_8.
     - Row ``flow_design_rules`` (sequencer_flow's unlisted_violators, 0), with short tests in ``tests/test_flow_report.py`` (listed pins, an internal slew violator, a listed pin above 5 ns, garbled sections and missing port loads).
   * - R42
     - The four PMOS n-well to substrate junctions were in neither the extraction nor rectifier_wells, while the cell-1 wells dip about 0.1 V below the substrate on every cycle.
     - Minor
     - The cell inputs are ports of rectifier_core, labelled on their metal4 buses, and rectifier_wells holds one kit pd2nw diode on each at the drawn area and perimeter. The output at tt moved from 380.7 to 380.05 mV.
     - rectifier_dc and every bench that holds the core, LVS of ``signoff/rectifier_core.toml`` with the nine ports, and ``tests/test_wells.py`` (each junction's capacitance on its own input).
   * - R43
     - The datasheet's bipolar caveats named junctions and a cost that the kit's models do not give.
     - Minor
     - A recorded run adds the kit's pnp_05v5 and npn_05v5, scaled to the drawn p+ and n+ areas and keeping only their transport current, and the datasheet quotes its cost (0.003 mV at tt, 0.02 mV at ff_hot) and the junctions that are forward biased.
     - ``make bipolar-cost`` (``runs/bipolar_cost.txt``).
   * - R44
     - The buffer's error was quoted from 30 samples over 50 to 300 mV only, while readings 2 and 3 sit at 347 to 520 mV, and the comments credited the pair alone with the offset.
     - Minor
     - A project row holds the error over 0.3 to 0.6 V with 30 samples at every corner, a recorded run gives the worst and sigma over 100 samples, and the buffer's comments give the mirror its share.
     - Row ``buffer_error_high``, and ``make buffer-mismatch`` (``runs/buffer_mismatch.txt``, every drawn block extracted: 2.41 mV worst, 0.89 mV sigma).
   * - R45
     - R6 put the ff_hot code's cost at 13 mV, while the code with the coefficient that ngspice drops is about 23% off at ss_cold and ff_hot.
     - Minor
     - The datasheet gives each code's tolerance and the shift it causes in each reading, and R6 is corrected.
     - ``make bank-tempco`` (``runs/bank_tempco.txt``).
   * - R46
     - The model's edges were silent: a load of 0 or below gave the open-circuit value, a negative amplitude gave 0, 1 V gave 2.9 V, declaration initializers read 0, and the amplitude error reached -24% at 100 mV where the datasheet drew its line.
     - Minor
     - An explicit open code (1e30 Ohm or more), an error for a load of 0 or below, warnings outside the compared range, outputs from time zero, a negative amplitude read as its magnitude, and the record from 100 to 300 mV in 25 mV steps with the curves drawn only over it.
     - ``tests/test_model_edges.py``, and ``make model-record`` (``runs/model_record.txt``).
   * - R47
     - The MIM arrays put the core's metal3 and metal4 near 80%, above what the kit's density deck allows over a finished tile, and nothing said so.
     - Minor
     - Each metal's density is measured over the assembled IP, and density is set on it or the datasheet states the layers that exceed the rule.
     - Open. The assembled IP will cover it, with its own configuration and datasheet.
   * - R48
     - During the bias wait the buffer ran with the mux open, so test_out sat at the rail for about 0.3 ms.
     - Minor
     - The mux selects vout during the bias wait, keeping break-before-make.
     - Row ``bias_wait_pin`` (system's bias_error_mv, test_out against vout over the last clock of the bias wait, at most 5 mV: 2.52, 4.77 and 0.86 mV at tt, ss_cold and ff_hot in the CI run of commit bf2a82a), with short tests in ``tests/test_system_post.py``.
   * - R49
     - With rectifier_wells inside kash_top, LVS of the whole IP cannot match: Magic extracts none of the well junctions, so the eight wells elements are unmatched (a reduced pair in Netgen with the kit's setup gave "Netlists do not match"). The bare capacitor for cell 2's junction also sits inside the IP's netlist.
     - Serious
     - Open. When the IP is assembled, rectifier_wells leaves the netlist that LVS compares and the benches hold it through a simulation wrapper.
     - The assembled IP's configuration, not built yet (``kash_top_layout`` in signoff/pending).
   * - R50
     - The extracted IP has no port on vmid or the cell inputs, so no bench can put rectifier_wells beside it, and the IP's field-output row would run without the junctions, about 2 mV optimistic by a stand-in estimate.
     - Minor
     - Open. The assembled IP's extraction is simulated inside a wrapper that holds the wells on the core's nets.
     - The assembled IP's configuration, not built yet (``kash_top_layout`` in signoff/pending).
   * - R51
     - A deck with the right node counts but different node names on the core and the wells runs without a word, with the four n-well junctions floating.
     - Minor
     - A test reads every deck and netlist that holds the core and checks that the wells share its nodes port by port. The decks that the fit and drain_model write take both instances by port name.
     - ``tests/test_core_wiring.py`` (every deck and design netlist, and cases with split inputs, no wells and a continued line), and ``tests/test_model_fit.py`` (the fit's port check).
   * - R52
     - The kit's junction models divide their series resistance by the area in um², and between two live nodes ngspice settles on a wrong point without an error (a pw2dn from vmid to vout put vout at 650 mV in a stand-in against 309 mV). The plan called this a failure to converge.
     - Minor
     - Every kit junction keeps its anode on vss, which every bench ties to ground, and the hazard is described as a silent error.
     - ``tests/test_wells.py`` (each kit junction's anode on vss, the nodes held and the current summed to zero, and a planted copy with the pw2dn between vmid and vout that fails it).
   * - R53
     - In the CI system traces buf_en rose on clock edge 8 at every corner, but at tt the strobes came on edges 32, 54, 76 and 98 against the RTL's 33, 55, 77 and 99. A counter flop of the transistor sequencer changed in the first time step of a clock ramp, before the buffered clock had moved, and the count skipped states. The rows that counted strobes and judged the readings still passed.
     - Serious
     - benches/system_post.py runs the RTL in Icarus (tb/kash_edges_tb.sv) with the trace's own clock, reset and start, and holds every output event of the transistor sequencer from the rise of buf_en on to the edge that the RTL gives. A change that lies on no clock edge counts from reset release on. The system deck sets a time point 100 ns before every clock edge from a source that drives nothing, so ngspice restarts its integration ahead of each ramp. Tolerances, Gear, Sparse, damping and shorter step limits that were tried each failed at some corner.
     - Project row ``sequencer_edges`` (system's events_off_edge, 0 of 27 events off at tt, ss_cold and ff_hot in the CI run of commit de26103, with the fifth reading and in runs/sequencer_edges.txt, 40 on the deck without the source at tt), short tests in ``tests/test_system_post.py`` (a strobe a clock early, a change before the clock crosses, a change between edges, a late buf_en), the recorded study ``runs/sequencer_edges.txt``, and ``make sequencer-alone`` (``runs/sequencer_alone.txt``).
   * - R54
     - The row start_synchronizer counted only the flop inputs that test_start reaches, so a copy whose state machine read the first flop, or whose first flop also fed the state machine, still read 1.
     - Minor
     - sequencer_tb also follows the line of flops from test_start, each of which must be the only load on the net before it (buffers followed as wire). Two flops in line means the first flop feeds the second flop's D input and nothing else.
     - Project row ``start_second_flop`` (start_sync_flops at least 2, 2 on the built netlist), the planted fault ``tests/faults/sequencer_start_first_flop.patch`` (the state machine reads the first flop, start_sync_flops 1), and short tests in ``tests/test_sequencer_tb.py``.
   * - R55
     - The lattice's 28 forward PMOS points all have 2 Ut or more across them, while in operation at tt the PMOS forward drop stays under 36 mV, so the lattice checks the pass device only where it never conducts.
     - Minor
     - The drain-current document says so, and that the charge score covers the range below 2 Ut. It also says that at ss_cold the drop reaches 118 mV and 60% of the PMOS forward charge is carried at 2 Ut or more, so there the lattice does reach operation. The bench prints the largest drop and that share.
     - drain_model's pmos_fwd_drop_max_mv and pmos_fwd_charge_over_2ut_pct (36.05 mV and 0% at tt), ``make drain-corners`` (``runs/drain_corners.txt``) for the other corners, and doc/drain_current.rst.
   * - R56
     - The 1% floor on the NMOS reverse charge (4.11 fC) turned errors of 24.5% at code_075, 77.8% at 10 kOhm and 9.5% at code_150 into printed figures of 0.07%, 0.01% and 1.1%.
     - Minor
     - drain_model prints each region's floor and, for every floored figure, the error without the floor. error_pct keeps the floor, because these charges are under 0.04% of the NMOS forward charge of the same run.
     - drain_model's charge_*_unfloored_pct figures and charge_floored_figures (five at tt, all NMOS reverse), with a short test in ``tests/test_drain_model.py``.
   * - R57
     - The drain-current waveforms started at 10 kOhm, while the specification's load sweep starts at 1 kOhm.
     - Minor
     - A 1 kOhm run joins the waveforms. At tt it leaves error_pct at 23.11% and moves only the NMOS forward gate bound.
     - Row ``drain_current_model`` on the eight runs, and ``runs/drain_corners.txt``.
   * - R58
     - The datasheet held the model's vmid within 4% at tt and ff_hot, while the record gives −5.5% at ff_hot and 0.75 MOhm.
     - Minor
     - The datasheet and the model document give the record's figures (within 3.2% at tt, −5.5% to −1.1% at ff_hot, up to +10.6% at ss_cold).
     - ``make model-record`` (``runs/model_record.txt``, the three codes at 200 mV at every corner).
   * - R59
     - At ss_cold and ff_hot the model was compared at 200 mV only, and it reads more than 10% high at low amplitude at ss_cold.
     - Minor
     - ``make model-record`` runs the same 45-point grid at every corner. The misses stay in the record, and the datasheet gives the error over the grid at each corner.
     - ``runs/model_record.txt`` and ``runs/model_error.txt`` (``make model-error``): 3 points over 10% at tt, 14 at ss_cold (all under 200 mV, up to +60.1%), none at ff_hot.
   * - R60
     - The datasheet gave the output against link amplitude at tt only, so an integrator could not size the link for the slow corner.
     - Minor
     - A recorded run gives the extracted core's output from 100 to 300 mV at every corner and the least amplitude for 100 mV into 1.5 MOhm and 40 pF. The datasheet draws the three curves and gives those amplitudes.
     - ``make amplitude-corners`` (``runs/amplitude_corners.txt``): 146.2 mV at tt, 165.8 mV at ss_cold and 134.5 mV at ff_hot.
   * - R61
     - At zero load vout nears its open level at a rate set by leakage alone, so an 18-clock settle might leave the fifth reading short of it at ss_cold. A reduced rectifier deck of the review's own was still rising 11.8 mV/ms after 150 clocks.
     - Serious
     - Measured on the drawn IP, the fifth reading keeps the 18-clock count. With every drawn block extracted, vout's mean over each clock stays within 1 mV of its final value from 9 clocks after the mux closes at ss_cold (716.5 mV), 4 at tt (638.8 mV) and 2 at ff_hot (522.9 mV), because the drawn IP leaks far more at 0.7 V than the review's deck.
     - ``make open-settle`` (``runs/open_settle.txt``), and the project row ``settle_drift`` at every corner in the system testbench, which holds the fifth reading too (0.076 mV worst, at ss_cold, in the CI run of commit de26103).
   * - R62
     - The PMOS input pair might lose its tail current with its input at the open level, 0.72 V at ss_cold on a 1.62 V rail, where the buffer was shown only to 0.6 V.
     - Serious
     - Measured, the drawn buffer follows it. A project row holds the buffer error over 0.5 to 0.75 V at every corner over 30 mismatch samples, and the system testbench holds the fifth reading within 5 mV of vout.
     - Project row ``buffer_error_open`` (2.06 mV worst, ss_cold sample 15, in the CI run of commit de26103), ``pin_error`` with the fifth reading (0.27 mV at ss_cold in the same run), and ``runs/open_settle.txt``.
   * - R63
     - Discharge rises steeply with vout (4.3 nA at 160 mV, 14.6 nA at 250 mV and 144 nA at 450 mV at ff_hot, an e-fold per about 77 mV), so vout falls fast from the open level once the link stops. A limit taken as 10 nA times the wait over 40 pF (250 mV in 1 ms) rejects good parts.
     - Serious
     - The datasheet's screen reads test_out a set time after the link stops and holds it above the level that a part drawing 10 nA at 160 mV would reach, from the discharge law at ff_hot and the capacitance on vout. The recorded run gives the curve on the whole circuit.
     - ``make discharge-screen`` (``runs/discharge_screen.txt``) at tt and ff_hot, and the discharge bench at 160 to 550 mV at ff_hot in the datasheet.
   * - R64
     - With the rail up and the mux on vout, the screen also sees the bank's off switches, the mux's off vmid leg and the buffer's input, which the discharge row leaves out.
     - Minor
     - The screen's limit is held against the whole circuit's curve, which includes them. They are small against the rectifier's own discharge (0.010 nA at 0.75 V with the rail at 0 V, and the mux's vmid leg open in test).
     - ``runs/discharge_screen.txt`` and ``runs/isolation_field.txt``.
   * - R65
     - The MIM arrays put metal3 and metal4 at about 80% over the core, which is more than the 60% that the kit's 40% clear-area rule allows over the tile.
     - Minor
     - Not borne out on the assembled tile, where the core is a smaller share than the review assumed: metal3 is 53.4% and metal4 50.9% over the tile, against 60%. Density is set on the tile's configuration, and the datasheet gives each metal's density and margin so that an integrator can plan the area around it.
     - The kit's density deck in ``signoff run signoff/kash_top.toml`` (density set), ``layout/density.py`` (``make layout-density``), and the datasheet's density table.
   * - R66
     - With no load in the field vout rises to its open level, up to 0.72 V at ss_cold, above the 0.6 V at which field isolation was recorded.
     - Minor
     - Field isolation is recorded at 0.75 V on vout and 0.375 V on vmid.
     - ``make isolation-field`` (``runs/isolation_field.txt``: 0.0104 nA into vout and 0.00065 nA into vmid at ff_hot).
   * - R67
     - A resistance from vout to vss can take a part over the 10 nA discharge limit and still pass the discharge screen.
     - Minor
     - The datasheet claims the screen only for leaks that scale with the part's own discharge.
     - None; not simulated.
