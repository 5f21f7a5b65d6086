"""Frame shared by the ring's stage, load field and interface cells, so that ring.py can butt them."""

PITCH = 32.0         # width of every stage and load field cell
TRACK_Y = 1.0        # ring node track on met4, above the band edge at y = 0
TRACK_WIDTH = 0.5
PIN_LENGTH = 0.5     # a stage's A and Y on met4, flush with its left and right edges
MARGIN = 0.7         # every other shape keeps this far from the side and band edges
WELL_MARGIN = 1.0    # n-wells keep this far, so butted and facing cells stay 2 um apart
STUB = 0.4           # met2 stubs that end on the cell's top edge, one per bus net
SUPPLY_STUB = 1.0    # VIN and VSS stubs
STUB_PITCH = 1.2     # least centre-to-centre distance of two stubs of 0.4
