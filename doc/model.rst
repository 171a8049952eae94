Real-number model of the rectifier
==================================

model/kash_rectifier.sv gives the DC output of the rectifier core, vout and vmid, against the link amplitude and the load. It runs in Icarus (``iverilog -g2012``), takes its parameters from block simulations at one corner, and is built from the same equations as the circuit: the drain currents of doc/drain_current.rst, the coupling capacitors, the parasitic capacitance on each cell input, and the well junctions beside the core. The sequencer testbench uses it in place of the transistors, and the datasheet takes its curves of output against load and amplitude from it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - amplitude_v
     - input real
     - link peak on each terminal, in volts (0.2 in every bench)
   * - load_ohm
     - input real
     - resistance from vout to vss; 0 or negative leaves only the 40 pF, which draws nothing at DC
   * - vout_v
     - output real
     - DC output, volts
   * - vmid_v
     - output real
     - DC level of the middle node, volts

The outputs are solved again whenever an input changes, in zero simulated time. The parameter file is named by the plusarg ``+kash_params=FILE`` and defaults to model/kash_params_tt.txt, which is generated at tt and must not be edited by hand. A missing, short or garbled file stops the simulation with ``$fatal``.

How it works
------------

One cell
~~~~~~~~

Take one cell with lo and hi held at DC and measure every voltage from lo, so that the cell voltage is :math:`\Delta V = V_{hi} - V_{lo}`. Each input :math:`x` (cell_p or cell_n) hangs on its coupling capacitor :math:`C_c` from the link and on a parasitic capacitance :math:`C_p` to an AC ground, and sends a current :math:`I_x` into the devices:

.. math::

   (C_c + C_p)\,\frac{dx}{dt} = C_c\,\frac{dv_{rf}}{dt} - I_x,
   \qquad v_{rf} = \pm A \sin(\omega t) - 2 R_s i_c .

:math:`R_s` is the 1 kOhm source resistance and :math:`i_c` this cell's coupling current. Both cells hang on the same link pin and draw about the same current, so we take twice this cell's drop across :math:`R_s`.

For cell_p, with cell_n as the gate and well of its own devices,

.. math::

   I_x = I_{P1} + J_{in}(x - y) - I_{N1} - J_{hi}(\Delta V - x) - J_{in}(y - x),

where :math:`y` is cell_n, :math:`I_{P1}` is the channel current of the pass device MP1 (from doc/drain_current.rst, with :math:`V_{in} = x - y` and :math:`V_{hi} = \Delta V - y`), :math:`I_{N1}` the current of the clamp MN1 from lo into the input (gate :math:`y`, drain :math:`x`, with its drain junction), and :math:`J` the PMOS junctions. The last two terms are the junctions of MP2, whose well is cell_p. cell_n is the same with :math:`x` and :math:`y` swapped.

We step both inputs through one link period by the trapezoidal rule (64 steps), with a Newton correction on each input and two passes between the two inputs in each step, and carry the inputs over from one period to the next. The charge the cell passes up in a period is

.. math::

   Q(\Delta V) = \oint \left( I_{P1} - J_{hi,1} + I_{P2} - J_{hi,2} \right) dt
               = \oint \left( I_{N1} + I_{N2} \right) dt ,

the two sides being equal once the coupling capacitors carry no net charge over the period. The model takes their mean. :math:`Q` falls as :math:`\Delta V` rises, from its short-circuit value at :math:`\Delta V = 0` to below zero once the reverse charge wins.

The cell is self-contained: its NMOS pair sits in a p-well on lo and its PMOS wells follow the inputs, so :math:`Q` depends on :math:`\Delta V` and not on where lo sits. That is what lets us tabulate it once for each cell, at points :math:`A/14` apart (14.3 mV at 200 mV) from 0 until :math:`Q` turns negative. The first point runs 12 periods from rest and every later point two, starting from the one before.

Two cells
~~~~~~~~~

With :math:`T` the link period, :math:`R_L` the load and :math:`J_{mid}`, :math:`J_{out}` the well junction currents drawn from vmid and vout, the two cells balance where

