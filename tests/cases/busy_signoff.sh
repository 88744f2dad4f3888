#!/bin/sh
# ============================================================================
# busy_signoff.sh   Stand-in for signoff that spends CPU and fails
# ============================================================================
python3 -c "
import time
end = time.process_time() + 0.4
while time.process_time() < end:
    pass
print('busy')
"
exit 3
