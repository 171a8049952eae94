Real-number model of the rectifier
==================================

model/kash_rectifier.sv gives the DC output of the rectifier core, vout and vmid, against the link amplitude and the load. It runs in Icarus (``iverilog -g2012``), takes its parameters from block simulations at one corner, and is built from the same equations as the circuit: the drain currents of doc/drain_current.rst, the coupling capacitors, the parasitic capacitance on each cell input, the capacitance on vmid and vout, and the well junctions beside the core. The sequencer testbench uses it in place of the transistors, and the datasheet takes its curves of output against load and amplitude from it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - amplitude_v
     - input real
     - link peak on each terminal, in volts (0.2 in every bench). A negative value is taken as its magnitude, because the link is symmetric and a negative amplitude is the same link with its terminals swapped. 0 gives 0 V out.
   * - load_ohm
     - input real
     - resistance from vout to vss, beside the 40 pF. 1e30 or more is an open load. 0 and below are refused with ``$error`` and give 0 V out.
   * - vout_v
     - output real
     - DC output, volts (the mean over a link period)
   * - vmid_v
     - output real
     - DC level of the middle node, volts

The outputs are solved at time zero, whatever way the inputs got their values (procedural assignments, declaration initializers or continuous assignments), and again whenever an input changes, in zero simulated time. The solve waits for the end of the time step, so inputs set one after another at the same time are solved once. The parameter file is named by the plusarg ``+kash_params=FILE`` and defaults to model/kash_params_tt.txt. A missing, short or garbled file stops the simulation with ``$fatal``.

Outside the amplitude and load range over which the model was compared with the extracted core at the corner of its parameters, the model prints a ``$warning`` and still gives its figure. The range is written into the parameter file:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Compared amplitude
     - Compared load
   * - model/kash_params_tt.txt
     - 100 to 300 mV
     - 47 kOhm to 20 MOhm
   * - model/kash_params_ss_cold.txt, model/kash_params_ff_hot.txt
     - 200 mV
     - 0.75 to 3.0 MOhm

How it works
------------

One cell
~~~~~~~~

Take one cell with lo and hi held at DC and measure every voltage from lo, so that the cell voltage is :math:`\Delta V = V_{hi} - V_{lo}`. Each input :math:`x` (cell_p or cell_n) hangs on its coupling capacitor :math:`C_c` from the link and on a parasitic capacitance :math:`C_p` to an AC ground, and sends a current :math:`I_x` into the devices:

.. math::

   (C_c + C_p)\,\frac{dx}{dt} = C_c\,\frac{dv_{rf}}{dt} - I_x,
   \qquad v_{rf} = \pm A \sin(\omega t) - R_s \sum i_c .

:math:`R_s` is the 1 kOhm source resistance and :math:`\sum i_c` the current of every cell input on that link pin. The drop is taken at the current of the step being solved, not of the step before, because at a few hundred millivolts the devices conduct enough that a lagging drop rings and diverges.

For cell_p, with cell_n as the gate and well of its own devices,

.. math::

   I_x = I_{P1} + J_{in}(x - y) - I_{N1} - J_{hi}(\Delta V - x) - J_{in}(y - x) - J_{sub}(V_{sub} - x),

where :math:`y` is cell_n, :math:`I_{P1}` is the channel current of the pass device MP1 (from doc/drain_current.rst, with :math:`V_{in} = x - y` and :math:`V_{hi} = \Delta V - y`), :math:`I_{N1}` the current of the clamp MN1 from lo into the input (gate :math:`y`, drain :math:`x`, with its drain junction), and :math:`J` the PMOS junctions. :math:`J_{in}(y - x)` and :math:`J_{hi}` belong to MP2, whose well is cell_p. :math:`J_{sub}` is the n-well to substrate junction of MP2's well, which sits on cell_p. The substrate is at lo for cell 1 and at :math:`-V_{mid}` for cell 2. cell_n is the same with :math:`x` and :math:`y` swapped.

We step both inputs through one link period by the trapezoidal rule (64 steps), with a Newton correction on each input and two passes between the inputs in each step, and carry the inputs over from one period to the next. The charge the cell passes up in a period is

.. math::

   Q(\Delta V) = \oint \left( I_{P1} - J_{hi,1} + I_{P2} - J_{hi,2} \right) dt
               = \oint \left( I_{N1} + I_{N2} + J_{sub,1} + J_{sub,2} \right) dt ,

