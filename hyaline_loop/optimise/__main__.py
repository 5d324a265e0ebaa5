import sys

from hyaline_loop.optimise.command import main

sys.exit(main())
