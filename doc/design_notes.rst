Design notes
============

Each entry is a design failure met while building Kash, with its cause and the fix. Figures are from the schematic at the corner named, unless the note names the extracted core or another source.

Rectifier
---------

Stage 2 gave nothing with a small NMOS pair
   With the clamp pair at W/L 5 and its body on vss, vout was 49.5 mV with vmid at 87 mV (tt). The stage-2 pair sits at vmid above a grounded body, so the body effect cuts its weak-inversion current about tenfold and the pair can no longer hold the cell-2 inputs at vmid. Widening the pair to W/L 50 brought vout to 298 mV, but cell 2 then added only 33 mV above vmid (265 mV). See the next entry for the fix.

Cell 2 added little above vmid
   With bodies on vss, vmid sat at 0.89 of vout in rectifier_dc, far from the 0.35 to 0.65 that two cells sharing the output give. Each cell's NMOS pair was moved into an isolated p-well tied to lo, inside a deep n-well tied to hi. At the same W/L of 50 that gave vout 420 mV, vmid 219 mV and 62% efficiency at tt, with 7.0 nA of discharge at ff_hot. The pair was then narrowed to W/L 30, which gives 376, 321 and 368 mV at tt, ss_cold and ff_hot into 1.5 MOhm, and 4.3 nA of discharge at ff_hot.

The kit's pw2dn diode between two live nodes
   The p-well to deep n-well junction of cell 2 sits between vmid and vout. Between two nodes that are both off ground, the kit's pw2dn model makes ngspice either fail its operating point or settle on a point that breaks Kirchhoff's current law. In the review of this change a bare diode fed through 1 MOhm from 0.15 V and 0.3 V read 0.52 V and 0.41 V, and the same case with the kit's ps2dn failed its operating point here. The junction is held as its zero-bias capacitance in rectifier_wells, and its leakage (some tens of pA at ff_hot by estimate) is left out. The junctions with their anode on vss use the kit's models as they are.

NMOS width against discharge
   With the link off, the cell inputs float up to the node above them, so the idle NMOS see a Vgs equal to their Vds of about 80 mV and leak in proportion to W. At L = 1 um, W = 100 um gave 8.3 nA at ff_hot against the 10 nA limit. L = 2 um at the same W gives 5.6 nA for 20 mV less output.

PMOS at L = 0.5 um collapsed at ss_cold
   The output fell to 180 mV with vmid at 92 mV, against 261 mV at L = 0.35 um. The PMOS stay at the minimum length.

PMOS n-wells without their substrate junctions
   Magic's rules extract no n-well to substrate diode, and rectifier_wells held only the deep n-well junctions, so the four PMOS wells (21.21 um² and 20.28 um each) had no junction at all. The cell-1 wells dip about 0.1 V below the substrate on every cycle at tt. The cell inputs are now ports of rectifier_core, labelled on their metal4 buses, and rectifier_wells holds one kit pd2nw diode per well on them. The extracted output at tt went from 380.7 to 380.05 mV. ``tests/test_wells.py`` measures each junction's zero-bias capacitance on its own input (13.7 fF).

Parasitic bipolars counted twice
   The first run with the kit's pnp_05v5 and npn_05v5 beside the extracted core read a cost of 3.6 mV at ff_hot. The kit's pnp_05v5 passed about 6 nA through each input strip's emitter junction for 50 pA of collector current in all, and that junction current is already in the PMOS drain and source junctions of the extraction. The recorded run now keeps only each device's transport current (capacitances and junction leakage at zero, both current gains at 1e9). The cost is 0.003 mV at tt and 0.02 mV at ff_hot (runs/bipolar_cost.txt).

Reference and buffer
--------------------

Reference current 20% high
   The first resistor (l = 73 um) gave 121 nA, because the models put the resistor drop at about 1.2 Ut ln 8 at every corner rather than Ut ln 8. The resistor was lengthened to l = 88 um, which gives 77, 100 and 137 nA at ss_cold, tt and ff_hot. The ratio row keeps its margin, but 1.23 at ff_hot is its closest figure to the 1.4 limit.

Start-up node left charged after the rail drops
   After the rail falls, the start-up's kick node discharges through the drain junction of the sense device only to about 0.3 V. On the next ramp the start-up therefore fires late, at about 85% of the ramp at ss_cold, but it fires. The restart bench covers a full 1 ms drop to 0 V. A shorter dip, or a brown-out that stops above 0 V, was not simulated.

