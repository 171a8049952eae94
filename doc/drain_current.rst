Drain current of the rectifier devices
======================================

Each rectifier cell has two kinds of device, and this note gives the current of each as it is wired in the cell. The pass device MP1 (pfet_01v8_lvt, w = 10 um, l = 0.35 um, nf = 2) runs from the cell input rf_p to hi, with its gate and its own n-well both on rf_n. The clamp device MN1 (nfet_01v8_lvt, w = 60 um, l = 2 um, nf = 6) runs from rf_p to lo, with its gate on rf_n and its source and body on lo, because the pair sits in an isolated p-well on lo inside a deep n-well on hi. MP2 and MN2 are the same devices with rf_p and rf_n swapped.

The expressions follow the reasoning of *Analysis of a CMOS full-wave rectifier in the weak-inversion region* (undergraduate thesis, Federal University of Campina Grande, 2019). Section 2.4 gives the weak-inversion drain current, section 2.5.1 writes it symmetrically from the bulk and splits it into a forward and a reverse current, and section 3.1 applies that split to the full-wave rectifier with its third topology, bulk tied to gate, which is our PMOS. We keep the symmetric form and the split, and extend them where the cell and the kit differ.

Biases in the cell
------------------

The drain_model bench takes each device's biases from the extracted core itself, along the last link period of eight steady-state runs at tt (see Bench below). At the 1.5 MOhm code the two inputs of a cell swing in antiphase between about 0.15 V below lo and 0.23 V above it, and hi sits about 0.2 V above lo. Across the eight runs the biases reach the following (rounded out to 25 mV), PMOS voltages from the well and NMOS voltages from lo.

.. list-table::
   :header-rows: 1

   * - Device
     - Forward (conducting) part of the period
     - Reverse part of the period
   * - MP1
     - rf_p and hi 0.175 to 0.40 V above the well, rf_p above hi by at most 36 mV
     - rf_p from 0.40 V below to 0.35 V above the well, hi from 0.05 V below to 0.35 V above it
   * - MN1
     - rf_p down to 0.29 V below lo, gate from 0.275 V below to 0.375 V above lo, gate at most 0.40 V above rf_p
     - rf_p up to 0.36 V above lo, gate from 0.30 V below to 0.35 V above lo

The pass device carries all of its forward charge with less than 2 Ut across it in all eight runs. That is normal for a weak-inversion rectifier, because a larger drop would be lost from the output. For about a tenth of the period, just after each peak, rf_p has fallen below hi but not yet below its well, and the PMOS conducts backwards with hi up to 0.35 V over the well. The channel is symmetric, so that current is the forward expression with its two ends swapped. The PMOS well is the gate, so every PMOS voltage below is taken from the well. Every NMOS voltage is taken from lo.

Expressions
-----------

Both devices use the symmetric EKV form. Each channel end contributes through the forward bias of its own junction, :math:`V` (diffusion over well for the PMOS, body over diffusion for the NMOS), and the interpolation

.. math::

   F(x) = \ln^2\left(1 + e^{x/2}\right)

is :math:`e^{x}` in weak inversion and :math:`x^2/4` in strong inversion, so the same expression covers the moderate inversion at the top of the forward range.

Pass device
~~~~~~~~~~~

With :math:`V_{in} = V(rf_p) - V(well)` and :math:`V_{hi} = V(hi) - V(well)`, the current delivered into hi is

.. math::

   I_P = I_{S} \left[ F\left(\frac{\psi(V_{in}) - V_{on} + \delta}{U_T}\right)
                    - F\left(\frac{\psi(V_{hi}) - V_{on} + \delta}{U_T}\right) \right]
         - I_{J}\left(e^{V_{hi}/(n_J U_T)} - 1\right) - G_J V_{hi}

with

.. math::

   \psi(V) = \frac{V_M}{m} \ln\left(1 + \frac{V}{V_M}\right), \qquad
   \delta = \sigma V_D \left(1 - e^{-|V_{in} - V_{hi}|/V_D}\right).

