* kash_top: rectifier core with its production test path, as drawn
* For simulation benches/kash_top_sim.py adds the core's well junctions,
* which Magic does not extract, and on the schematic the straps between blocks.

.include rectifier_core.spice
.include load_bank.spice
.include test_mux.spice
.include test_buffer.spice
.include bias_reference.spice
.include ../build/kash_sequencer.spice

.subckt kash_top rf_p rf_n vout vss vdd_test test_clk test_rst_n test_start test_out test_strobe test_done

* rectifier, supplied by the link alone
xcore rf_p rf_n vmid vout vss cell1_p cell1_n cell2_p cell2_n rectifier_core

* test path on the test rail
xbank vout vss sel_075 sel_150 sel_300 load_bank
xmux vdd_test vss vout vmid sel_out sel_mid bufin test_mux
xbuffer vdd_test vss bufin test_out test_out ibias buf_en test_buffer
xreference vdd_test vss ibias bias_reference
xsequencer vdd_test vss test_clk test_rst_n test_start sel_075 sel_150 sel_300 sel_out sel_mid buf_en test_strobe test_done kash_sequencer

.ends kash_top
