"""Segmentation of the slave DAC: 5 thermometer bits in units of 8 LSB cells, 3 binary bits."""

BITS = 8
CODES = 2 ** BITS

# thermometer units, then the binary units of the three LSBs
CELLS_PER_UNIT = 8
THERMOMETER_UNITS = 31
BINARY_CELLS = (4, 2, 1)
UNIT_CELLS = (CELLS_PER_UNIT,) * THERMOMETER_UNITS + BINARY_CELLS
UNITS = len(UNIT_CELLS)
FULL_CODE = sum(UNIT_CELLS)

# binary units by the code bit that switches them
BINARY_UNITS = tuple((cells, THERMOMETER_UNITS + index) for index, cells in enumerate(BINARY_CELLS))