Second-stage current below its sizing
   The 84/2 output PMOS against the 4/2 bias diode mirrors about 15 times rather than 21, so the second stage carries 3.1 uA instead of 4.2 uA. Phase margin and error still meet their rows with room, so the sizes stay.

Buffer mirror credited with no offset
   The buffer's comments said the long NMOS mirror ran out of weak inversion and added little offset. An operating point at tt (input 0.2 V) gives the mirror a gm/Id of 22 and the input pair 17, so the mirror's threshold mismatch reaches the input 1.3 times larger and sets a large part of the offset. The sizes stay, because 100 samples give 2.72 mV worst against the 5 mV limit (runs/buffer_mismatch.txt), and the comments now say what the devices do.

Sequencer
---------

Flops captured on the wrong side of a clock edge in ngspice
   The kit's cell netlists have no junction areas, and the internal nodes of their flops hold less charge than ngspice's default charge tolerance (1e-14 C), so the timestep control ignores them. With the defaults, flop outputs changed on the falling clock edge, or a counter skipped states at a rising one, while the same netlist in Icarus gave the RTL's sequence every clock. A 500 us run of the synthesized sequencer was compared against the RTL's events for about twenty option sets. Only reltol=1e-4 with chgtol=1e-17 held the whole sequence; chgtol=1e-16 skipped two counts near the end, and reltol=1e-3, gear integration, voltage-based truncation and added junction areas all failed earlier. The system testbench sets the two options in its own deck, where they cost about 9 s of simulation for each clock cycle.

The first system run stuck in the bias wait
   The sequencer entered the bias wait and never left it. That netlist had its state machine recoded one-hot by Yosys, with one state bit in a flop with an asynchronous set, and the run used the default charge tolerance. Which of the two stopped it was not isolated. The state machine is now synthesized with -nofsm, so every flop is a reset flop, and the deck sets the tolerances above.

System testbench too slow for the CI budget
   Each corner of the system testbench took 31 to 37 minutes, so CI needed about 38 minutes on 8 cores and well over an hour on 2. The time goes to device evaluation, about 14 ms a timepoint, rather than to the matrix. On the first 0.4 ms at tt, KLU alone saved 14%, a larger maximum step saved nothing, and KLU with device bypass saved 39%. Over whole runs without the sign-off's ``ngbehavior=hsa`` setting, KLU with bypass saved 30% at tt, 39% at ss_cold and 17% at ff_hot, and moved every reading by 0.07 mV or less. The deck now sets both (``runs/system_solver_options.txt``).

The sequence lost at ff_hot with the extracted core
   With the sign-off's own settings and the extracted core, the ff_hot run with only reltol and chgtol strobed the 0.75 MOhm reading twice, so its readings could not be taken. The same deck with KLU and device bypass held the sequence and took 1831 s against 2492 s. The flops' behaviour in ngspice still depends on solver settings, which the transistor-level sequencer has shown before. The logic itself is now checked apart from the simulator by the sequencer testbench in Icarus, on the RTL and on the cell netlist.

Tester edges slower than the cells' characterized input slope
   The tester's 5 ns clock edge fed the flops directly. A clkbuf_4 now drives every clock pin. The flops' clock pins had to be marked as clock-buffer sinks first, because ``read_liberty -lib`` does not mark them.

Reset released on a clock edge
   The first system bench released test_rst_n 5 ns after a rising clock edge, which put the first synchronizer flop into a recovery race. Reset and start now change half a clock away from any edge, as a tester would drive them.

test_start reached a dozen flops
   In the netlist of the built specification, test_start reached twelve flop inputs through up to five gates. A start near a clock edge could set some state bits and not others, for example moving to the bias wait with buf_en still low. start now enters a two-flop synchronizer, and the testbench checks on the cell netlist that start reaches exactly one flop input. The sequence now begins on the third rising edge after start, two clocks later than before.

A reset could pulse sel_out
   mux_enable and mux_select were both reset flops, so a reset during the vmid reading moved both inputs of the select decode at once. The kit's Verilog models delay only flops, so this race never showed in the gate-level testbench, even with a reset in every reading. mux_select now has no reset and moves only in IDLE and SELECT, while the mux is disabled. The testbench counts the reset flops behind sel_out and sel_mid, which is 1 now and 2 on the old netlist.