The forward expression is :math:`I_P` for :math:`V_{in} > V_{hi}`, and the reverse expression is :math:`-I_P` for :math:`V_{in} < V_{hi}`, where hi becomes the source and the current discharges hi. In weak inversion, with :math:`\psi(V) = V`, :math:`\delta = 0` and no junction, the forward expression reduces to

.. math::

   I_P \approx I_S e^{-V_{on}/U_T} \left(e^{V_{in}/U_T} - e^{V_{hi}/U_T}\right),

which is the thesis's forward and reverse current for the bulk-to-gate topology (section 3.1, equations 18 and 19) with the terminal voltages taken from the well, and with :math:`V_{on}` in place of :math:`V_{t0}/n`.

Clamp device
~~~~~~~~~~~~

With :math:`V_G = V(rf_n) - V(lo)` and :math:`V_{in} = V(rf_p) - V(lo)`, the current delivered from lo into rf_p is

.. math::

   I_N = I_S \left[ F\left(\frac{V_G - V_T}{n U_T} - \frac{V_{in}}{U_T} + \frac{\sigma |V_{in}|}{U_T}\right)
                  - F\left(\frac{V_G - V_T}{n U_T} + \frac{\sigma |V_{in}|}{U_T}\right) \right]
         + I_J\left(e^{-V_{in}/(n_J U_T)} - 1\right) - G_J V_{in}.

The forward expression is :math:`I_N` for :math:`V_{in} < 0`, when the clamp pulls rf_p up to lo, and the reverse expression is :math:`-I_N` for :math:`V_{in} > 0`, the leak from the input into lo while the gate is low. In weak inversion this is the NMOS current of section 2.5.1 (equation 5) with the body and source on lo. Note that a forward clamp takes rf_p below its own body, so its drain junction is forward biased. That junction current flows into rf_p in the forward direction and is part of :math:`I_N`.

Parameters
~~~~~~~~~~

Each parameter comes from a few named bias points of the device sweep, never from the grid that is scored. A first estimate is taken step by step in the order below, using the weak-inversion limit, and then the channel parameters are refined together so that the expression meets its named points (exactly for the PMOS, six points for six parameters, and in the least-squares sense for the NMOS, five points for four). The points are given as (:math:`V_{in}`, :math:`V_{hi}`) for the PMOS and (:math:`V_G`, :math:`V_{in}`) for the NMOS, and they are listed by name in model/drain_current.py.