the two sides being equal once the coupling capacitors carry no net charge over the period. The model takes their mean. :math:`Q` falls as :math:`\Delta V` rises, from its short-circuit value at :math:`\Delta V = 0` to below zero once the reverse charge wins. We tabulate it for each cell at points :math:`A/14` apart (14.3 mV at 200 mV) from 0 until :math:`Q` turns negative. For the table of cell 2 we take vmid equal to cell 2's own voltage, since the two cells share vout about equally, so that its substrate junctions see about the right reverse bias.

Two cells, DC
~~~~~~~~~~~~~

With :math:`T` the link period, :math:`R_L` the load and :math:`J_{mid}`, :math:`J_{out}` the well junction currents drawn from vmid and vout, the two cells balance where

.. math::

   Q_2(V_{out} - V_{mid}) = T\left(\frac{V_{out}}{R_L} + J_{out}\right), \qquad
   Q_1(V_{mid}) = Q_2 + T\,J_{mid}.

For a trial vout the first equation gives vmid from cell 2's table, and the second asks cell 1's table for the voltage it needs to carry that charge. vout is found by bisection on the difference between that voltage and vmid.

Two cells with their ripple
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables hold lo and hi at DC, but in the circuit vmid rides on Cmid alone (10.9 pF of MIM and about 1.8 pF of devices and junctions) and vout on 40 pF, and both ripple at twice the link frequency. At ff_hot and 1.5 MOhm the extracted core's vmid swings from 156 to 247 mV and vout from 347 to 397 mV in every period, and that ripple is worth a third of the output: with 500 pF added on vmid and on vout the transistors give 282 mV in place of 375 mV. At tt it is worth about 6%. So the DC balance is only the starting point. From there the model steps both cells together through whole link periods, the four inputs on their capacitors as above and vmid and vout on their own:

.. math::

   C_{mid}\,\frac{dV_{mid}}{dt} = I_{hi,1} - I_{lo,2} + J_{mid}, \qquad
   (C_{out} + C_L)\,\frac{dV_{out}}{dt} = I_{hi,2} - \frac{V_{out}}{R_L} + J_{out}.

:math:`I_{hi}` is the current a cell sends to its hi node and :math:`I_{lo}` what it draws from its lo node, and :math:`C_L` is the load's 40 pF (the parameter LOAD_CAPACITANCE). Each step makes two Gauss-Seidel passes, an input or node at a time by its own Newton step, with the slopes of the vmid and vout currents taken by a 0.1 mV difference on the first pass. Newton steps are held to 50 mV, because a device far into conduction makes the first step overshoot. The outputs are the means of vmid and vout over a period, once both change by less than 10 uV from one period to the next (SETTLED_V). The means close in geometrically, so every third period the model jumps them by the sum of the changes still to come, which cuts the periods a load needs by about three. A point that has not settled after 400 periods gives a ``$warning`` with its last means, and one that gives no number an ``$error``. At tt that happened at 100 mV into 10 MOhm in runs/model_sweep.txt and into 20 MOhm in the record's model_fit run, where the slowest mode closes by only about 2% a period and the jumps are not taken; the figures there may still be a few percent from where the solve would settle. At 100 mV the figure also depends on the point solved before by about 2%, because each solve starts from the inputs that the last one left (9.94 mV at 1.5 MOhm in runs/model_sweep.txt against 10.14 mV in runs/model_record.txt).

The junctions are diodes, :math:`I_s(e^{V/(n U_T)} - 1) + G V`, one for each diode of design/rectifier_wells.spice: the p-well and deep n-well junctions of cell 1, the deep n-well junction of cell 2, and the four PMOS n-well to substrate junctions on the cell inputs. The cell-2 p-well junction is only a capacitor there, so the model holds no current for it either.

Cost
~~~~

At tt and 200 mV the two tables take about 2.3 s of Icarus time, and they are built only when the amplitude changes. Each load then costs 7 to 30 periods of the two-cell solve, about 1 to 3 s, and up to 400 periods (about 30 s) at 100 to 125 mV into the lightest loads. The model keeps the last 16 solved points, so a testbench stepping back and forth between the bank codes pays for each once. model_fit takes about 30 s of CPU a corner, and the sequencer testbench about 50 s in all.

Parameters
----------