An enable flop the testbench could not load
   mux_select without a reset mapped to an edfxtp, which the power-up sweep cannot load. Enable flops are no longer used in synthesis, so it maps to a dfxtp behind a mux2.

test_out sat at the rail in the bias wait
   buf_en rose with the 0.75 MOhm code while the mux stayed open, so bufin floated and test_out sat near the rail. The mux now closes on vout on the same edge. The buffer then overshoots (605 mV against 455 mV at tt) and lags the still-falling vout, by 5.3 mV at 80 us and 1.4 mV at 160 us at tt. The first form of the row judged the second half of the wait and read 5.31 mV at tt, which is lag rather than error. The row now judges the last clock of the wait, which is what the first reading starts from. That choice was made after the tt run, and it leaves only 0.38 mV to spare at ss_cold (4.62 mV against 5 mV).

Settle count at 100 kHz
   At ss_cold the output takes 66 link periods to come within 1 mV of its value after a step from 1.5 to 3.0 MOhm, and 46 periods from 0.75 to 1.5 MOhm. At a 100 kHz tester clock the settle count would be 72 clocks, and with 9 s of simulation a clock the system testbench would take about 50 minutes a corner. The nominal tester clock is 25 kHz, with a settle count of 18 clocks (720 us), a bias wait of 4 and a strobe of 1.

vout and vmid swapped on one edge from an unreset power-up state
   The sequencer testbench loads every power-up state of the RTL's state registers (16,384) and as many random states of the netlist's flops. In 128 RTL states and 136 netlist states the sequencer woke in its select step with the mux enabled and the wrong select, and the next edge moved the select, so sel_out fell and sel_mid rose on one edge. The decode never holds both high, but in silicon its two paths differ by a gate delay, which could join vout and vmid for a moment before the first reset. The select now moves only while the mux is disabled, which changes nothing in a normal sequence, and the testbench counts a swap as a failure.

Sequencer testbench too slow with the model following every load
   Each of the 16,384 power-up states drives the selects to new codes, and each change of load costs the model a solve of a few milliseconds, so with the model following the load the testbench took 7 minutes. The sweep judges only the logic (overlaps, swaps and reset), so the model is given no load while it runs, and the whole bench takes 24 s.

A stopped-clock reset case that never stopped the clock high
   The testbench sampled its strobe count on falling clock edges, which come after a high stop has ended, so the case named "reset with the clock stopped high" reset with the clock low. It now also wakes at each stop, and runs high and low for the third and the fifth reading.

The open code gave the model 0 Ohm
   With every load switch open, the testbench passed a load of 0 Ohm to the model, which refuses it. The testbench now gives the model's open load (1e30 Ohm).

A strobe still high at the end of the trace
   benches/system_post.py measured such a strobe over the link periods that the trace held. With the run now ending 2 us after test_done, that is an error.

Drain-current expressions
-------------------------

Device sweeps outside the sign-off read about 20% off
   A PMOS bias read -7.12e-11 A in a plain ngspice run and -9.09e-11 A in the sign-off's run of the same deck. The plain run lacked the kit's ``.spiceinit``, whose ``ngbehavior=hsa`` changes how ngspice reads nf. Every bias range and figure of the drain_model bench was taken again from runs with that setting.

A constant slope factor missed the PMOS's deep blocking points
   With one slope factor the expression missed the points where the well sits well above the source by 55 to 85%, even when fitted to the whole grid as a trial. The kit's model gives a slope that grows from 1.13 to 1.25 over the range, so the PMOS slope factor grows logarithmically with the bias.

No PMOS parameters at ff_hot
   A slope factor that grew quadratically bent too far at ff_hot, and the extraction from the named points found no solution there. The logarithmic form, with every parameter refined together on the same named points, gives 9.8% at ff_hot.

A plain exponential at the top of the NMOS range
   The same extraction with a pure weak-inversion exponential scored 261% in the NMOS forward region, where the clamp reaches moderate inversion. The EKV interpolation brought the lattice score to 8.7% at tt, before the charge score below was added.

