yosys -import

# ELABORATION
read_slang {*}$::env(ESTIMATE_RTL) --top lane_logic --keep-hierarchy
hierarchy -check -top lane_logic

# REGISTERS
# Every flop is named after its register here, before later steps split registers into bits and
# lose the names. The estimate names each bit's flop after its register from this list, since a bit
# can also carry the names of other signals equal to it.
yosys proc
yosys rename -wire
write_json $::env(ESTIMATE_OUT)/registers.json

# COARSE SYNTHESIS
# The steps of synth, except that a flop's enable is only the condition of its outermost if. The
# word logic's load enable changes every clk250 cycle while the conditions inside it have two, so
# merged into one enable it would leave the fast signal deep in a slow cone.
opt_expr
opt_clean
opt_dff -simple-dffe
opt -nodffe -nosdff
wreduce
peepopt
opt_clean
alumacc
share
opt -nodffe -nosdff
memory -nomap
opt_clean
opt -fast -full -nodffe -nosdff
memory_map
opt -full -nodffe -nosdff
techmap
opt -fast -nodffe -nosdff
abc
opt -fast -nodffe -nosdff
write_rtlil $::env(ESTIMATE_OUT)/coarse.il
write_json $::env(ESTIMATE_OUT)/coarse.json
