"""ngspice benches. Shared plumbing (ngspice.py), the kit section check (corners.py), and the
charge pump's benches: DC across the window, Monte Carlo, and the charge cross-check (dc.py,
mc.py, charge.py), for any pump block with pins VDD VSS IREF UPB DN OUT.

Each pump bench takes a netlist file with a `.subckt <top>` of those pins (schematic or
extracted; `top` from the caller), a kit and a corner name, writes its deck into the given run
folder and returns a dict that also records what it ran with (kit, corner, model sections,
supply V, temperature C).
"""
