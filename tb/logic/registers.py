# ============================================================================
# registers.py   Register map of clkgen_ctrl for the testbench
# ============================================================================

# offsets
CTRL     = 0x00
FREQ     = 0x04
BAND     = 0x08
PUMP     = 0x0C
STATUS   = 0x10
TIMING   = 0x14
SSC      = 0x18
RESERVED = 0x1C

# CTRL
ENABLE        = 1 << 0
RESTART       = 1 << 1
MODE_SHIFT    = 2
BAND_OVERRIDE = 1 << 4
AUTO_RECAL    = 1 << 5

# FREQ
FRAC_SHIFT = 0
INT_SHIFT  = 16

# BAND
BAND_FOUND_SHIFT = 4

# PUMP
ICP_OVERRIDE = 1 << 0
ICP_SHIFT    = 1
BLEED_SHIFT  = 3

# STATUS
LOCKED     = 1 << 0
LOST_LOCK  = 1 << 1
CAL_DONE   = 1 << 2
CAL_FAIL   = 1 << 3
LOCK_FAIL  = 1 << 4
WORD_ERROR = 1 << 5
STATE_SHIFT = 8

# TIMING
BIAS_SHIFT   = 0
SETTLE_SHIFT = 8
WINDOW_SHIFT = 16

# SSC
SSC_ENABLE   = 1 << 0
DEPTH_SHIFT  = 4
SSC_ACTIVE   = 1 << 8
PERIOD_SHIFT = 16

# sequencer states
STATE_OFF       = 0
STATE_BIAS_WAIT = 1
STATE_SEARCH    = 2
STATE_SETTLE    = 3
STATE_LOCKING   = 4
STATE_LOCKED    = 5
STATE_CAL_FAIL  = 6
STATE_LOCK_FAIL = 7

# modes
MODE_HK           = 0
MODE_CONVENTIONAL = 1
MODE_DITHERED     = 2
MODE_INTEGER      = 3

# reset values
N_INT_RESET    = 24
BAND_SET_RESET = 8
ICP_RESET      = 0b10
BIAS_RESET     = 40
SETTLE_RESET   = 13
WINDOW_RESET   = 8


def ctrl(enable=True, mode=MODE_HK, band_override=False, auto_recal=False, restart=False):
    return ((ENABLE if enable else 0) | (RESTART if restart else 0) | (mode << MODE_SHIFT)
            | (BAND_OVERRIDE if band_override else 0) | (AUTO_RECAL if auto_recal else 0))


def freq(n_int, frac):
    return (n_int << INT_SHIFT) | (frac << FRAC_SHIFT)


def timing(bias_wait=BIAS_RESET, settle_wait=SETTLE_RESET, count_window=WINDOW_RESET):
    return (bias_wait << BIAS_SHIFT) | (settle_wait << SETTLE_SHIFT) | (count_window << WINDOW_SHIFT)


def ssc(enable=True, depth=0, period=0):
    return (SSC_ENABLE if enable else 0) | (depth << DEPTH_SHIFT) | (period << PERIOD_SHIFT)


def state(status):
    return (status >> STATE_SHIFT) & 0x7
