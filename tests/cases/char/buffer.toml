# A one-input cell for the fake ngspice, which follows its only input
[ovt_buffer_case]
netlist = "tests/cases/char/buffer_inner_node.spice"
lef = "tests/cases/char/none.lef"
grid = "sky130_fd_sc_hd__inv_1"
inputs = ["A"]
output = "Y"
function = "A"
arcs = [{ pin = "A" }]
