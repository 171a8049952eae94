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

Reference and buffer
--------------------

Reference current 20% high
   The first resistor (l = 73 um) gave 121 nA, because the models put the resistor drop at about 1.2 Ut ln 8 at every corner rather than Ut ln 8. The resistor was lengthened to l = 88 um, which gives 77, 100 and 137 nA at ss_cold, tt and ff_hot. The ratio row keeps its margin, but 1.23 at ff_hot is its closest figure to the 1.4 limit.

Start-up node left charged after the rail drops
   After the rail falls, the start-up's kick node discharges through the drain junction of the sense device only to about 0.3 V. On the next ramp the start-up therefore fires late, at about 85% of the ramp at ss_cold, but it fires. The restart bench covers a full 1 ms drop to 0 V. A shorter dip, or a brown-out that stops above 0 V, was not simulated.

Second-stage current below its sizing
   The 84/2 output PMOS against the 4/2 bias diode mirrors about 15 times rather than 21, so the second stage carries 3.1 uA instead of 4.2 uA. Phase margin and error still meet their rows with room, so the sizes stay.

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

Settle count at 100 kHz
   At ss_cold the output takes 66 link periods to come within 1 mV of its value after a step from 1.5 to 3.0 MOhm, and 46 periods from 0.75 to 1.5 MOhm. At a 100 kHz tester clock the settle count would be 72 clocks, and with 9 s of simulation a clock the system testbench would take about 50 minutes a corner. The nominal tester clock is 25 kHz, with a settle count of 18 clocks (720 us), a bias wait of 4 and a strobe of 1.

vout and vmid swapped on one edge from an unreset power-up state
   The sequencer testbench loads every power-up state of the RTL's state registers (16,384) and as many random states of the netlist's flops. In 128 RTL states and 136 netlist states the sequencer woke in its select step with the mux enabled and the wrong select, and the next edge moved the select, so sel_out fell and sel_mid rose on one edge. The decode never holds both high, but in silicon its two paths differ by a gate delay, which could join vout and vmid for a moment before the first reset. The select now moves only while the mux is disabled, which changes nothing in a normal sequence, and the testbench counts a swap as a failure.

Sequencer testbench too slow with the model following every load
   Each of the 16,384 power-up states drives the selects to new codes, and each change of load costs the model a solve of a few milliseconds, so with the model following the load the testbench took 7 minutes. The sweep judges only the logic (overlaps, swaps and reset), so the model is given no load while it runs, and the whole bench takes 24 s.

Drain-current expressions
-------------------------

Device sweeps outside the sign-off read about 20% off
   A PMOS bias read -7.12e-11 A in a plain ngspice run and -9.09e-11 A in the sign-off's run of the same deck. The plain run lacked the kit's ``.spiceinit``, whose ``ngbehavior=hsa`` changes how ngspice reads nf. Every bias range and figure of the drain_model bench was taken again from runs with that setting.

A constant slope factor missed the PMOS's deep blocking points
   With one slope factor the expression missed the points where the well sits well above the source by 55 to 85%, even when fitted to the whole grid as a trial. The kit's model gives a slope that grows from 1.13 to 1.25 over the range, so the PMOS slope factor grows logarithmically with the bias.

No PMOS parameters at ff_hot
   A slope factor that grew quadratically bent too far at ff_hot, and the extraction from the named points found no solution there. The logarithmic form, with every parameter refined together on the same named points, gives 9.8% at ff_hot.

A plain exponential at the top of the NMOS range
   The same extraction with a pure weak-inversion exponential scored 261% in the NMOS forward region, where the clamp reaches moderate inversion. The EKV interpolation brings it to 8.7% at tt.

Model
-----

The model sits 4 to 5% under the extracted core at the larger bank codes
   The model holds vmid and vout at DC through each link period, while in the extracted core they carry the ripple of 10.9 pF and 40 pF, which helps the cells. A one-off ngspice run of the model_fit deck at 1.5 MOhm with 500 pF added on vmid and on vout gave 357.2 mV in place of 380.7 mV, against the model's 366.9 mV. So a larger Cmid should not be expected to raise the output. error_pct is 5.08% at tt (row limit 10%). Stepping both cells together with vmid and vout on their own capacitors brought a Python trial within 4.4%, but it costs a period solve for every load and is left for later.

Layout
------

DRC misses while drawing the core
   The PMOS generator's gate pads were each under the metal1 minimum area (met1.6), so the pads of each device are strapped together. Metal1 did not enclose the contacts on the p-tap rings far enough (met1.4), so it was widened. The via1 from lo to the substrate ring lacked metal2 enclosure (met2.5), so the metal2 was extended. After the capacitor pitch was tightened from 33 to 32.4 um, which took the core from 66,855 to 63,722 um², the reservoir's metal3 stopped short of its via2 (met3.2 and met3.4) through a sign error in its offset, which was corrected.

A layout helper shadowed a Magic command
   A script procedure named ``port`` hid Magic's own command of that name, which the script needs to mark its ports. The procedure is now ``pin``.

Sequencer flow
--------------

The flow timed a different state register
   The flow's Yosys re-encoded the state as one-hot (7 flops in place of 3), so it timed another netlist than the one rtl/synth.tcl gives the transistor bench. The flow now synthesizes with ``-nofsm``.

Reset removal at the fast corner
   With a hold margin of 0.1 ns, the removal check from the reset synchronizer through a fanout buffer to the strobe flop kept only 84 ps at ff_n40C_1v95 under the 5% derate. With HOLD_SLACK_MARGIN at 0.25 ns the flow added three hold buffers, and the hold slack is 0.25 ns at the fast corner and 0.91 ns at the slow one.

Tester edges outside the cells' tables in the flow
   The clock root and the two input buffers see the tester's 5 ns edges, beyond sky130_fd_sc_hd's 1.5 ns limit, so their delays are extrapolated and the timing report lists three slew violations that the flow cannot repair. They are not counted as routing or antenna violations. The transistor system testbench runs with the real 5 ns edges.

Simulator
---------

A subcircuit parameter named ``ln``
   ngspice reads it as the logarithm function and the netlist breaks. We use other names.

Vectors made after ``op``
   They are gone once a later ``tran`` starts a new plot, and a reference to them voids the run. The discharge deck prints its operating-point figures before the transient.

Tie cell outputs and Liberty directions
   Yosys reported every output as undriven until the Liberty was read with ``read_liberty -lib``. The tie cell's unused output then failed the SPICE converter, which now accepts an unconnected pin only where the Liberty marks it as an output.

``.param`` values in a control section
   A control section cannot read them. Simulation times and the reference resistor's value are passed with ``.csparam``.
