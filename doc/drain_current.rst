Drain current of the rectifier devices
======================================

Each rectifier cell has two kinds of device, and this note gives the current of each as it is wired in the cell. The pass device MP1 (pfet_01v8_lvt, w = 10 um, l = 0.35 um, nf = 2) runs from the cell input rf_p to hi, with its gate and its own n-well both on rf_n. The clamp device MN1 (nfet_01v8_lvt, w = 60 um, l = 2 um, nf = 6) runs from rf_p to lo, with its gate on rf_n and its source and body on lo, because the pair sits in an isolated p-well on lo inside a deep n-well on hi. MP2 and MN2 are the same devices with rf_p and rf_n swapped.

The expressions follow the reasoning of *Analysis of a CMOS full-wave rectifier in the weak-inversion region* (undergraduate thesis, Federal University of Campina Grande, 2019). Section 2.4 gives the weak-inversion drain current, section 2.5.1 writes it symmetrically from the bulk and splits it into a forward and a reverse current, and section 3.1 applies that split to the full-wave rectifier with its third topology, bulk tied to gate, which is our PMOS. We keep the symmetric form and the split, and extend them where the cell and the kit differ.

Biases in the cell
------------------

rectifier_dc at tt shows what each device sees in steady state. The two inputs of a cell swing in antiphase between about 0.15 V below lo and 0.23 V above it, and hi sits 0.16 V to 0.22 V above lo.

.. list-table::
   :header-rows: 1

   * - Device
     - Forward (conducting) half cycle
     - Blocking half cycle
   * - MP1
     - rf_p up to 0.34 V above its well, hi up to 0.33 V above its well, rf_p above hi by at most 32 mV
     - well up to 0.34 V above rf_p, hi between 0.03 V below and 0.11 V above the well
   * - MN1
     - rf_p up to 0.15 V below lo, gate up to 0.23 V above lo (at most 0.34 V above rf_p)
     - rf_p up to 0.23 V above lo, gate between 0.15 V below and 0.10 V above lo

At this load the pass device carries all of its forward charge with less than 2 Ut across it, which the score leaves out, so the forward grid reaches the larger drops seen at start-up and under heavier load. For about a tenth of the period, just after each peak, rf_p has fallen below hi but not yet below its well, and the PMOS conducts backwards with hi up to 0.19 V over the well. The channel is symmetric, so that current is the forward expression with its two ends swapped, and the forward grid holds the mirrored biases. The PMOS well is the gate, so every PMOS voltage below is taken from the well. Every NMOS voltage is taken from lo.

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

Each parameter comes from a few named bias points of the device sweep, never from the grid that is scored. A first estimate is taken step by step in the order below, using the weak-inversion limit, and then the channel parameters are refined together so that the expression meets its named points (exactly for the PMOS, six points for six parameters, and in the least-squares sense for the NMOS, five points for four). The points are given as (:math:`V_{in}`, :math:`V_{hi}`) for the PMOS and (:math:`V_G`, :math:`V_{in}`) for the NMOS, and they are listed by name in benches/drain_model.py.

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

The drain_model bench sweeps both devices in ngspice at the corner, with the cell's own sizes and junction areas (w, l, nf, ad, as, pd, ps) read from the netlist under test, and 0 V sources on every terminal, so that each current is read at its own terminal. It extracts the parameters from the named points, evaluates the expressions on the grid and prints the figures. It exits non-zero when a simulation fails or its output is missing or garbled.

.. list-table::
   :header-rows: 1

   * - Device
     - Sweep in 25 mV steps
     - Forward points
     - Blocking points
   * - MP1
     - :math:`V_{in}` from -0.35 to 0.35 V, :math:`V_{hi}` from -0.10 to 0.30 V
     - :math:`V_{in} > 0` and :math:`V_{in} > V_{hi}`
     - well above rf_p (:math:`V_{in} < 0`), :math:`V_{in} < V_{hi} \le 0.15` V
   * - MN1
     - :math:`V_G` from -0.15 to 0.25 V, :math:`V_{in}` from -0.35 to 0.40 V
     - :math:`V_{in} < 0` (down to 0.35 V below lo), gate at most 0.40 V above rf_p
     - :math:`V_{in} > 0` (up to 0.40 V), gate at most 0.10 V above lo, which includes :math:`V_{GS} = 0`

Each of the four regions (two devices, forward and blocking) is scored on its own. Every point with :math:`|V_{DS}|` under 2 Ut is left out, and a region with fewer than 20 points fails the bench. The error of a point is

.. math::

   e = \frac{|I_{model} - I_{sim}|}{\max\left(|I_{sim}|,\ 0.01 \max_{region} |I_{sim}|,\ 10\ \mathrm{pA}\right)},

error_fwd_pct and error_rev_pct are the largest over the forward and blocking regions of both devices, and error_pct is the larger of the two. The locked row drain_current_model holds error_pct to at most 25% at tt. The bench also prints every parameter, each region's figure, point count and worst bias, and the residual of each extraction.

Results
~~~~~~~

From ``signoff sim signoff/kash.toml drain_model --corner tt``, with the schematic's device sizes (1.5 s):

.. list-table::
   :header-rows: 1

   * - Region
     - Points
     - Largest current
     - Error
     - Worst bias
   * - PMOS forward
     - 133
     - 13 uA
     - 5.5%
     - :math:`V_{in}` = 0.25 V, :math:`V_{hi}` = 0 V
   * - PMOS blocking
     - 137
     - 0.34 uA
     - 5.4%
     - :math:`V_{in}` = -0.35 V, :math:`V_{hi}` = 0.15 V
   * - NMOS forward
     - 168
     - 14 uA
     - 8.7%
     - :math:`V_G` = 0.05 V, :math:`V_{in}` = -0.275 V
   * - NMOS blocking
     - 154
     - 0.35 nA
     - 8.3%
     - :math:`V_G` = 0 V, :math:`V_{in}` = 0.15 V

So error_fwd_pct is 8.7%, error_rev_pct 8.3% and error_pct 8.7%. The floors hide nothing here: against :math:`|I_{sim}|` alone (with the 10 pA floor) the largest error over all four regions is 9.2%, and the cell's own blocking point for the PMOS (rf_p 0.35 V below its well, hi 25 mV below it, 1.4 nA) is modelled within 2%.

The row is judged at tt only. Run at the other corners the same bench gives 19.4% at ss_cold (PMOS forward, at drops under 0.1 V with hi 0.2 V or more over its well) and 9.8% at ff_hot.