The lattice scored none of the pass device's forward conduction
   Along the last link period of seven runs of the extracted core (the three codes, 10 kOhm, 40 MOhm, and 150 and 250 mV, before a 1 kOhm run joined them), the PMOS forward drop never exceeds 36 mV, under the 2 Ut (51.7 mV) that the lattice leaves out, so none of that charge was scored. The lattice's bounds also stopped at hi 0.30 V and gate 0.25 V, while operation reaches 0.40 V and 0.375 V. The bench now also scores each device's forward and reverse charge per period along those waveforms, takes the lattice bounds from the same runs, and reports the larger of the two scores.

A rectangular NMOS bound scored a bias that never occurs
   With plain per-axis bounds from the waveforms, the NMOS forward lattice read 35.6% at a gate of 0.375 V with the input 0.30 V below lo. Gate and input swing in antiphase and never reach those extremes together. The NMOS is now also bounded in its gate over its input, which gives 8.8%. The same bound on the PMOS drop would leave no forward lattice point at 2 Ut or more, so it is not applied there.

ngspice's [id] carries no sign
   In a DC check of one pfet and one nfet in both directions, ``[id]`` read the same positive magnitude whichever end was higher. The bench gives the channel current the direction of its channel voltages and adds ``[ibd]`` and ``[ibs]`` with each device type's sign. As a check, the cell-2 pass devices deliver 253 nA into vout at 1.5 MOhm, which is vout over the load.

The trapezoidal rule stalled at 10 kOhm
   With the n-well to substrate junctions in rectifier_wells and a 20 ns step limit, the 10 kOhm run stopped advancing after about 42 us, when the cell inputs reach 0.27 V below the substrate, and 100 us took more than 5 minutes. Without those junctions it ran 100 us in 1.7 s. The waveform runs use Gear integration at 20 ns, about 20 s each.

The clamp expression is low at small drops with a high gate
   The worst charge score (23.1% at tt) is the NMOS forward charge at 40 MOhm. All of it flows with the input within 33 mV of lo and the gate about 0.34 V above lo, where the expression reads 0.80 of ngspice. At 0.10 V below lo it stays within 2.5% for gates from 0 to 0.25 V. The row is met, with 1.9 points to spare.

Model
-----

The model sat 4 to 5% under the extracted core at the larger bank codes
   The first model held vmid and vout at DC through each link period, while in the extracted core they carry the ripple of 10.9 pF and 40 pF, which helps the cells. A one-off ngspice run of the model_fit deck at 1.5 MOhm with 500 pF added on vmid and on vout gave 357.2 mV in place of 380.7 mV, against the model's 366.9 mV. error_pct was 5.08% at tt. The fix came with the corner work below.

Input parasitic read three times too large at ff_hot
   The fit took each cell input's parasitic capacitance from the real part of v(input)/v(link) in an AC run at 0 V. At ff_hot the fast PMOS already conducts about 3 uS at 0 V, which lowers that real part as a capacitance would, so the fit read 1.64 pF against 0.45 to 0.55 pF at the other corners. The fit now takes Re(v(link)/v(input)) - 1, which is Cp/Cc whatever the devices conduct, because a conductance adds only an imaginary part there. ff_hot went from 34.7% to 24.5%.

The remaining 25% at ff_hot was ripple
   The extracted core's vmid swings from 156 to 247 mV and vout from 347 to 397 mV in each period at ff_hot and 1.5 MOhm. Two one-off ngspice runs, not kept under runs/, found the cause. With vmid and vout held by sources at the operating point, the cells passed 8 to 11% less charge than the model's tables, so the expressions were not what read low. With 500 pF added on vmid and on vout, the transistors fell from 375 to 282 mV, against the model's 291.5 mV. The ripple was worth a third of the output at ff_hot and about 6% at tt. The model now starts from the table balance and steps both cells together, with vmid on its measured capacitance (11.4 to 14.2 pF) and vout on its own plus 40 pF, until the period means settle. model_fit reads 4.96%, 6.85% and 1.56% at tt, ss_cold and ff_hot.

Node capacitance picked up the coupling capacitors
   Measured with the cell inputs free, vout gained 2.6 pF at ff_hot through the conducting PMOS and the coupling capacitors. The inputs are now held at 0 V for that run.

The solve diverged at high amplitude
   At 1 V, and whenever the steps were coarse, the solve gave NaN. The drop across the 1 kOhm source was taken from the previous step's current and rang. It is now taken implicitly, and each Newton step is held to 50 mV.

