# Synthesis of kash_sequencer to sky130_fd_sc_hd cells

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# counts from the environment
set overrides {}
foreach {name variable} {BIAS_WAIT KASH_BIAS_WAIT SETTLE KASH_SETTLE STROBE KASH_STROBE} {
    if {[info exists ::env($variable)]} {
        lappend overrides -G $name=$::env($variable)
    }
}

# Low-power cells carry extra power pins, and clock gates, scan flops and enable
# flops have no use here, so the mappers never see them. The weakest (_0)
# gates and the four-high stacks of a2111 miss the 1.5 ns slew limit once
# routed, and the flow may not resize them, because the routed netlist must
# stay the simulated one.
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *dlclkp* -dont_use *sdf* -dont_use *sdl* -dont_use *edf* -dont_use *_0 -dont_use *a2111*}

read_liberty -lib $liberty
read_slang {*}$overrides rtl/kash_sequencer.sv --top kash_sequencer
synth -top kash_sequencer -flatten -nofsm

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# strobe and done leave the IP for the tester, taken as 1 pF, which no flop
# drives within the cells' 1.5 ns slew limit. Each flop keeps its own net for
# the logic that reads it back and drives the port through a buf_8.
yosys cd kash_sequencer
foreach port {strobe done} {
    yosys rename $port ${port}_flop
    delete -port w:${port}_flop
    add -output $port 1
    connect -nomap -set $port ${port}_flop
}
yosys cd ..
insbuf -buf sky130_fd_sc_hd__buf_8 A X w:strobe w:done

# The tester's clock has 5 ns edges, beyond the cells' characterized input
# transition, so one clock buffer sharpens it before it reaches the flops.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A

# tie cells for constants, buffers where one net drives two ports
# The clean step first folds the clock buffer's input into the clk port, which
# would otherwise get a buffer of its own.
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert

hierarchy -top kash_sequencer -purge_lib
stat -liberty $liberty
write_json build/kash_sequencer.json
write_verilog -noattr build/kash_sequencer.v
