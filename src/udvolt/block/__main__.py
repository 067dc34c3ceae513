"""python -m udvolt.block: the block step (make block), bad input in one line."""
import sys
import time
import traceback

from ..spec import SpecError
from ..verify._run import VerifyError
from ..verify.lef_layout import LefError
from . import BlockError
from .run import run_block


def main():
    t0 = time.time()
    try:
        run_block(sys.argv[1:])
    except (BlockError, LefError, VerifyError, SpecError, ValueError) as exc:
        raise SystemExit(f"udvolt block: {exc}")
    except SystemExit:
        raise
    except Exception as exc:
        traceback.print_exc(file=sys.stderr)
        raise SystemExit(f"udvolt block: {exc}")
    print(f"[block] done in {time.time() - t0:.1f} s", flush=True)


main()