The fit's instance lines broke on the new core ports
   When the core and rectifier_wells gained their cell-input ports, the fit's fixed instance lines failed with "Too few parameters for subcircuit". The fit now writes both instances by port name, read from the netlists, and models the substrate junctions on each input.

Layout
------

DRC misses while drawing the core
   The PMOS generator's gate pads were each under the metal1 minimum area (met1.6), so the pads of each device are strapped together. Metal1 did not enclose the contacts on the p-tap rings far enough (met1.4), so it was widened. The via1 from lo to the substrate ring lacked metal2 enclosure (met2.5), so the metal2 was extended. After the capacitor pitch was tightened from 33 to 32.4 um, which took the core from 66,855 to 63,722 um², the reservoir's metal3 stopped short of its via2 (met3.2 and met3.4) through a sign error in its offset, which was corrected.

A layout helper shadowed a Magic command
   A script procedure named ``port`` hid Magic's own command of that name, which the script needs to mark its ports. The procedure is now ``pin``.

Small pads on the buffer's switches and via stacks
   The unused gate contacts of the buffer's minimum-size switches were under the metal1 minimum area (met1.6), and the metal3 landings of the stacked via2 and via3 under the metal3 minimum area (met3.6). Each now has a pad of its own. Both were found by Magic's check before the first sign-off run.

Dummies of the buffer's input pair
   The input pair sits in its own n-well on tail, so a dummy at either end of its row has its body on tail. A dummy is dropped by LVS only with every terminal on one net, so the pair's dummies are tied wholly to tail rather than to a rail.

The reference's core array was too far from a tap
   The 5 by 5 array of the reference's core (M1, the eight M2 and 16 dummies, 35 um across) was tapped only by the substrate ring around it, which left its middle columns more than 15 um from a tap, and Magic's deck marked 77 latch-up errors (LU.2). Two p-tap strips now run up from the bottom of the ring in the column gaps either side of M1.

Via1 on the generators' narrow strips
   A 0.26 um via1 on the generators' 0.23 um source and drain strips and gate pads left no metal beyond the via across its width (via.5a, met2.5). Every via1 of the reference now sits on its own metal1 and metal2 landing pads.

The reference's top-plate via stack beside its MIM
   The metal3 of the via stack that feeds xhold's top plate was 0.9 um from the capacitor (capm.11, capm.2b_a). It was moved 2.3 um away.

The reference resistor's model name
   Magic extracts a res_xhigh_po of width 0.35 um as sky130_fd_pr__res_xhigh_po_0p35, and Netgen would not match it to the schematic's width-parameter form. The schematic now names the 0p35 device, which the kit defines as the same model at that width, so the schematic's current is unchanged (100.67 nA at tt).

Start-up probes on an extracted reference
   The start-up and restart benches probed the kick and sense devices and the resistor by their schematic names, which an extraction renumbers. Each now runs through ``benches/reference_run.py``, which finds the devices on the same nets in the simulated netlist (the drawn sense device is two halves, and the resistor four strips in series, of which it reads the one on src) and rewrites the probes. On the schematic at tt, with and without mismatch (two samples), it printed the plain deck's figures to the last digit.

Short gates of the mux under the metal1 minimum area
   Each short-channel gate of the mux is wired at one contact only, and the generator's other contact pad (0.29 by 0.23 um) was under the metal1 minimum area (met1.6). Dropping that contact moved the source and drain strips and broke metal1 spacing, so the pad was kept and stretched away from the device.

A short bank segment also fails LVS
   With one segment drawn 10% short, Netgen reported its length (101.71 um in the schematic against 91.54 um in the layout), so LVS compares the drawn length of a res_xhigh_po. The planted fault's entry judges the ratio row alone, which read 5.15% at ff_hot against its 1% limit in the CI run of commit 34ffe5b, so the fault is caught by both checks.

Assembly
--------

The flow's pins on datatype 16 only
   The routed sequencer carries its pin shapes on the pin datatype alone, and signoff's LVS reads drawn metal only, so every strap that ended on a sequencer pin was open. layout/kash_top.tcl paints each pin box again as metal in the top cell and starts each strap at the sequencer's die edge.

The sequencer's die box kept the grid of its first reading
   The die size is a property of the cell that Magic reads, and a later change of grid would not rescale it. The script reads and measures the sequencer before any leaf block.