model/fit_parameters.py makes every parameter from simulations of blocks at the corner, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. None comes from the rectifier's DC outputs. The model_fit bench runs it and writes the file into its run folder. ``make model-params`` runs that bench at tt, ss_cold and ff_hot and copies the three files to model/kash_params_tt.txt, model/kash_params_ss_cold.txt and model/kash_params_ff_hot.txt, which must not be edited by hand. The core and the wells are instanced by their port names, so the fit follows design/rectifier_wells.spice as junctions are added there.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - pmos_*, nmos_* (16 values)
     - device sweeps on the netlist's own device sizes, extracted by model/drain_current.py (doc/drain_current.rst)
     - as there
     -
     -
   * - pmos_input_junction_current
     - the PMOS hi junction's saturation current scaled by the netlist's as over ad
     - 0.82 fA
     - 0.02 fA
     - 97 fA
   * - cellN_p_coupling, cellN_n_coupling
     - cap_mim_m3_1 units between the cell input and rf_p or rf_n in the netlist, each unit's capacitance from an AC run of one unit at 100 kHz, plus any extracted capacitance between the same two nets
     - 20.9 pF
     - 23.4 pF
     - 18.6 pF
   * - cellN_p_parasitic, cellN_n_parasitic
     - AC run of the whole core at 100 kHz with every node at 0 V and the link driven in antiphase: :math:`C_p = C_c(\mathrm{Re}(v_{rf}/v_x) - 1)`, the imaginary part of the input's admittance over :math:`\omega`
     - 0.45 pF
     - 0.45 pF
     - 0.50 pF
   * - vmid_capacitance, vout_capacitance
     - AC run of each node at 100 kHz with every other node and the cell inputs held at 0 V, from the imaginary part of its admittance
     - 12.8 pF, 0.51 pF
     - 14.2 pF, 0.57 pF
     - 11.4 pF, 0.45 pF
   * - junction lines
     - DC sweep of each diode of design/rectifier_wells.spice with its own area and perimeter, anode on ground: :math:`I_s` and :math:`n` from forward biases of 0.25 and 0.35 V, :math:`G` from reverse biases of 0.5 and 1 V
     -
     -
     -
   * - compared_amplitude_low and _high, compared_load_low and _high
     - the range of ``make model-record`` at the corner
     -
     -
     -
   * - thermal_voltage
     - kT/q at the corner's temperature
     - 25.86 mV
     - 23.54 mV
     - 29.57 mV

The parasitic capacitance must come from the imaginary part of the admittance. At 0 V the fast PMOS already conducts (about 3 uS at ff_hot), and that conductance lowers the real part of the coupling ratio :math:`v_x/v_{rf}` as a capacitance would. Taken from the real part of the ratio, the fit read 1.64 pF at ff_hot. For the same reason vmid and vout are measured with the cell inputs held, or a conducting PMOS hangs part of a coupling capacitor on them (2.6 pF on vout at ff_hot).

Note that these capacitances are taken at 0 V. In operation the inputs swing about 0.2 V either side of lo, and the NMOS gate capacitance, the largest part of :math:`C_p`, changes with them.

Agreement with the extracted core
---------------------------------

The model_fit bench fits the parameters, runs the model in Icarus and runs the extracted core (with design/rectifier_wells.spice) in ngspice into exact resistors and 40 pF, with a 200 mV link, and prints error_pct, the largest magnitude of (model - transistors) / transistors over the three codes of the bank. The row model_agreement holds it to 10% at tt and the row model_agreement_corners to 10% at ss_cold and ff_hot. Figures from ``make model-params`` (``signoff sim`` of model_fit at each corner, 1 ms runs, the extracted layout against the model):

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Model vout
     - Extracted vout
     - Error
     - Model vmid
     - Extracted vmid
   * - tt
     - 0.75 MOhm
     - 253.7 mV
     - 241.7 mV
     - +5.0%
     - 135.0 mV
     - 130.9 mV
   * - tt
     - 1.5 MOhm
     - 390.6 mV
     - 380.1 mV
     - +2.8%
     - 202.3 mV
     - 200.7 mV
   * - tt
     - 3.0 MOhm
     - 519.4 mV
     - 519.7 mV
     - -0.1%
     - 260.9 mV
     - 264.3 mV
   * - ss_cold
     - 0.75 MOhm
     - 205.2 mV
     - 192.1 mV
     - +6.8%
     - 110.1 mV
     - 99.6 mV
   * - ss_cold
     - 1.5 MOhm
     - 335.2 mV
     - 320.7 mV
     - +4.5%
     - 173.5 mV
     - 163.3 mV
   * - ss_cold
     - 3.0 MOhm
     - 482.8 mV
     - 476.6 mV
     - +1.3%
     - 244.4 mV
     - 239.6 mV
   * - ff_hot
     - 0.75 MOhm
     - 251.8 mV
     - 248.0 mV
     - +1.6%
     - 149.7 mV
     - 158.4 mV
   * - ff_hot
     - 1.5 MOhm
     - 375.3 mV
     - 375.2 mV
     - +0.04%
     - 202.7 mV
     - 210.0 mV
   * - ff_hot
     - 3.0 MOhm
     - 457.2 mV
     - 458.6 mV
     - -0.3%
     - 236.2 mV
     - 238.9 mV

