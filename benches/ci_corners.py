# ============================================================================
# ci_corners.py   Corners at which CI runs a long bench
# ============================================================================
import os
import sys


def corners_in_ci(argv):
    """Corners named after --corners, or None for every corner."""
    if "--corners" not in argv:
        return None
    index = argv.index("--corners")
    if index + 1 >= len(argv) or not argv[index + 1]:
        raise ValueError("--corners needs a list such as tt or tt,slow")
    return argv[index + 1].split(",")


def leave_unless_named(argv, bench, target):
    """Exit with a failure at a corner that --corners leaves out, naming the
    make target that runs it, so that its rows fail and stand in pending."""
    allowed = corners_in_ci(argv)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if allowed is not None and corner not in allowed:
        print(f"{bench} bench not run at {corner}: CI runs it at {','.join(allowed)} only, "
              f"for the CPU budget; make {target} runs this corner", file=sys.stderr)
        sys.exit(1)