The same transistor cells in several leaf layouts
   Four generated transistor cells appear under one name in more than one leaf GDS. They are identical, so ``gds noduplicates true`` keeps the first copy and the assembled layout holds each once.

The core's well junctions inside the netlist that LVS compares
   design/kash_top.spice held rectifier_wells and five estimated wire capacitors, none of which Magic extracts, so LVS of the whole IP could not match. The IP's netlist now holds only what is drawn. benches/kash_top_sim.py adds the wells inside kash_top for simulation, and for the schematic also the straps, whose capacitances layout/strap_caps.py takes from the assembled extraction (``make strap-caps``, design/kash_top_wires.spice). The field-output bench adds the wells inside the extracted IP in the same way. The straps came out larger than the estimates on the selects and on vout (15 to 26 fF against 5 fF, 23.9 fF against 15 fF) and smaller on vmid and ibias.

The area is above the plan's estimate
   The assembled tile is 375 by 279 um (104,622 um²) against the plan's 0.08 to 0.1 mm². The strip above the core is as tall as the load bank, the select straps and the sequencer stacked, which leaves about 50 um unused beside the buffer and 40 um between the reference and the sequencer. A different bank position would win some of it back.

Sequencer flow
--------------

The flow timed a different state register
   The flow's Yosys re-encoded the state as one-hot (7 flops in place of 3), so it timed another netlist than the one rtl/synth.tcl gives the transistor bench. The flow now synthesizes with ``-nofsm``.

Reset removal at the fast corner
   With a hold margin of 0.1 ns, the removal check from the reset synchronizer through a fanout buffer to the strobe flop kept only 84 ps at ff_n40C_1v95 under the 5% derate. With HOLD_SLACK_MARGIN at 0.25 ns the flow added three hold buffers. Since the flow routes the synthesized netlist unchanged, it adds none, and the removal check keeps 0.17 ns at the fast corner.

Tester edges outside the cells' tables in the flow
   The clock root and the two input buffers see the tester's 5 ns edges, beyond sky130_fd_sc_hd's 1.5 ns limit, so their delays are extrapolated and the timing report lists three slew violations that the flow cannot repair. The transistor system testbench runs with the real 5 ns edges. The flow now lists these pins with their reason, and any other design-rule violator fails.

The flow routed a netlist that was never simulated
   The flow synthesized the RTL again, and its result was never simulated. It now takes build/kash_sequencer.v as it is, but its own steps still changed it: CTS added three clock buffers and a dummy load, and repair_design upsized an a2111oi_0 and then an a2111oi_1 after placement. CTS is now shown no clock, because synthesis already gives the clock a clkbuf_4 for all 22 flops, and the clock is restored after the step. Port buffering, timing-driven placement and the later repairs are off, and synthesis no longer uses _0 cells or a2111 gates. run_flow.py compares the routed netlist with the synthesized one. Hold slack at ff_n40C_1v95 is 0.17 ns without any hold repair.

strobe and done drove 1 pF from a flop
   With every output loaded by 1 pF, the strobe and done flops slewed 4.2 ns at ss_100C_1v60, and internal gates read the slow port net. Each flop now keeps its own net for the logic, and a buf_8 drives the pin. The other outputs are loaded by the gate capacitance they drive on chip.

A second buffer on the clock
   insbuf put a buf_2 between the clk port and the clkbuf_4, on an alias that clkbufmap left behind. A clean step before insbuf removes it.

The flow raced under the test command's job server
   With ``make test`` running the short tests beside the sign-off through ``make -j2``, the flow's own make inherited the job server from MAKEFLAGS and ran its steps side by side: in the CI run of commit c798798 it stopped with no rule for 2_1_floorplan.sdc, and the seven flow rows gave no value. flow/run_flow.py now drops the caller's make variables, and ``make -j2 flow`` ran the flow through with the figures of the earlier runs.

Simulator
---------

The transistor sequencer lost clocks in the system testbench
   At tt the whole-IP run strobed on edges 32, 54, 76 and 98, a clock ahead of the RTL's 33, 55, 77 and 99, while every row then on the bench passed. A counter flop changed in the first time step of a clock ramp, 0.2 ns in, with the clock pin under 0.1 V, and the count skipped states. The sequencer alone showed the same with the system options. Tighter tolerances, Gear, Sparse, a damped trapezoidal rule and a 0.1 us step limit each passed at one corner and failed at another (runs/sequencer_edges.txt). A 50 ns step limit passed, at 1.5 times the run time. The fix is a source that drives nothing and sets a time point 100 ns before every clock edge, so ngspice restarts its integration just ahead of the ramp. No flop has flipped since at any corner, alone or in the whole IP. The row sequencer_edges now holds every output event to the RTL's edge, so a lost clock fails.