.. list-table::
   :header-rows: 1

   * - Symbol
     - Meaning
     - Extracted from
     - PMOS at tt
     - NMOS at tt
   * - :math:`G_J`
     - conductance across each junction (ngspice's gmin)
     - body current with the junction reversed: PMOS (-0.10, -0.10), NMOS (-0.15, 0.40)
     - 1.0 pS
     - 1.0 pS
   * - :math:`I_J`, :math:`n_J`
     - saturation current and ideality of the junction at the measured terminal
     - body current at two forward biases with no channel current: PMOS (0.25, 0.25) and (0.30, 0.30), hi taking its share by area (ad over ad plus as), NMOS (-0.15, -0.20) and (-0.15, -0.35)
     - 0.41 fA, 1.36
     - 17 fA, 1.29
   * - :math:`m`, :math:`V_M`
     - slope factor of a terminal's bias and the bias over which it grows (PMOS)
     - three weak-inversion points at one drop of 0.25 V: (-0.30, -0.05), (-0.20, 0.05), (-0.10, 0.15)
     - 1.17, 0.89 V
     - 1 and none, by EKV
   * - :math:`n`
     - gate slope factor (NMOS)
     - (-0.10, -0.20) and (0.05, -0.20)
     -
     - 1.25
   * - :math:`\sigma`, :math:`V_D`
     - barrier lowering by the drain, and the drop over which it saturates (PMOS)
     - PMOS drops of 0.10, 0.25 and 0.35 V with hi at 0.05 V, NMOS (0.10, 0.10) and (0.10, 0.40)
     - 0.159, 0.29 V
     - 0.0089, none
   * - :math:`I_S`, :math:`V_{on}` or :math:`V_T`
     - specific current, and the onset (PMOS) or threshold (NMOS) voltage
     - a weak-inversion point, (-0.20, 0.05) or (0.05, -0.20), and the knee, (0.35, 0.20) or (0.20, -0.20)
     - 5.7 uA, 0.224 V
     - 7.7 uA, 0.428 V

:math:`U_T` is kT/q at the corner's temperature (25.87 mV at tt).

Where we depart from the thesis
-------------------------------

- The exponential of section 2.4 is replaced by the EKV interpolation :math:`F`, because the top of the forward range (PMOS input 0.35 V over its well, NMOS gate 0.4 V over its source) is moderate inversion, where the exponential overestimates the current by a factor of two and more. With the exponential in its place and the parameters extracted again from the same points, the bench reads 261% in the NMOS forward region and 35% in the PMOS forward region at tt.
- With its gate on its well, the thesis's PMOS has a slope of exactly :math:`1/U_T` in each terminal's bias. The kit's BSIM4 card gives a slope factor of 1.13 with the terminal 0.1 V below its well, rising to about 1.25 at 0.05 V above it, before moderate inversion sets in. We take the slope factor as :math:`m (1 + V/V_M)`, which gives :math:`\psi(V)`. The NMOS, with its body on its source, follows EKV with :math:`m = 1`.
- The PMOS is short (l = 0.35 um), so the drain lowers its barrier. Its current grows by a factor of 1.5 from a 0.1 V to a 0.2 V drop in weak inversion, and by less beyond, so the shift :math:`\delta` saturates over :math:`V_D`. The NMOS (l = 2 um) takes the linear limit.
- The junction of the measured terminal is added, with the simulator's conductance across it. For the PMOS it is the hi junction, which is forward biased by up to 0.33 V while the device conducts. For the NMOS it is the rf_p junction, forward biased by up to 0.35 V below lo.
- Section 3.1 treats the NMOS as an ideal diode. Here it has its own expression from section 2.5.1, because its blocking leak is part of the cell's reverse current.

Bench
-----

The expressions and their extraction live in model/drain_current.py, which both the drain_model bench and the model's fit (model/fit_parameters.py) import. The bench scores them in two ways at the corner, and error_pct is the larger of the two. The locked row drain_current_model holds it to at most 25% at tt, and the bench exits non-zero when a simulation fails or its output is missing or garbled.

Charge along the operating waveforms
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench simulates the extracted core (with rectifier_wells beside it, as in rectifier_dc) into 40 pF with 1 kOhm a side at these points:

.. list-table::
   :header-rows: 1

   * - Run
     - Load
     - Link, peak
   * - code_075, code_150, code_300
     - 0.75, 1.5 and 3.0 MOhm
     - 200 mV
   * - load_1k, load_10k, load_40meg
     - 1 kOhm, 10 kOhm and 40 MOhm
     - 200 mV
   * - link_150, link_250
     - 1.5 MOhm
     - 150 and 250 mV

The 1 kOhm run stands for the low end of the specification's load sweep, which starts at 1 kOhm. Each run lasts 2 ms and keeps its last 11 link periods. ngspice saves every finger's channel current ([id]) and junction currents ([ibd], [ibs]), which are static currents without the charging of the device capacitances. Note that [id] is the channel current's magnitude, so the bench gives it the direction of the channel voltages, from the high end to the low end. The fingers of a device are summed at its measured terminal (hi for the PMOS, the input for the NMOS), in the same sign as the expressions. As a check, the two cell-2 pass devices deliver 253 nA into vout at the 1.5 MOhm code, which is vout over the load.

Over the last period each device's forward and reverse charge is the integral of its current while the drop across it is forward (input above hi for the PMOS, input below lo for the NMOS) and while it is reversed, with each time step split where the drop crosses zero. The expressions are evaluated on the same terminal voltages and integrated the same way. The error of a charge is

.. math::

   e = \frac{|Q_{model} - Q_{sim}|}{\max\left(|Q_{sim}|,\ 0.01 \max_{region} |Q_{sim}|,\ 10\ \mathrm{pA} \cdot T\right)},

where the region is the device kind and direction over all eight runs, and T is the link period. Nothing is left out for a small drop. The worst over the eight devices and eight runs gives charge_fwd_pct and charge_rev_pct. The time step is held to 20 ns, so that a period has at least 500 points. The runs use Gear integration, because with that limit the trapezoidal rule stalls in ngspice at 10 kOhm, where the n-well junctions to the substrate are forward biased by 0.27 V. vout must move by less than 1 mV between the means of the last two sets of five periods, or the bench fails. At tt it moves by under 1 nV in every run.

Lattice
~~~~~~~

The bench also sweeps each device alone in ngspice in 25 mV steps, with the cell's own sizes and junction areas (w, l, nf, ad, as, pd, ps) read from the netlist under test and 0 V sources on every terminal, so that each current is read at its own terminal. The parameters come from the named points of that sweep. The lattice spans the biases that the eight runs reach in each region, rounded out to the step, and the extraction points. A forward point lies within the forward bounds, and a reverse point within the reverse bounds. The NMOS is also bounded in its gate over its input, because its gate and input swing in antiphase and never reach their extremes together. The PMOS drop is not bounded, because at tt it stays under 2 Ut in steady state, where the lattice scores nothing.

Every lattice point with :math:`|V_{DS}|` under 2 Ut is left out, where a relative error of the current means little, and a region with fewer than 20 points fails the bench. The error of a point is

.. math::

   e = \frac{|I_{model} - I_{sim}|}{\max\left(|I_{sim}|,\ 0.01 \max_{region} |I_{sim}|,\ 10\ \mathrm{pA}\right)},

and lattice_fwd_pct and lattice_rev_pct are the largest over the forward and reverse regions of both devices. error_fwd_pct and error_rev_pct are the larger of the lattice and charge figures in each direction. The bench also prints every parameter, the bounds, each region's figure, point count and worst bias, and each run's vout, settling and charge errors. A floored charge error can hide a large relative error on a small charge, so the bench also prints each region's charge floor (charge_nmos_rev_floor_fc, for example), and for every run's charge figure that holds a charge under its floor the error without the floor (charge_code_075_nmos_rev_unfloored_pct, for example), with their count in charge_floored_figures. error_pct is still taken with the floor.

Note that at tt the lattice scores the PMOS forward region only where the rectifier never operates. On the 25 mV grid the smallest forward PMOS drop that it keeps is 75 mV, so its 28 forward PMOS points all have 2.9 Ut or more across them. Along the eight runs the PMOS forward drop reaches 36 mV at most (1.39 Ut, at the 0.75 MOhm code), and none of the PMOS forward charge is carried with 2 Ut or more across the device. The charge score covers that range, so charge_pmos_fwd_pct is the figure that stands for the pass device in operation, and lattice_pmos_fwd_pct checks the expression beyond it. The same holds at ff_hot, with 32 mV at most, but not at ss_cold. There Ut is 23.5 mV, the PMOS forward drop reaches 118 mV at 10 kOhm and 119 mV at 1 kOhm, and 60% of the PMOS forward charge is carried at 2 Ut or more, so the lattice's forward PMOS points do lie within operation. The bench prints the largest drop as pmos_fwd_drop_max_mv (and in Ut as pmos_fwd_drop_max_ut), and the share of the PMOS forward charge carried at 2 Ut or more as pmos_fwd_charge_over_2ut_pct.

Results
~~~~~~~

From ``signoff sim -j 1 signoff/kash.toml drain_model --corner tt --samples 0``, on the extracted core (2.3 minutes of CPU time):

.. list-table::
   :header-rows: 1

   * - Run
     - vout
     - PMOS forward
     - PMOS reverse
     - NMOS forward
     - NMOS reverse
   * - code_075
     - 241.6 mV
     - 7.6%
     - 2.8%
     - 6.3%
     - 0.1%
   * - code_150
     - 380.0 mV
     - 7.9%
     - 3.1%
     - 2.8%
     - 1.1%
   * - code_300
     - 519.7 mV
     - 8.3%
     - 3.4%
     - 13.7%
     - 16.3%
   * - load_1k
     - 0.46 mV
     - 6.2%
     - 2.1%
     - 8.2%
     - 0.0%
   * - load_10k
     - 4.7 mV
     - 6.3%
     - 2.1%
     - 8.2%
     - 0.0%
   * - load_40meg
     - 632.2 mV
     - 9.1%
     - 4.2%
     - 23.1%
     - 18.2%
   * - link_150
     - 114.5 mV
     - 5.4%
     - 2.2%
     - 3.8%
     - 0.0%
   * - link_250
     - 630.8 mV
     - 9.8%
     - 4.1%
     - 19.8%
     - 18.0%

The NMOS reverse charge is floored at 4.11 fC, 1% of the largest (411 fC, at 40 MOhm). Five runs carry far less than that, and their NMOS reverse figures above are floored. Without the floor they read as follows, per device and period.

.. list-table::
   :header-rows: 1

   * - Run
     - NMOS reverse charge
     - Floored error
     - Error without the floor
   * - code_075
     - 0.010 to 0.011 fC
     - 0.07%
     - 24.5%
   * - code_150
     - 0.44 to 0.50 fC
     - 1.1%
     - 9.5%
   * - load_1k
     - 0.0003 to 0.0004 fC
     - 0.01%
     - 77.8%
   * - load_10k
     - 0.0004 to 0.0005 fC
     - 0.01%
     - 77.8%
   * - link_150
     - 0.002 fC
     - 0.03%
     - 65.4%

In every case the expression is low. These charges are under 0.04% of the NMOS forward charge of the same run (0.037% at the 1.5 MOhm code and far less in the others), so the output does not feel them, and error_pct keeps the floor.

On the lattice:

.. list-table::
   :header-rows: 1

   * - Region
     - Points
     - Error
     - Worst bias
   * - PMOS forward
     - 28
     - 5.1%
     - :math:`V_{in}` = 0.40 V, :math:`V_{hi}` = 0.325 V
   * - PMOS reverse
     - 340
     - 12.6%
     - :math:`V_{in}` = -0.40 V, :math:`V_{hi}` = 0.35 V
   * - NMOS forward
     - 205
     - 8.8%
     - :math:`V_G` = 0.325 V, :math:`V_{in}` = -0.075 V
   * - NMOS reverse
     - 285
     - 12.5%
     - :math:`V_G` = 0.30 V, :math:`V_{in}` = 0.075 V

So charge_pct is 23.1% and lattice_pct 12.6%, and error_pct is 23.1%, within the specification's 25% with little margin. The worst is the NMOS forward charge at 40 MOhm, all of it carried with the input within 33 mV of lo while the gate is about 0.34 V above lo, where the expression is 23% low. The lattice shows the same thing at drops that it does not score. With the input 25 mV below lo, the expression over ngspice is 1.02 at a gate of -0.10 V, 0.87 at 0.10 V and 0.80 from 0.25 V up, while with the input 0.10 V below lo it stays within 2.5% for gates from 0 to 0.25 V. The 250 mV run and the 3.0 MOhm code read 19.8% and 13.7% for the same reason. Every NMOS parameter comes from points with drops of 0.10 V or more, so a named point at a small drop and a high gate is where the extraction would start to close this gap.

The row is judged at tt only. ``make drain-corners`` runs the same bench at each corner and keeps every figure in runs/drain_corners.txt. It gives 44.9% at ss_cold, on the lattice at the PMOS's widest biases (the input 0.45 V from its well), with a charge score of 31.1% (PMOS forward at 250 mV), and 17.1% at ff_hot. signoff exits 1 at ss_cold in that record because ``--corner`` holds the row to 25% there.
