"""Cell parameters shared by the netlist and layout generators."""
