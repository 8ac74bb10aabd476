# ------------------------------------------------------------------------------------------------
# register_map.py
# Register addresses and bits of the loop logic
# ------------------------------------------------------------------------------------------------

# ================================================================================================
# Addresses
# ================================================================================================

(CONTROL, WORD_LOW, WORD_HIGH, STATUS, BAND, FINE, GAIN, SELFTEST,
 LEARN, CORRECT01, CORRECT23, CORRECT45, CORRECT67) = range(13)

CORRECTION_PAIRS = (CORRECT01, CORRECT23, CORRECT45, CORRECT67)

# ================================================================================================
# CONTROL bits
# ================================================================================================

ENABLE          = 1 << 0
START           = 1 << 1
HOLD            = 1 << 2
RELOCK          = 1 << 3
SELFTEST_START  = 1 << 4
SELFTEST_LONG   = 1 << 5
DITHER          = 1 << 6
MANUAL          = 1 << 7
FEEDFORWARD_OFF = 1 << 8

# ================================================================================================
# STATUS bits and other fields
# ================================================================================================

LOCKED_BIT      = 0
LOST_BIT        = 1
FAILED_BIT      = 2
BUSY_BIT        = 8
MISSED_BIT      = 9
CLEAR_LOST      = 1 << 1
STATE_SHIFT     = 4

LEARN_ENABLE    = 1 << 0
LEARN_CLEAR     = 1 << 1
MISSED_READ     = 1 << 1
BANK_READ       = 1 << 2

# Sequencer states as STATUS reads them
(IDLE, SEARCH, NORMALISE, FLUSH, ALIGN, ACQUIRE, TRACK, HOLD_STATE, FAILED, PREPARE,
 LEARNING) = range(11)


def corrections_of(reads):
    """The eight corrections in sixteenths from the four CORRECT register reads."""
    values = []
    for address in CORRECTION_PAIRS:
        word = reads[address]
        for byte in (word & 0xFF, word >> 8):
            values.append(byte - 256 if byte & 0x80 else byte)
    return values
