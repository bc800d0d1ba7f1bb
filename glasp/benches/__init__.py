"""ngspice benches for cp_core: DC across the window, Monte Carlo, and the charge cross-check.

Each bench takes a netlist file with a `.subckt cp_core VDD VSS IREF UPB DN OUT` (schematic or
extracted), a kit and a corner name, writes its deck into the given run folder and returns a
dict that also records what it ran with (kit, corner, model sections, supply V, temperature C).
"""
