import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hyaline_loop.benches import iq_supply  # noqa: E402

if __name__ == "__main__":
    sys.exit(iq_supply.main(os.environ))
