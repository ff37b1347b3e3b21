# ==============================================================================
# iso15693.py  reader frames in 1-out-of-4 coding
# ==============================================================================

# Times are counted in carrier cycles, as the reader derives them from its own
# carrier: a pause is 128 cycles and a symbol 1024 (75.52 us at 13.56 MHz).

PAUSE  = 128
SYMBOL = 8 * PAUSE

# Each frame part is a run of 128-cycle slots, 0 where the carrier pauses.
SOF = (0, 1, 1, 1, 1, 0, 1, 1)
EOF = (1, 1, 0, 1)


def symbol_slots(value):
    slots = [1] * 8
    slots[2 * value + 1] = 0
    return slots


def frame_slots(data):
    slots = list(SOF)
    for byte in data:
        if not 0 <= byte <= 255:
            raise ValueError(f"byte out of range: {byte}")
        for shift in (0, 2, 4, 6):                  # least significant pair first
            slots += symbol_slots((byte >> shift) & 3)
    return slots + list(EOF)


def pause_cycles(data):
    """Start of each pause, in carrier cycles from the start of the frame."""
    return [index * PAUSE for index, slot in enumerate(frame_slots(data)) if slot == 0]


def frame_cycles(data):
    return len(frame_slots(data)) * PAUSE

