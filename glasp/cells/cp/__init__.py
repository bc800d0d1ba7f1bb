"""cp: the regulated charge pump of the UWB synthesizer paper (section 2.1, figure 3), with
current steering, the dummies Mn3/Mp3 and one amplifier a role (A1 and A3 regulate the mirrors'
gates, A2 the idle node), drawn compact (issue 16).

The block, in files of its own: `cell` (the circuit, its sizing call, the layout's tiers and
the area floorplan; the circuit is described there), `layout` (the drawing: stacked, block,
write_gds, and the planted layout faults' data FAULTS), `benches` (the pump benches and each figure's
second method: BENCHES, CROSSCHECKS, crosschecks), `faults` (the planted spec faults,
spec_faults).
This package is the block module glasp.flow, glasp.faults and the tests read.
"""
from glasp.cells.cp.cell import *  # noqa: F401,F403  (the block's public names)
from glasp.cells.cp.cell import (AMPS, BIAS, BREAK_PINS, CLAMPED,  # noqa: F401
                                      IDLE_NODE, LAYOUT, MIMS, NAME, NETS, PINS, REGULATED,
                                      area_estimate, area_plan, broken, check_inputs,
                                      default_sizes, device_nets, load_sizes, schematic, size)
from glasp.cells.cp.layout import (FAULTS, PROBE_NETS, block, circuit_layout,  # noqa: F401
                                   layout, stacked, write_circuit_gds, write_gds)
from glasp.cells.cp.benches import *  # noqa: F401,F403
from glasp.cells.cp.benches import (BENCHES, CROSSCHECK_BENCHES, CROSSCHECKS,  # noqa: F401
                                    XC_MORE, crosschecks)
from glasp.cells.cp.faults import (TIE_NET, spec_faults, swapped_controls,  # noqa: F401
                                   tied_input, widened, without)