.. math::

   Q_2(V_{out} - V_{mid}) = T\left(\frac{V_{out}}{R_L} + J_{out}\right), \qquad
   Q_1(V_{mid}) = Q_2 + T\,J_{mid}.

For a trial vout the first equation gives vmid from cell 2's table, and the second asks cell 1's table for the voltage it needs to carry that charge. vout is found by bisection on the difference between that voltage and vmid. Between points the tables are interpolated linearly. The junctions are diodes, :math:`I_s(e^{V/(n U_T)} - 1) + G V`, one for each diode of design/rectifier_wells.spice (the p-well and deep n-well junctions of cell 1 and the deep n-well junction of cell 2). The cell-2 p-well junction is only a capacitor there, so the model holds no current for it either.

Cost
~~~~

Building the two tables takes about 1.2 s of Icarus time at 200 mV, and it is done only when the amplitude changes. A new load costs only the bisection, about 7 ms, so a testbench that steps the loads at one amplitude pays for the tables once (1000 loads took 8.6 s in all). When the two cells have the same capacitors the model builds one table and uses it for both. At tt they differ in parasitic capacitance (0.68 against 0.44 pF), so two are built.

Parameters
----------

model/fit_parameters.py makes every parameter from simulations of blocks at the corner, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. None comes from the rectifier's DC outputs. The model_fit bench runs it and writes the file into its run folder. ``make model-params`` runs that bench at tt and copies the file to model/kash_params_tt.txt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - At tt
   * - pmos_*, nmos_* (16 values)
     - device sweeps of benches/drain_model.py on the netlist's own device sizes, extracted by its functions (doc/drain_current.rst)
     - as in doc/drain_current.rst
   * - pmos_input_junction_current
     - the PMOS hi junction's saturation current scaled by the netlist's as over ad
     - 0.82 fA
   * - cellN_p_coupling, cellN_n_coupling
     - cap_mim_m3_1 units between the cell input and rf_p or rf_n in the netlist, each unit's capacitance from an AC run of one unit at 100 kHz, plus any extracted capacitance between the same two nets
     - 20.91 pF (11 units of 1.818 pF and 0.91 pF extracted)
   * - cellN_p_parasitic, cellN_n_parasitic
     - AC run of the whole core at 100 kHz with every node at 0 V and the link driven in antiphase: :math:`C_c (1/r - 1)`, with :math:`r` the input's share of the link
     - 0.68 pF (cell 1), 0.44 pF (cell 2)
   * - junction lines
     - DC sweep of each diode of design/rectifier_wells.spice with its own area and perimeter, anode on ground: :math:`I_s` and :math:`n` from forward biases of 0.25 and 0.35 V, :math:`G` from reverse biases of 0.5 and 1 V
     - 4.9 fA and 79 fA into vmid, 79 fA into vout, :math:`n` = 1.08, 1 pS each
   * - thermal_voltage
     - kT/q at the corner's temperature
     - 25.86 mV
   * - link_frequency, source_resistance
     - the benches' link (100 kHz, 1 kOhm a side)
     -

Note that the coupling ratio is taken at 0 V. In operation the inputs swing about 0.2 V either side of lo, and the NMOS gate capacitance, the largest part of :math:`C_p`, changes with them.

Agreement with the extracted core
---------------------------------

The model_fit bench fits the parameters, runs the model in Icarus and runs the extracted core (with design/rectifier_wells.spice) in ngspice into exact resistors and 40 pF, with a 200 mV link, and prints error_pct, the largest magnitude of (model - transistors) / transistors over the three codes of the bank. The row model_agreement holds it to 10% at tt. Figures from ``signoff sim`` of model_fit at tt (the extracted layout against the model, 24 s):