So error_pct is 4.96% at tt, 6.85% at ss_cold and 1.56% at ff_hot. The 2 ms runs of ``make model-record`` give the same figures at ss_cold and ff_hot.

``make model-record`` compares the model with the extracted core at tt over 100 to 300 mV in 25 mV steps at 47 kOhm, 0.47, 1.5, 5 and 20 MOhm (runs/model_record.txt, 2 ms runs). The error in vout, (model - transistors) / transistors:

.. list-table::
   :header-rows: 1

   * - Amplitude
     - 47 kOhm
     - 0.47 MOhm
     - 1.5 MOhm
     - 5 MOhm
     - 20 MOhm
   * - 100 mV
     - +5.6%
     - +5.3%
     - +4.6%
     - +1.5%
     - +9.8%
   * - 125 mV
     - +10.5%
     - +9.6%
     - +8.4%
     - +6.3%
     - +9.9%
   * - 150 mV
     - +12.9%
     - +11.1%
     - +8.4%
     - +3.9%
     - -0.7%
   * - 175 mV
     - +9.9%
     - +8.7%
     - +5.9%
     - +0.4%
     - -0.3%
   * - 200 mV
     - +6.6%
     - +5.7%
     - +2.8%
     - -0.3%
     - +0.4%
   * - 225 mV
     - +4.5%
     - +3.5%
     - +0.1%
     - +0.4%
     - +0.8%
   * - 250 mV
     - +3.2%
     - +2.0%
     - -0.2%
     - +0.9%
     - +1.1%
   * - 275 mV
     - +2.4%
     - +0.8%
     - +0.3%
     - +1.5%
     - +1.5%
   * - 300 mV
     - +1.8%
     - -0.3%
     - +0.6%
     - +1.3%
     - +1.1%

Three points of the 45 miss 10%: 47 kOhm at 125 and 150 mV (+10.5% and +12.9%) and 0.47 MOhm at 150 mV (+11.1%). They are kept in the record as misses. At 100 and 125 mV into 20 MOhm the transistors had not settled in 2 ms (0.3 and 1.1 mV over the last five periods), so those two errors are partly the bench's.

Where it drifts
---------------

- Heavy loads at low amplitude. The model reads high where the cells pass much charge for their voltage, up to +13% at 150 mV and 47 kOhm. A one-off ngspice run at ff_hot with vmid and vout held by sources (outside the record, not kept under runs/) gave the cells 8 to 11% less charge per period than the model's tables at the same cell voltages, so most of this is in the drain-current expressions in heavy conduction, not in the two-cell solve.
- vmid. Over the three codes at 200 mV, vmid follows the transistors within 3.2% at tt and within 5.5% at ff_hot (low, at 0.75 MOhm), and reads up to 10.6% high at ss_cold and 0.75 MOhm (runs/model_record.txt). At 47 kOhm the transistors pull vmid below vss at 125 and 150 mV, which the model also shows.
- Small coupling capacitors. With the planted fault (every MIM unit a tenth of its area) the model reads vout 20% to 22% high over the three codes and vmid within 11%, from one ``signoff sim`` of model_fit at tt on a patched copy (not kept under runs/). Its 1.5 MOhm output, 78 mV, is still far under the 160 mV of the row model_output that the fault is aimed at.
- Corners. ``make model-record`` compares ss_cold and ff_hot over the same grid as tt (runs/model_error.txt). ff_hot stays within 7.6% over the whole grid. At ss_cold 14 of the 45 points miss 10%, every one under 200 mV, up to +60% at 100 mV where the output is a few millivolts and falls steeply with amplitude. Their parameter files still name the three codes at 200 mV as the compared range, so the model warns anywhere else at those corners.

Known gaps
----------

The model leaves out the cell-2 p-well junction current (also left out of design/rectifier_wells.spice) and any substrate current of the vertical bipolar devices, which BSIM4 does not have either. It has no time behaviour: the outputs jump to their settled values.