The start-up bench took nearly a third of CI's CPU time on the extracted reference
   In the CI run of commit 34ffe5b the start-up bench's 97 runs took 6,848 s summed over their own wall times (70 to 130 s each, one thread a run), against 21,571 s of CPU time for the whole of CI. Its step cap was a two-hundredth of the ramp, 5 ns for the 1 us ramp, so each such run took 40,211 time points through the 200 us wait after the ramp, and the extracted reference has 119 devices (68 of them dummies, and each real device split into fingers) where the schematic has 17. The cap in benches/startup.sp and benches/reference_startup.sp is now a two-hundredth of the ramp or a two-thousandth of the run, whichever is longer, which changes the 1 us ramp alone: its tt run takes 2,048 points and 3.6 s. ``signoff sim signoff/kash.toml startup --corner tt,ss_cold,ff_hot`` on the changed deck gave, for each of the CI run's 97 runs, the same reference current and ratio to the last digit and a start-up branch current within 0.8% (a few pA against the 1 nA limit).

The fifth reading made the longest run longer
   The open-load reading adds 22 clocks (880 us) to the 4.3 ms system testbench, about a fifth, on the run that sets CI's wall time (61, 50 and 69 min at tt, ss_cold and ff_hot in the CI run of commit bf2a82a). Two changes win time back, and neither touches a tolerance, the step limit or a count. Device bypass is off: on the drawn IP it made ngspice reject about twice as many steps. Without it the four-reading runs of that commit took 50, 50 and 49 min, with the same events on the same clock edges and readings within 0.5 mV, and in a 0.6 ms window at ff_hot run side by side the run took 450 s against 678 s (runs/system_solver_options.txt). The run also ends 2 us after test_done rather than 300 us. The settle count stays at 18 clocks, of which the open-load reading needs 9 at ss_cold (``make open-settle``, runs/open_settle.txt). In the CI run of commit de26103 the five-reading bench took 72, 76 and 71 min. It took 22% fewer time points than the four-reading bench with bypass (102,332 trace rows at tt against 131,338), but each cost about half as much again: a time point without bypass costs more, the sequencer grew from 103 to 122 cells (23 flops) for the fifth reading, and two recorded discharge-screen runs of the same size ran beside that CI run. So the time the reading added is not won back in full, and the system testbench is still CI's critical path. A leaner sequencer netlist is the next lever, because its transistors set the cost of every time point.

``>`` in a control section
   ngspice reads it as output redirection, so ``let flag = x > 0.9`` wrote a file named 0.9 and left the flag unset. The decks compare with ``gt``.

The field-output bench took 17 minutes a corner
   On the extracted tile, with the unpowered sequencer's transistors in every step, the deck with rectifier_dc's 50 ns step limit took 17 min at each corner. At the system testbench's 0.2 us limit and reltol=1e-4 it takes 4 min, and at tt the output moves from 379.95 to 380.32 mV.

Measures at the last time point of a run
   The discharge-screen deck measured vout and test_out ``at`` its stop time, and ngspice reported each as out of interval, which voided the first recorded run at both corners. The deck now runs 10 us past its last measure.

A test's copy of the isolation deck lost a subcircuit
   tests/test_current_signs.py strips the deck's includes and test-path instances before it puts in its own resistors, and the new instance of the straps' subcircuit was left without its definition. The test now strips that instance too.

A subcircuit parameter named ``ln``
   ngspice reads it as the logarithm function and the netlist breaks. We use other names.

Vectors made after ``op``
   They are gone once a later ``tran`` starts a new plot, and a reference to them voids the run. The discharge deck prints its operating-point figures before the transient.

Tie cell outputs and Liberty directions
   Yosys reported every output as undriven until the Liberty was read with ``read_liberty -lib``. The tie cell's unused output then failed the SPICE converter, which now accepts an unconnected pin only where the Liberty marks it as an output.

``.param`` values in a control section
   A control section cannot read them. Simulation times and the reference resistor's value are passed with ``.csparam``.