.. list-table::
   :header-rows: 1

   * - Load
     - Model vout
     - Extracted vout
     - Error
     - Model vmid
     - Extracted vmid
   * - 0.75 MOhm
     - 239.9 mV
     - 242.1 mV
     - -0.9%
     - 114.4 mV
     - 131.2 mV
   * - 1.5 MOhm
     - 366.9 mV
     - 380.7 mV
     - -3.6%
     - 178.2 mV
     - 201.1 mV
   * - 3.0 MOhm
     - 493.9 mV
     - 520.4 mV
     - -5.1%
     - 243.3 mV
     - 264.6 mV

So error_pct is 5.08%, inside the 10% of the row and just outside the 5% we aimed for. ``make model-record`` compares the model with the extracted core over a wider range (runs/model_record.txt, 2 ms runs at tt):

.. list-table::
   :header-rows: 1

   * - Load, amplitude
     - Model vout
     - Extracted vout
     - Error
     - Extracted pce
   * - 10 kOhm, 200 mV
     - 4.67 mV
     - 4.59 mV
     - 1.5%
     - 1.9%
   * - 0.1 MOhm, 200 mV
     - 43.9 mV
     - 43.0 mV
     - 2.0%
     - 7.3%
   * - 0.3 MOhm, 200 mV
     - 118.1 mV
     - 116.5 mV
     - 1.4%
     - 18.2%
   * - 10 MOhm, 200 mV
     - 597.7 mV
     - 611.6 mV
     - -2.3%
     - 54.4%
   * - 40 MOhm, 200 mV
     - 624.2 mV
     - 632.6 mV
     - -1.3%
     - 23.6%
   * - 1.5 MOhm, 150 mV
     - 125.0 mV
     - 114.8 mV
     - 8.8%
     - 17.7%
   * - 1.5 MOhm, 250 mV
     - 596.9 mV
     - 631.2 mV
     - -5.4%
     - 77.2%

Where it drifts
---------------

- Amplitude. The model's output grows more slowly with amplitude than the transistors' do. It is 8.8% high at 150 mV and 5.4% low at 250 mV (at 1.5 MOhm, the model_record run). Outside 150 to 250 mV its figures are extrapolations that no run has checked.
- Middle loads. The error is largest between 1.5 and 3 MOhm at 200 mV (-3.6% and -5.1%), and small at both ends of the load range, where one device kind dominates the charge (the clamp and pass devices in heavy conduction, or the reverse charge at 40 MOhm).
- Ripple on vmid and vout. The model holds lo and hi at DC through the period, while in the circuit vmid carries the ripple of only Cmid (10.9 pF) and vout that of 40 pF, and this ripple helps the cells. A one-off ngspice run of the model_fit deck at 1.5 MOhm with 500 pF added from vmid and from vout to vss (6 ms, run by hand and not kept under runs/) gives vout 357.2 mV and vmid 178.9 mV, against the model's 366.9 mV and 178.2 mV, so the ripple is worth about 6% of the output here, and without it the model is 2.7% high on vout and within 0.4% on vmid.
- vmid. For the same reason the model puts cell 2 slightly ahead of cell 1 (cell 2 has less parasitic capacitance), while the transistors put cell 1 ahead by 10 to 20 mV. vmid is 9% to 13% low between 0.75 and 3 MOhm, and at 0.1 MOhm the model gives 16.4 mV against 26.1 mV. At 10 kOhm the transistors pull vmid 5.8 mV below vss, which the model can't show, because its tables start at a cell voltage of 0. vmid is not part of error_pct.
- Small coupling capacitors. With the planted fault (every MIM unit a tenth of its area) the model follows vout within 4.1% but gives vmid at a third of the transistors' value, for the same reason.
- Corners. The parameters are fitted at each corner the bench runs at, but the model has only been compared at tt.

Known gaps
----------

The model leaves out the ripple on vmid and vout (the way to add it is to step both cells together with vmid and vout on their own capacitors, which gives up the tables and costs a period solve for every load), the cell-2 p-well junction current (also left out of design/rectifier_wells.spice) and any substrate current of the vertical bipolar devices, which BSIM4 does not have either. It has no time behaviour: the outputs jump to their settled values.
