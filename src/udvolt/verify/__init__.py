"""Sign-off checks: Magic and KLayout DRC, Magic extraction + Netgen LVS, PEX."""
from udvolt.verify._run import ToolFailedError, ToolMissingError, VerifyError

__all__ = ["VerifyError", "ToolMissingError", "ToolFailedError"]
