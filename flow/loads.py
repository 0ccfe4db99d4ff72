"""Loads on the outputs of the tuning logic and ladder decoder."""

# Ladder switches of tutti_bias. Each row line drives one tap switch and each column line one
# fine-code switch of the same length, so a column's gate is taken as the tap switch's scaled by width.
SWITCH_MODEL = "sky130_fd_pr__nfet_01v8"
SWITCH_WIDTH_UM = 10.0
SWITCH_LENGTH_UM = 0.5
COLUMN_SWITCH_WIDTH_UM = 2.0
ROWS = 8
COLUMNS = 16
GATES_PER_ROW = 1.0
GATES_PER_COLUMN = COLUMN_SWITCH_WIDTH_UM / SWITCH_WIDTH_UM

# Route from the logic to the bias, an estimate for every line
WIRE_LOAD_PF = 0.020

# Outputs that reach no ladder switch. The control lines drive a few switch and latch gates of the
# replica and the detector, and locked and tcode leave the block for the host's logic. Both
# figures are estimates with their route.
CONTROL_OUTPUTS = ("cal", "win", "rst", "strobe")
CONTROL_LOAD_PF = 0.020
PIN_LOAD_PF = 0.050


def switch_parameters(width=SWITCH_WIDTH_UM):
    """Instance parameters of one ladder switch, with drain and source diffusions of 0.29 um."""
    length = SWITCH_LENGTH_UM
    area = 0.29 * width
    perimeter = 2.0 * (width + 0.29)
    return [f"W={width:g}", f"L={length:g}", f"ad={area:g}", f"as={area:g}", f"pd={perimeter:g}", f"ps={perimeter:g}"]
