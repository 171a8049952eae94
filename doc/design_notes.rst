Design notes
============

Each entry is a design failure met while building Kash, with its cause and the fix. Figures are from the schematic at the corner named.

Rectifier
---------

Stage 2 gave nothing with a small NMOS pair
   With the clamp pair at W/L 5 and its body on vss, vout was 49.5 mV with vmid at 87 mV (tt). The stage-2 pair sits at vmid above a grounded body, so the body effect cuts its weak-inversion current about tenfold and the pair can no longer hold the cell-2 inputs at vmid. Widening the pair to W/L 50 brought vout to 298 mV, but cell 2 then added only 33 mV above vmid (265 mV). See the next entry for the fix.

Cell 2 added little above vmid
   With bodies on vss, the vmid reading sat at 0.89 of the vout reading, far from the 0.35 to 0.65 that two cells sharing the output give. A run with the NMOS bodies tied to each cell's lo gave vout 425 mV and vmid 221 mV at tt. Each cell's NMOS pair was therefore moved into an isolated p-well tied to lo, inside a deep n-well tied to hi.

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

Simulator
---------

A subcircuit parameter named ``ln``
   ngspice reads it as the logarithm function and the netlist breaks. We use other names.

Vectors made after ``op``
   They are gone once a later ``tran`` starts a new plot, and a reference to them voids the run. The discharge deck prints its operating-point figures before the transient.

``.param`` values in a control section
   A control section cannot read them. Simulation times and the reference resistor's value are passed with ``.csparam``.
