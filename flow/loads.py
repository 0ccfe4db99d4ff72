"""Loads on the outputs of the tuning logic and ladder decoder."""

# Ladder switch gate, the same device on every row and column line
SWITCH_MODEL = "sky130_fd_pr__nfet_01v8"
SWITCH_WIDTH_UM = 20.0
SWITCH_LENGTH_UM = 0.5
ROWS = 12
COLUMNS = 8
GATES_PER_ROW = 8
GATES_PER_COLUMN = 12

# Outputs that reach no ladder switch. The control lines drive a few switch and latch gates of the
# replica and the detector, and locked and tcode leave the block for the host's logic. Both
# figures are estimates with their route.
CONTROL_OUTPUTS = ("cal", "win", "rst", "strobe")
CONTROL_LOAD_PF = 0.020
PIN_LOAD_PF = 0.050


def switch_parameters():
    """Instance parameters of one ladder switch, with drain and source diffusions of 0.29 um."""
    width, length = SWITCH_WIDTH_UM, SWITCH_LENGTH_UM
    area = 0.29 * width
    perimeter = 2.0 * (width + 0.29)
    return [f"W={width:g}", f"L={length:g}", f"ad={area:g}", f"as={area:g}", f"pd={perimeter:g}", f"ps={perimeter:g}"]
