"""The kit's rppd value against its drawn size, in metres and ohms, shared by the scripts that type out regular cells."""

HEAD = 70e-6
SHEET_OHMS = 260.0

# The first cells were sized with a 6 nm width offset; the model at typical fits 12 nm at every
# width and corner (doc/notes/rppd-width-offset.md), so ratios across widths use MODEL_OFFSET.
SIZING_OFFSET = 6e-9
MODEL_OFFSET = 12e-9


def length(resistance, width, sheet_ohms=SHEET_OHMS, offset=SIZING_OFFSET):
    return (resistance - HEAD / width) * (width + offset) / sheet_ohms


def drawn(length_m, grid=5e-9):
    """A length on the kit's 5 nm drawing grid."""
    return round(length_m / grid) * grid


def head_length(width, sheet_ohms=SHEET_OHMS, offset=MODEL_OFFSET):
    """The body length whose resistance equals one head's."""
    return HEAD / width * (width + offset) / sheet_ohms


def value(length_m, width, sheet_ohms=SHEET_OHMS, offset=MODEL_OFFSET):
    return HEAD / width + sheet_ohms * length_m / (width + offset)
