from dacprims.primitives.current_mirror import current_mirror
from dacprims.primitives.diff_pair import diff_pair
from dacprims.primitives.guard_ring import guard_ring

__all__ = ["current_mirror", "diff_pair", "guard_ring"]
